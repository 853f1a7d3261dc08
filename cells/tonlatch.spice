* tonlatch: 16-word x 8-bit register file, one write port and two read ports.
* The whole macro; decks include it with tl_array and tl_row (the leaf cells come from
* the sign-off configuration).
* Cycle: inputs change after CLK rises; while CLK is low the write-data latches pass D
* to WBL, the write wordline of WA is high (WE = 1), and the output latches pass this
* cycle's read; CLK rise closes both latch sets and ends the write.
.subckt tonlatch CLK WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7
+ REA REB RAA0 RAA1 RAA2 RAA3 RAB0 RAB1 RAB2 RAB3
+ QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS
XCTRL CLK WE REA REB WEN CKL CKLB ENBA ENBB VDD VSS tl_ctrl
XAW WA0 WA1 WA2 WA3 WEN WT0 WT1 WT2 WT3 WC0 WC1 WC2 WC3 VDD VSS tl_adrv
XAA RAA0 RAA1 RAA2 RAA3 REA AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 VDD VSS tl_adrv
XAB RAB0 RAB1 RAB2 RAB3 REB BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3 VDD VSS tl_adrv
XWD0 D0 CKL CKLB WBL0 VDD VSS tl_wdrv
XWD1 D1 CKL CKLB WBL1 VDD VSS tl_wdrv
XWD2 D2 CKL CKLB WBL2 VDD VSS tl_wdrv
XWD3 D3 CKL CKLB WBL3 VDD VSS tl_wdrv
XWD4 D4 CKL CKLB WBL4 VDD VSS tl_wdrv
XWD5 D5 CKL CKLB WBL5 VDD VSS tl_wdrv
XWD6 D6 CKL CKLB WBL6 VDD VSS tl_wdrv
XWD7 D7 CKL CKLB WBL7 VDD VSS tl_wdrv
XARR WT0 WT1 WT2 WT3 WC0 WC1 WC2 WC3
+ AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD VSS tl_array
* Read-line receivers (keeper on: KEEPB = VSS) and output latches, port A then port B.
XRA0 RBLA0 VSS ENBA OA0 VDD VSS tl_rx
XRA1 RBLA1 VSS ENBA OA1 VDD VSS tl_rx
XRA2 RBLA2 VSS ENBA OA2 VDD VSS tl_rx
XRA3 RBLA3 VSS ENBA OA3 VDD VSS tl_rx
XRA4 RBLA4 VSS ENBA OA4 VDD VSS tl_rx
XRA5 RBLA5 VSS ENBA OA5 VDD VSS tl_rx
XRA6 RBLA6 VSS ENBA OA6 VDD VSS tl_rx
XRA7 RBLA7 VSS ENBA OA7 VDD VSS tl_rx
XRB0 RBLB0 VSS ENBB OB0 VDD VSS tl_rx
XRB1 RBLB1 VSS ENBB OB1 VDD VSS tl_rx
XRB2 RBLB2 VSS ENBB OB2 VDD VSS tl_rx
XRB3 RBLB3 VSS ENBB OB3 VDD VSS tl_rx
XRB4 RBLB4 VSS ENBB OB4 VDD VSS tl_rx
XRB5 RBLB5 VSS ENBB OB5 VDD VSS tl_rx
XRB6 RBLB6 VSS ENBB OB6 VDD VSS tl_rx
XRB7 RBLB7 VSS ENBB OB7 VDD VSS tl_rx
XLA0 OA0 CKL CKLB QA0 VDD VSS tl_olat
XLA1 OA1 CKL CKLB QA1 VDD VSS tl_olat
XLA2 OA2 CKL CKLB QA2 VDD VSS tl_olat
XLA3 OA3 CKL CKLB QA3 VDD VSS tl_olat
XLA4 OA4 CKL CKLB QA4 VDD VSS tl_olat
XLA5 OA5 CKL CKLB QA5 VDD VSS tl_olat
XLA6 OA6 CKL CKLB QA6 VDD VSS tl_olat
XLA7 OA7 CKL CKLB QA7 VDD VSS tl_olat
XLB0 OB0 CKL CKLB QB0 VDD VSS tl_olat
XLB1 OB1 CKL CKLB QB1 VDD VSS tl_olat
XLB2 OB2 CKL CKLB QB2 VDD VSS tl_olat
XLB3 OB3 CKL CKLB QB3 VDD VSS tl_olat
XLB4 OB4 CKL CKLB QB4 VDD VSS tl_olat
XLB5 OB5 CKL CKLB QB5 VDD VSS tl_olat
XLB6 OB6 CKL CKLB QB6 VDD VSS tl_olat
XLB7 OB7 CKL CKLB QB7 VDD VSS tl_olat
* Estimated wire of the latch clocks, about 150 um each across the periphery, and of
* the receiver outputs (short, about 5 um each, left out).
CCKL CKL VSS 30f
CCKLB CKLB VSS 30f
CENBA ENBA VSS 20f
CENBB ENBB VSS 20f
.ends tonlatch
