tonlatch word row bench
.param tclk_ns=20

.include cells/tl_row.spice
.include cells/tl_bit.spice
.include cells/tl_wwlb.spice
.include cells/tl_ctrl.spice
.include cells/tl_adrv.spice
.include cells/tl_wdrv.spice
.include cells/tl_rx.spice
.include cells/tl_olat.spice
.include benches/loads.spice
.include benches/row_stim.spice

* Model the other 15 rows on one column
* The row under test brings only its own wire, so each line gets 2 fF plus 1 fF a row
* for these 15 rows.
.subckt idle_column WBL RBLA RBLB WWLB VDD VSS
XC1 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC2 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC3 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC4 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC5 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC6 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC7 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC8 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC9 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC10 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC11 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC12 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC13 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC14 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
XC15 VSS WWLB WBL VSS VSS RBLA RBLB VDD VSS tl_bit
CWBL WBL VSS {17f*sw_fox_cap}
CRBLA RBLA VSS {17f*sw_fox_cap}
CRBLB RBLB VSS {17f*sw_fox_cap}
.ic v(xc1.s)=0 v(xc1.sb)={vdd} v(xc1.f)=0
+ v(xc2.s)={vdd} v(xc2.sb)=0 v(xc2.f)={vdd}
+ v(xc3.s)=0 v(xc3.sb)={vdd} v(xc3.f)=0
+ v(xc4.s)={vdd} v(xc4.sb)=0 v(xc4.f)={vdd}
+ v(xc5.s)=0 v(xc5.sb)={vdd} v(xc5.f)=0
+ v(xc6.s)={vdd} v(xc6.sb)=0 v(xc6.f)={vdd}
+ v(xc7.s)=0 v(xc7.sb)={vdd} v(xc7.f)=0
+ v(xc8.s)={vdd} v(xc8.sb)=0 v(xc8.f)={vdd}
+ v(xc9.s)=0 v(xc9.sb)={vdd} v(xc9.f)=0
+ v(xc10.s)={vdd} v(xc10.sb)=0 v(xc10.f)={vdd}
+ v(xc11.s)=0 v(xc11.sb)={vdd} v(xc11.f)=0
+ v(xc12.s)={vdd} v(xc12.sb)=0 v(xc12.f)={vdd}
+ v(xc13.s)=0 v(xc13.sb)={vdd} v(xc13.f)=0
+ v(xc14.s)={vdd} v(xc14.sb)=0 v(xc14.f)={vdd}
+ v(xc15.s)=0 v(xc15.sb)={vdd} v(xc15.f)=0
.ends idle_column

* Supply the bench
VDD VDD 0 {vdd}

* Place the control and address drivers
XCTRL CLK WE REA REB WEN CKL CKLB ENBA ENBB VDD 0 tl_ctrl
XAW WA0 WA1 WA2 WA3 WEN WT0 WT1 WT2 WT3 WC0 WC1 WC2 WC3 VDD 0 tl_adrv
XAA RAA0 RAA1 RAA2 RAA3 REA AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 VDD 0 tl_adrv
XAB RAB0 RAB1 RAB2 RAB3 REB BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3 VDD 0 tl_adrv

* Place the write-data drivers
XWD0 D0 CKL CKLB WBL0 VDD 0 tl_wdrv
XWD1 D1 CKL CKLB WBL1 VDD 0 tl_wdrv
XWD2 D2 CKL CKLB WBL2 VDD 0 tl_wdrv
XWD3 D3 CKL CKLB WBL3 VDD 0 tl_wdrv
XWD4 D4 CKL CKLB WBL4 VDD 0 tl_wdrv
XWD5 D5 CKL CKLB WBL5 VDD 0 tl_wdrv
XWD6 D6 CKL CKLB WBL6 VDD 0 tl_wdrv
XWD7 D7 CKL CKLB WBL7 VDD 0 tl_wdrv

