* tl_row: one word row of tonlatch: eight tl_bit cells and the row's three wordline
* decoders (write, read port A, read port B). Not a listed cell: decks include it
* (it becomes a listed leaf once drawn).
* W0-W3, A0-A3, B0-B3: the row's own four address lines of each port (true or
* complement per bit, chosen by the level above). WBL, RBLA, RBLB: the column lines.
.subckt tl_row W0 W1 W2 W3 A0 A1 A2 A3 B0 B1 B2 B3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS
XDW W0 W1 W2 W3 WWL VDD VSS tl_dec
XDA A0 A1 A2 A3 RWLA VDD VSS tl_dec
XDB B0 B1 B2 B3 RWLB VDD VSS tl_dec
XB0 WWL WBL0 RWLA RWLB RBLA0 RBLB0 VDD VSS tl_bit
XB1 WWL WBL1 RWLA RWLB RBLA1 RBLB1 VDD VSS tl_bit
XB2 WWL WBL2 RWLA RWLB RBLA2 RBLB2 VDD VSS tl_bit
XB3 WWL WBL3 RWLA RWLB RBLA3 RBLB3 VDD VSS tl_bit
XB4 WWL WBL4 RWLA RWLB RBLA4 RBLB4 VDD VSS tl_bit
XB5 WWL WBL5 RWLA RWLB RBLA5 RBLB5 VDD VSS tl_bit
XB6 WWL WBL6 RWLA RWLB RBLA6 RBLB6 VDD VSS tl_bit
XB7 WWL WBL7 RWLA RWLB RBLA7 RBLB7 VDD VSS tl_bit
* Estimated wordline wire: eight cells at an estimated 6 um pitch, 48 um at about
* 0.2 fF/um; removed once the row is drawn and extracted.
CWWL WWL VSS 10f
CRWLA RWLA VSS 10f
CRWLB RWLB VSS 10f
.ends tl_row
