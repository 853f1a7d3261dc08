tonlatch model read slice: both ports from word 8 to word 7
* Read lines in both directions
* The slowest edges of the access bench: every address bit changes and both ports move
* to the same word, so each cell's read buffer drives two read lines. Words 8 and 7
* hold 0x87 and 0x78. RBLB3 rises from the old word's 0 to the new word's 1 while the
* facing RBLB2 falls from 1 to 0. Rows 7 and 8 are drawn rows; the other 14 words are
* their decoders on the same address lines.
.param tstep=2n
* Wire that the slice leaves out: estimates, which the model replaces by the drawn
* macro's extraction less its two rows when the macro is extracted
.param c_line={19f*sw_fox_cap}
.param c_pair={6.2f*sw_fox_cap}
.param c_rbl={16f*sw_fox_cap}
.param c_face={3.1f*sw_fox_cap}
.param c_out={4f*sw_fox_cap}
VDD VDD 0 {vdd}

* Control: decode phase, both ports enabled
VCLK CLK 0 {vdd}
VWE WE 0 0
VREA REA 0 {vdd}
VREB REB 0 {vdd}
XCTRL CLK WE REA REB WEN CKL CKLB ENBA ENBB VDD 0 tl_ctrl

* Address pins, 8 to 7, through 50 ohm
VA0 SA0 0 PWL(0 0 {tstep} 0 {tstep+0.1n} {vdd})
RA0 SA0 RAA0 50
VA1 SA1 0 PWL(0 0 {tstep} 0 {tstep+0.1n} {vdd})
RA1 SA1 RAA1 50
VA2 SA2 0 PWL(0 0 {tstep} 0 {tstep+0.1n} {vdd})
RA2 SA2 RAA2 50
VA3 SA3 0 PWL(0 {vdd} {tstep} {vdd} {tstep+0.1n} 0)
RA3 SA3 RAA3 50
XADR RAA0 RAA1 RAA2 RAA3 REA AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 VDD 0 tl_adrv
XBDR RAA0 RAA1 RAA2 RAA3 REB BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3 VDD 0 tl_adrv

* Address-line wire of the 14 rows that the slice leaves out, from the extracted row:
* to ground 2 fF past the last row and 0.4 fF a row, and 1.5 fF for the decoder-input
* track of each of the 7 rows that tap the line; 0.44 fF a row to each neighbour line,
* which in the order T0 C0 T1 C1 ... moves the opposite way.
CAT0 AT0 0 {c_line}
CAT1 AT1 0 {c_line}
CAT2 AT2 0 {c_line}
CAT3 AT3 0 {c_line}
CAC0 AC0 0 {c_line}
CAC1 AC1 0 {c_line}
CAC2 AC2 0 {c_line}
CAC3 AC3 0 {c_line}
CBT0 BT0 0 {c_line}
CBT1 BT1 0 {c_line}
CBT2 BT2 0 {c_line}
CBT3 BT3 0 {c_line}
CBC0 BC0 0 {c_line}
CBC1 BC1 0 {c_line}
CBC2 BC2 0 {c_line}
CBC3 BC3 0 {c_line}
CAT0AC0 AT0 AC0 {c_pair}
CAC0AT1 AC0 AT1 {c_pair}
CAT1AC1 AT1 AC1 {c_pair}
CAC1AT2 AC1 AT2 {c_pair}
CAT2AC2 AT2 AC2 {c_pair}
CAC2AT3 AC2 AT3 {c_pair}
CAT3AC3 AT3 AC3 {c_pair}
CBT0BC0 BT0 BC0 {c_pair}
CBC0BT1 BC0 BT1 {c_pair}
CBT1BC1 BT1 BC1 {c_pair}
CBC1BT2 BC1 BT2 {c_pair}
CBT2BC2 BT2 BC2 {c_pair}
CBC2BT3 BC2 BT3 {c_pair}
CBT3BC3 BT3 BC3 {c_pair}