* Place word 5 (0101), the row under test
* Its decoder inputs take the lines that word 5's vias pick, as tl_array wires them.
XROW WT0 WC1 WT2 WC3 AT0 AC1 AT2 AC3 BT0 BC1 BT2 BC3
+ WT0 WT1 WT2 WT3 WC0 WC1 WC2 WC3 AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3
+ BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD 0 tl_row

* Place the other rows
XWI 0 WWLBI VDD 0 tl_wwlb
XK0 WBL0 RBLA0 RBLB0 WWLBI VDD 0 idle_column
XK1 WBL1 RBLA1 RBLB1 WWLBI VDD 0 idle_column
XK2 WBL2 RBLA2 RBLB2 WWLBI VDD 0 idle_column
XK3 WBL3 RBLA3 RBLB3 WWLBI VDD 0 idle_column
XK4 WBL4 RBLA4 RBLB4 WWLBI VDD 0 idle_column
XK5 WBL5 RBLA5 RBLB5 WWLBI VDD 0 idle_column
XK6 WBL6 RBLA6 RBLB6 WWLBI VDD 0 idle_column
XK7 WBL7 RBLA7 RBLB7 WWLBI VDD 0 idle_column

* Place the receivers, keeper on
XRA0 RBLA0 0 ENBA OA0 VDD 0 tl_rx
XRA1 RBLA1 0 ENBA OA1 VDD 0 tl_rx
XRA2 RBLA2 0 ENBA OA2 VDD 0 tl_rx
XRA3 RBLA3 0 ENBA OA3 VDD 0 tl_rx
XRA4 RBLA4 0 ENBA OA4 VDD 0 tl_rx
XRA5 RBLA5 0 ENBA OA5 VDD 0 tl_rx
XRA6 RBLA6 0 ENBA OA6 VDD 0 tl_rx
XRA7 RBLA7 0 ENBA OA7 VDD 0 tl_rx
XRB0 RBLB0 0 ENBB OB0 VDD 0 tl_rx
XRB1 RBLB1 0 ENBB OB1 VDD 0 tl_rx
XRB2 RBLB2 0 ENBB OB2 VDD 0 tl_rx
XRB3 RBLB3 0 ENBB OB3 VDD 0 tl_rx
XRB4 RBLB4 0 ENBB OB4 VDD 0 tl_rx
XRB5 RBLB5 0 ENBB OB5 VDD 0 tl_rx
XRB6 RBLB6 0 ENBB OB6 VDD 0 tl_rx
XRB7 RBLB7 0 ENBB OB7 VDD 0 tl_rx

* Place the output latches
XLA0 OA0 CKL CKLB QA0 VDD 0 tl_olat
XLA1 OA1 CKL CKLB QA1 VDD 0 tl_olat
XLA2 OA2 CKL CKLB QA2 VDD 0 tl_olat
XLA3 OA3 CKL CKLB QA3 VDD 0 tl_olat
XLA4 OA4 CKL CKLB QA4 VDD 0 tl_olat
XLA5 OA5 CKL CKLB QA5 VDD 0 tl_olat
XLA6 OA6 CKL CKLB QA6 VDD 0 tl_olat
XLA7 OA7 CKL CKLB QA7 VDD 0 tl_olat
XLB0 OB0 CKL CKLB QB0 VDD 0 tl_olat
XLB1 OB1 CKL CKLB QB1 VDD 0 tl_olat
XLB2 OB2 CKL CKLB QB2 VDD 0 tl_olat
XLB3 OB3 CKL CKLB QB3 VDD 0 tl_olat
XLB4 OB4 CKL CKLB QB4 VDD 0 tl_olat
XLB5 OB5 CKL CKLB QB5 VDD 0 tl_olat
XLB6 OB6 CKL CKLB QB6 VDD 0 tl_olat
XLB7 OB7 CKL CKLB QB7 VDD 0 tl_olat

