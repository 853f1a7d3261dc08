* tl_dec wordline decoder
.subckt tl_dec A B C D WL VDD VSS
* The wordline must turn off faster than it turns on. Otherwise, on an address change,
* an old cell storing 0 holds the read line down against the new cell reading 1.

* Pull N down through the stack
* 1.0 um each, N falls in 0.17 to 0.24 ns at ss, -20 C
XMN1 N A X1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN2 X1 B X2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN3 X2 C X3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN4 X3 D VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* Pull N up
* hvt at 2x minimum, so one alone ends a wordline before the next starts
XMP1 N A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP2 N B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP3 N C VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP4 N D VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* Drive the wordline
* 3 um hvt, RWL rises 0.21 ns after N falls at ss, -20 C
XMPD WL N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* 1.5 um, the faster off path
XMND WL N VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
.ends tl_dec