* Rows 7 and 8
XR7 0 0 0 0 AT0 AT1 AT2 AC3 BT0 BT1 BT2 BC3
+ 0 0 0 0 0 0 0 0 AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3
+ 0 0 0 0 0 0 0 0
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD 0 tl_row
XR8 0 0 0 0 AC0 AC1 AC2 AT3 BC0 BC1 BC2 BT3
+ 0 0 0 0 0 0 0 0 AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 BT0 BT1 BT2 BT3 BC0 BC1 BC2 BC3
+ 0 0 0 0 0 0 0 0
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 VDD 0 tl_row

* Decoders of the other words, each on a wordline load
XD0 AC0 AC1 AC2 AC3 WL0 VDD 0 tl_dec
CWL0 WL0 0 {25f*sw_fox_cap}
XD1 AT0 AC1 AC2 AC3 WL1 VDD 0 tl_dec
CWL1 WL1 0 {25f*sw_fox_cap}
XD2 AC0 AT1 AC2 AC3 WL2 VDD 0 tl_dec
CWL2 WL2 0 {25f*sw_fox_cap}
XD3 AT0 AT1 AC2 AC3 WL3 VDD 0 tl_dec
CWL3 WL3 0 {25f*sw_fox_cap}
XD4 AC0 AC1 AT2 AC3 WL4 VDD 0 tl_dec
CWL4 WL4 0 {25f*sw_fox_cap}
XD5 AT0 AC1 AT2 AC3 WL5 VDD 0 tl_dec
CWL5 WL5 0 {25f*sw_fox_cap}
XD6 AC0 AT1 AT2 AC3 WL6 VDD 0 tl_dec
CWL6 WL6 0 {25f*sw_fox_cap}
XD9 AT0 AC1 AC2 AT3 WL9 VDD 0 tl_dec
CWL9 WL9 0 {25f*sw_fox_cap}
XD10 AC0 AT1 AC2 AT3 WL10 VDD 0 tl_dec
CWL10 WL10 0 {25f*sw_fox_cap}
XD11 AT0 AT1 AC2 AT3 WL11 VDD 0 tl_dec
CWL11 WL11 0 {25f*sw_fox_cap}
XD12 AC0 AC1 AT2 AT3 WL12 VDD 0 tl_dec
CWL12 WL12 0 {25f*sw_fox_cap}
XD13 AT0 AC1 AT2 AT3 WL13 VDD 0 tl_dec
CWL13 WL13 0 {25f*sw_fox_cap}
XD14 AC0 AT1 AT2 AT3 WL14 VDD 0 tl_dec
CWL14 WL14 0 {25f*sw_fox_cap}
XD15 AT0 AT1 AT2 AT3 WL15 VDD 0 tl_dec
CWL15 WL15 0 {25f*sw_fox_cap}

XE0 BC0 BC1 BC2 BC3 WLB0 VDD 0 tl_dec
CWLB0 WLB0 0 {25f*sw_fox_cap}
XE1 BT0 BC1 BC2 BC3 WLB1 VDD 0 tl_dec
CWLB1 WLB1 0 {25f*sw_fox_cap}
XE2 BC0 BT1 BC2 BC3 WLB2 VDD 0 tl_dec
CWLB2 WLB2 0 {25f*sw_fox_cap}
XE3 BT0 BT1 BC2 BC3 WLB3 VDD 0 tl_dec
CWLB3 WLB3 0 {25f*sw_fox_cap}
XE4 BC0 BC1 BT2 BC3 WLB4 VDD 0 tl_dec
CWLB4 WLB4 0 {25f*sw_fox_cap}
XE5 BT0 BC1 BT2 BC3 WLB5 VDD 0 tl_dec
CWLB5 WLB5 0 {25f*sw_fox_cap}
XE6 BC0 BT1 BT2 BC3 WLB6 VDD 0 tl_dec
CWLB6 WLB6 0 {25f*sw_fox_cap}
XE9 BT0 BC1 BC2 BT3 WLB9 VDD 0 tl_dec
CWLB9 WLB9 0 {25f*sw_fox_cap}
XE10 BC0 BT1 BC2 BT3 WLB10 VDD 0 tl_dec
CWLB10 WLB10 0 {25f*sw_fox_cap}
XE11 BT0 BT1 BC2 BT3 WLB11 VDD 0 tl_dec
CWLB11 WLB11 0 {25f*sw_fox_cap}
XE12 BC0 BC1 BT2 BT3 WLB12 VDD 0 tl_dec
CWLB12 WLB12 0 {25f*sw_fox_cap}
XE13 BT0 BC1 BT2 BT3 WLB13 VDD 0 tl_dec
CWLB13 WLB13 0 {25f*sw_fox_cap}
XE14 BC0 BT1 BT2 BT3 WLB14 VDD 0 tl_dec
CWLB14 WLB14 0 {25f*sw_fox_cap}
XE15 BT0 BT1 BT2 BT3 WLB15 VDD 0 tl_dec
CWLB15 WLB15 0 {25f*sw_fox_cap}

