* tl_array: the 16 word rows of tonlatch on their column lines and address lines.
* Not a listed cell: decks include it with tl_row.
* WTi/WCi, ATi/ACi, BTi/BCi: true and complement address lines of the write port and
* of read ports A and B. Row r's decoders take, for address bit i, the true line if
* bit i of r is 1, else the complement line.
.subckt tl_array WT0 WT1 WT2 WT3 WC0 WC1 WC2 WC3
+ AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS
* word 0 (0000)
XR0 WC0 WC1 WC2 WC3 AC0 AC1 AC2 AC3 BC0 BC1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 1 (0001)
XR1 WT0 WC1 WC2 WC3 AT0 AC1 AC2 AC3 BT0 BC1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 2 (0010)
XR2 WC0 WT1 WC2 WC3 AC0 AT1 AC2 AC3 BC0 BT1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 3 (0011)
XR3 WT0 WT1 WC2 WC3 AT0 AT1 AC2 AC3 BT0 BT1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 4 (0100)
XR4 WC0 WC1 WT2 WC3 AC0 AC1 AT2 AC3 BC0 BC1 BT2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 5 (0101)
XR5 WT0 WC1 WT2 WC3 AT0 AC1 AT2 AC3 BT0 BC1 BT2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 6 (0110)
XR6 WC0 WT1 WT2 WC3 AC0 AT1 AT2 AC3 BC0 BT1 BT2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 7 (0111)
XR7 WT0 WT1 WT2 WC3 AT0 AT1 AT2 AC3 BT0 BT1 BT2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 8 (1000)
XR8 WC0 WC1 WC2 WT3 AC0 AC1 AC2 AT3 BC0 BC1 BC2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 9 (1001)
XR9 WT0 WC1 WC2 WT3 AT0 AC1 AC2 AT3 BT0 BC1 BC2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 10 (1010)
XR10 WC0 WT1 WC2 WT3 AC0 AT1 AC2 AT3 BC0 BT1 BC2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 11 (1011)
XR11 WT0 WT1 WC2 WT3 AT0 AT1 AC2 AT3 BT0 BT1 BC2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 12 (1100)
XR12 WC0 WC1 WT2 WT3 AC0 AC1 AT2 AT3 BC0 BC1 BT2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 13 (1101)
XR13 WT0 WC1 WT2 WT3 AT0 AC1 AT2 AT3 BT0 BC1 BT2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 14 (1110)
XR14 WC0 WT1 WT2 WT3 AC0 AT1 AT2 AT3 BC0 BT1 BT2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* word 15 (1111)
XR15 WT0 WT1 WT2 WT3 AT0 AT1 AT2 AT3 BT0 BT1 BT2 BT3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_row
* Estimated wire: every column line and address line runs past 16 rows at an estimated
* 5.5 um pitch plus 10 um to the periphery, about 100 um at about 0.2 fF/um.
CWBL0 WBL0 VSS 20f
CWBL1 WBL1 VSS 20f
CWBL2 WBL2 VSS 20f
CWBL3 WBL3 VSS 20f
CWBL4 WBL4 VSS 20f
CWBL5 WBL5 VSS 20f
CWBL6 WBL6 VSS 20f
CWBL7 WBL7 VSS 20f
CRBLA0 RBLA0 VSS 20f
CRBLA1 RBLA1 VSS 20f
CRBLA2 RBLA2 VSS 20f
CRBLA3 RBLA3 VSS 20f
CRBLA4 RBLA4 VSS 20f
CRBLA5 RBLA5 VSS 20f
CRBLA6 RBLA6 VSS 20f
CRBLA7 RBLA7 VSS 20f
CRBLB0 RBLB0 VSS 20f
CRBLB1 RBLB1 VSS 20f
CRBLB2 RBLB2 VSS 20f
CRBLB3 RBLB3 VSS 20f
CRBLB4 RBLB4 VSS 20f
CRBLB5 RBLB5 VSS 20f
CRBLB6 RBLB6 VSS 20f
CRBLB7 RBLB7 VSS 20f
CWT0 WT0 VSS 20f
CWT1 WT1 VSS 20f
CWT2 WT2 VSS 20f
CWT3 WT3 VSS 20f
CWC0 WC0 VSS 20f
CWC1 WC1 VSS 20f
CWC2 WC2 VSS 20f
CWC3 WC3 VSS 20f
CAT0 AT0 VSS 20f
CAT1 AT1 VSS 20f
CAT2 AT2 VSS 20f
CAT3 AT3 VSS 20f
CAC0 AC0 VSS 20f
CAC1 AC1 VSS 20f
CAC2 AC2 VSS 20f
CAC3 AC3 VSS 20f
CBT0 BT0 VSS 20f
CBT1 BT1 VSS 20f
CBT2 BT2 VSS 20f
CBT3 BT3 VSS 20f
CBC0 BC0 VSS 20f
CBC1 BC1 VSS 20f
CBC2 BC2 VSS 20f
CBC3 BC3 VSS 20f
.ends tl_array