* Load the output pins
VDDQ VDDQ 0 {vdd}
XLOAD QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDDQ 0 tl_qloads

* Estimate the address-line wire
* The row under test brings its own run, so each line gets 2 fF plus 1 fF a row for
* the other 15 rows. The other rows' NAND4 inputs (about 20 fF of gate a line), their
* decoder-input tracks and the coupling between neighbouring lines are left out, so
* the lines here are lighter than in the macro.
CWT0 WT0 0 {17f*sw_fox_cap}
CWT1 WT1 0 {17f*sw_fox_cap}
CWT2 WT2 0 {17f*sw_fox_cap}
CWT3 WT3 0 {17f*sw_fox_cap}
CWC0 WC0 0 {17f*sw_fox_cap}
CWC1 WC1 0 {17f*sw_fox_cap}
CWC2 WC2 0 {17f*sw_fox_cap}
CWC3 WC3 0 {17f*sw_fox_cap}
CAT0 AT0 0 {17f*sw_fox_cap}
CAT1 AT1 0 {17f*sw_fox_cap}
CAT2 AT2 0 {17f*sw_fox_cap}
CAT3 AT3 0 {17f*sw_fox_cap}
CAC0 AC0 0 {17f*sw_fox_cap}
CAC1 AC1 0 {17f*sw_fox_cap}
CAC2 AC2 0 {17f*sw_fox_cap}
CAC3 AC3 0 {17f*sw_fox_cap}
CBT0 BT0 0 {17f*sw_fox_cap}
CBT1 BT1 0 {17f*sw_fox_cap}
CBT2 BT2 0 {17f*sw_fox_cap}
CBT3 BT3 0 {17f*sw_fox_cap}
CBC0 BC0 0 {17f*sw_fox_cap}
CBC1 BC1 0 {17f*sw_fox_cap}
CBC2 BC2 0 {17f*sw_fox_cap}
CBC3 BC3 0 {17f*sw_fox_cap}

* Estimate the clock and enable wire
CCKL CKL 0 {30f*sw_fox_cap}
CCKLB CKLB 0 {30f*sw_fox_cap}
CENBA ENBA 0 {20f*sw_fox_cap}
CENBB ENBB 0 {20f*sw_fox_cap}

* Save the outputs and column lines
.save v(VDD) v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)
+ v(WBL0) v(WBL1) v(WBL2) v(WBL3) v(WBL4) v(WBL5) v(WBL6) v(WBL7)
+ v(RBLA0) v(RBLA1) v(RBLA2) v(RBLA3) v(RBLA4) v(RBLA5) v(RBLA6) v(RBLA7)
+ v(RBLB0) v(RBLB1) v(RBLB2) v(RBLB3) v(RBLB4) v(RBLB5) v(RBLB6) v(RBLB7)

* Simulate seven cycles and the eighth clock's high half
* Use Gear and steps of at most 2 ns, as the pattern bench.
.options method=gear klu
.tran 0.1n {7.6*tclk_ns*1n} 0 2n

.control
set wr_singlescale
set wr_vecnames
run

* Write the outputs for the post script
wrdata row_q.txt v(VDD) v(CLK) v(QA0) v(QA1) v(QA2) v(QA3) v(QA4) v(QA5) v(QA6) v(QA7) v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6) v(QB7)

* Write the column lines for a failed corner
* Inner nets of the row are not probed, since a planted layout fault keeps only the
* labelled ports' names.
wrdata row_lines.txt v(CLK) v(WBL0) v(WBL1) v(WBL2) v(WBL3) v(WBL4) v(WBL5) v(WBL6) v(WBL7) v(RBLA0) v(RBLA1) v(RBLA2) v(RBLA3) v(RBLA4) v(RBLA5) v(RBLA6) v(RBLA7) v(RBLB0) v(RBLB1) v(RBLB2) v(RBLB3) v(RBLB4) v(RBLB5) v(RBLB6) v(RBLB7)
.endc
.end