* Read lines: receivers, keeper on; wire of 16 rows
XRX0 RBLA0 0 ENBA OUT0 VDD 0 tl_rx
CRBLA0 RBLA0 0 {c_rbl}
XRX1 RBLA1 0 ENBA OUT1 VDD 0 tl_rx
CRBLA1 RBLA1 0 {c_rbl}
XRX2 RBLA2 0 ENBA OUT2 VDD 0 tl_rx
CRBLA2 RBLA2 0 {c_rbl}
XRX3 RBLA3 0 ENBA OUT3 VDD 0 tl_rx
CRBLA3 RBLA3 0 {c_rbl}
XRX4 RBLA4 0 ENBA OUT4 VDD 0 tl_rx
CRBLA4 RBLA4 0 {c_rbl}
XRX5 RBLA5 0 ENBA OUT5 VDD 0 tl_rx
CRBLA5 RBLA5 0 {c_rbl}
XRX6 RBLA6 0 ENBA OUT6 VDD 0 tl_rx
CRBLA6 RBLA6 0 {c_rbl}
XRX7 RBLA7 0 ENBA OUT7 VDD 0 tl_rx
CRBLA7 RBLA7 0 {c_rbl}
XRY0 RBLB0 0 ENBB OUTB0 VDD 0 tl_rx
CRBLB0 RBLB0 0 {c_rbl}
XRY1 RBLB1 0 ENBB OUTB1 VDD 0 tl_rx
CRBLB1 RBLB1 0 {c_rbl}
XRY2 RBLB2 0 ENBB OUTB2 VDD 0 tl_rx
CRBLB2 RBLB2 0 {c_rbl}
XRY3 RBLB3 0 ENBB OUTB3 VDD 0 tl_rx
CRBLB3 RBLB3 0 {c_rbl}
XRY4 RBLB4 0 ENBB OUTB4 VDD 0 tl_rx
CRBLB4 RBLB4 0 {c_rbl}
XRY5 RBLB5 0 ENBB OUTB5 VDD 0 tl_rx
CRBLB5 RBLB5 0 {c_rbl}
XRY6 RBLB6 0 ENBB OUTB6 VDD 0 tl_rx
CRBLB6 RBLB6 0 {c_rbl}
XRY7 RBLB7 0 ENBB OUTB7 VDD 0 tl_rx
CRBLB7 RBLB7 0 {c_rbl}

* Output latches, holding, on the receivers' outputs; wire of the column
XLA0 OUT0 CKL CKLB QA0 VDD 0 tl_olat
COUT0 OUT0 0 {c_out}
XLA1 OUT1 CKL CKLB QA1 VDD 0 tl_olat
COUT1 OUT1 0 {c_out}
XLA2 OUT2 CKL CKLB QA2 VDD 0 tl_olat
COUT2 OUT2 0 {c_out}
XLA3 OUT3 CKL CKLB QA3 VDD 0 tl_olat
COUT3 OUT3 0 {c_out}
XLA4 OUT4 CKL CKLB QA4 VDD 0 tl_olat
COUT4 OUT4 0 {c_out}
XLA5 OUT5 CKL CKLB QA5 VDD 0 tl_olat
COUT5 OUT5 0 {c_out}
XLA6 OUT6 CKL CKLB QA6 VDD 0 tl_olat
COUT6 OUT6 0 {c_out}
XLA7 OUT7 CKL CKLB QA7 VDD 0 tl_olat
COUT7 OUT7 0 {c_out}
XLB0 OUTB0 CKL CKLB QB0 VDD 0 tl_olat
COUTB0 OUTB0 0 {c_out}
XLB1 OUTB1 CKL CKLB QB1 VDD 0 tl_olat
COUTB1 OUTB1 0 {c_out}
XLB2 OUTB2 CKL CKLB QB2 VDD 0 tl_olat
COUTB2 OUTB2 0 {c_out}
XLB3 OUTB3 CKL CKLB QB3 VDD 0 tl_olat
COUTB3 OUTB3 0 {c_out}
XLB4 OUTB4 CKL CKLB QB4 VDD 0 tl_olat
COUTB4 OUTB4 0 {c_out}
XLB5 OUTB5 CKL CKLB QB5 VDD 0 tl_olat
COUTB5 OUTB5 0 {c_out}
XLB6 OUTB6 CKL CKLB QB6 VDD 0 tl_olat
COUTB6 OUTB6 0 {c_out}
XLB7 OUTB7 CKL CKLB QB7 VDD 0 tl_olat
COUTB7 OUTB7 0 {c_out}

* Facing read lines of mirrored columns, 0.22 fF a row in the 14 rows left out
CRBLB01 RBLB0 RBLB1 {c_face}
CRBLB23 RBLB2 RBLB3 {c_face}
CRBLB45 RBLB4 RBLB5 {c_face}
CRBLB67 RBLB6 RBLB7 {c_face}

* Other 14 cells of bits 2 and 3, idle
XWBI 0 WWLBI VDD 0 tl_wwlb
XI1 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI2 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI3 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI4 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI5 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI6 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI7 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI8 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI9 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI10 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI11 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI12 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI13 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XI14 0 WWLBI 0 0 0 RBLA3 RBLB3 VDD 0 tl_bit
XJ1 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ2 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ3 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ4 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ5 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ6 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ7 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ8 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ9 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ10 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ11 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ12 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ13 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit
XJ14 0 WWLBI 0 0 0 RBLA2 RBLB2 VDD 0 tl_bit

* Trip reference: keeper and clamp off, input tied to output
VDDT VDDT 0 {vdd}
XRXT TRIPN VDDT 0 TRIPN VDDT 0 tl_rx

* Stored words: 7 holds 0x78, 8 holds 0x87
.ic v(xr7.xb0_s)=0 v(xr7.xb0_sb)={vdd} v(xr7.xb0_f)=0 v(xr7.xb0_r)=0
.ic v(xr7.xb1_s)=0 v(xr7.xb1_sb)={vdd} v(xr7.xb1_f)=0 v(xr7.xb1_r)=0
.ic v(xr7.xb2_s)=0 v(xr7.xb2_sb)={vdd} v(xr7.xb2_f)=0 v(xr7.xb2_r)=0
.ic v(xr7.xb3_s)={vdd} v(xr7.xb3_sb)=0 v(xr7.xb3_f)={vdd} v(xr7.xb3_r)={vdd}
.ic v(xr7.xb4_s)={vdd} v(xr7.xb4_sb)=0 v(xr7.xb4_f)={vdd} v(xr7.xb4_r)={vdd}
.ic v(xr7.xb5_s)={vdd} v(xr7.xb5_sb)=0 v(xr7.xb5_f)={vdd} v(xr7.xb5_r)={vdd}
.ic v(xr7.xb6_s)={vdd} v(xr7.xb6_sb)=0 v(xr7.xb6_f)={vdd} v(xr7.xb6_r)={vdd}
.ic v(xr7.xb7_s)=0 v(xr7.xb7_sb)={vdd} v(xr7.xb7_f)=0 v(xr7.xb7_r)=0
.ic v(xr8.xb0_s)={vdd} v(xr8.xb0_sb)=0 v(xr8.xb0_f)={vdd} v(xr8.xb0_r)={vdd}
.ic v(xr8.xb1_s)={vdd} v(xr8.xb1_sb)=0 v(xr8.xb1_f)={vdd} v(xr8.xb1_r)={vdd}
.ic v(xr8.xb2_s)={vdd} v(xr8.xb2_sb)=0 v(xr8.xb2_f)={vdd} v(xr8.xb2_r)={vdd}
.ic v(xr8.xb3_s)=0 v(xr8.xb3_sb)={vdd} v(xr8.xb3_f)=0 v(xr8.xb3_r)=0
.ic v(xr8.xb4_s)=0 v(xr8.xb4_sb)={vdd} v(xr8.xb4_f)=0 v(xr8.xb4_r)=0
.ic v(xr8.xb5_s)=0 v(xr8.xb5_sb)={vdd} v(xr8.xb5_f)=0 v(xr8.xb5_r)=0
.ic v(xr8.xb6_s)=0 v(xr8.xb6_sb)={vdd} v(xr8.xb6_f)=0 v(xr8.xb6_r)=0
.ic v(xr8.xb7_s)={vdd} v(xr8.xb7_sb)=0 v(xr8.xb7_f)={vdd} v(xr8.xb7_r)={vdd}
.ic v(xi1.s)={vdd} v(xi1.sb)=0 v(xi1.f)={vdd}
.ic v(xi2.s)=0 v(xi2.sb)={vdd} v(xi2.f)=0
.ic v(xi3.s)={vdd} v(xi3.sb)=0 v(xi3.f)={vdd}
.ic v(xi4.s)=0 v(xi4.sb)={vdd} v(xi4.f)=0
.ic v(xi5.s)={vdd} v(xi5.sb)=0 v(xi5.f)={vdd}
.ic v(xi6.s)=0 v(xi6.sb)={vdd} v(xi6.f)=0
.ic v(xi7.s)={vdd} v(xi7.sb)=0 v(xi7.f)={vdd}
.ic v(xi8.s)=0 v(xi8.sb)={vdd} v(xi8.f)=0
.ic v(xi9.s)={vdd} v(xi9.sb)=0 v(xi9.f)={vdd}
.ic v(xi10.s)=0 v(xi10.sb)={vdd} v(xi10.f)=0
.ic v(xi11.s)={vdd} v(xi11.sb)=0 v(xi11.f)={vdd}
.ic v(xi12.s)=0 v(xi12.sb)={vdd} v(xi12.f)=0
.ic v(xi13.s)={vdd} v(xi13.sb)=0 v(xi13.f)={vdd}
.ic v(xi14.s)=0 v(xi14.sb)={vdd} v(xi14.f)=0
.ic v(xj1.s)={vdd} v(xj1.sb)=0 v(xj1.f)={vdd}
.ic v(xj2.s)=0 v(xj2.sb)={vdd} v(xj2.f)=0
.ic v(xj3.s)={vdd} v(xj3.sb)=0 v(xj3.f)={vdd}
.ic v(xj4.s)=0 v(xj4.sb)={vdd} v(xj4.f)=0
.ic v(xj5.s)={vdd} v(xj5.sb)=0 v(xj5.f)={vdd}
.ic v(xj6.s)=0 v(xj6.sb)={vdd} v(xj6.f)=0
.ic v(xj7.s)={vdd} v(xj7.sb)=0 v(xj7.f)={vdd}
.ic v(xj8.s)=0 v(xj8.sb)={vdd} v(xj8.f)=0
.ic v(xj9.s)={vdd} v(xj9.sb)=0 v(xj9.f)={vdd}
.ic v(xj10.s)=0 v(xj10.sb)={vdd} v(xj10.f)=0
.ic v(xj11.s)={vdd} v(xj11.sb)=0 v(xj11.f)={vdd}
.ic v(xj12.s)=0 v(xj12.sb)={vdd} v(xj12.f)=0
.ic v(xj13.s)={vdd} v(xj13.sb)=0 v(xj13.f)={vdd}
.ic v(xj14.s)=0 v(xj14.sb)={vdd} v(xj14.f)=0
.ic v(RBLA3)=0 v(RBLB3)=0 v(RBLA2)={vdd} v(RBLB2)={vdd}

.save v(VDD) v(RAA0) v(RAA3) v(BT0) v(BT1) v(BT2) v(BC3) v(xr7.rwlb) v(RBLB3) v(OUTB3) v(RBLB2) v(OUTB2) v(TRIPN)
* Steps of at most 50 ps, half the access bench's: each stage within 5 ps of 10 ps
* steps, in under half the time
.tran 10p {tstep+8n} 0 50p

.control
set num_threads=1
run
let half = v(VDD)[0] / 2
let trip = v(TRIPN)[length(time) - 1]
foreach name t_pin t_a3 t_l0 t_l1 t_l2 t_l3 t_rwl t_trip t_out t_trip0 t_out0
  let $name = -1
end

* Time each stage's output in its own direction
meas tran t_pin when v(RAA0)=$&half rise=1
meas tran t_a3 when v(RAA3)=$&half fall=1
meas tran t_l0 when v(BT0)=$&half rise=1
meas tran t_l1 when v(BT1)=$&half rise=1
meas tran t_l2 when v(BT2)=$&half rise=1
meas tran t_l3 when v(BC3)=$&half rise=1
meas tran t_rwl when v(xr7.rwlb)=$&half rise=1
meas tran t_trip when v(RBLB3)=$&trip rise=1
meas tran t_out when v(OUTB3)=$&half fall=last
meas tran t_trip0 when v(RBLB2)=$&trip fall=1
meas tran t_out0 when v(OUTB2)=$&half rise=last
if t_a3 lt t_pin
  let t_pin = t_a3
end
let t_line = t_l0
foreach name t_l1 t_l2 t_l3
  if $name gt t_line
    let t_line = $name
  end
end
if t_l0 lt 0 or t_l1 lt 0 or t_l2 lt 0 or t_l3 lt 0 or t_a3 lt 0
  let t_line = -1
end

* Report each stage, or fail
if t_pin lt 0 or t_line lt 0 or t_rwl lt 0 or t_trip lt 0 or t_out lt 0 or t_trip0 lt 0 or t_out0 lt 0
  echo "error: a stage crossing was not found"
  quit 1
end
if t_out le t_trip or t_trip le t_rwl or t_out0 le t_trip0 or t_trip0 le t_rwl or t_rwl le t_line or t_line le t_pin
  echo "error: the stage crossings are out of order"
  quit 1
end
let trip_mv = trip * 1000
let line_ns = (t_line - t_pin) * 1e9
let dec_ns = (t_rwl - t_line) * 1e9
let rise_ns = (t_trip - t_rwl) * 1e9
let rx_rise_ns = (t_out - t_trip) * 1e9
let fall_ns = (t_trip0 - t_rwl) * 1e9
let rx_fall_ns = (t_out0 - t_trip0) * 1e9
echo "slice_trip_mv = $&trip_mv"
echo "slice_line_ns = $&line_ns"
echo "slice_dec_ns = $&dec_ns"
echo "slice_rise_ns = $&rise_ns"
echo "slice_rx_rise_ns = $&rx_rise_ns"
echo "slice_fall_ns = $&fall_ns"
echo "slice_rx_fall_ns = $&rx_fall_ns"
quit 0
.endc
.end
