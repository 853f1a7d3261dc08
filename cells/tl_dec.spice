* tl_dec: one wordline of tonlatch, a static NAND4 of the row's four address lines and
* an inverter wordline driver: WL = A & B & C & D. Three a row (write, read A, read B).
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_dec A B C D WL VDD VSS
* NAND4 pull-down: four in series, each 1.0 um so the stack (about a quarter of one
* device's drive) still discharges the driver's 3 um of gate in about 0.2 ns at ss.
XMN1 N A X1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN2 X1 B X2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN3 X2 C X3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN4 X3 D VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NAND4 pull-ups: minimum hvt, any one of them alone pulls N up to end a wordline; the
* address lines see 1.42 um of gate a row input, eight rows a line.
XMP1 N A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP2 N B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP3 N C VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP4 N D VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Wordline driver: eight cells of gate (about 16 fF on WWL, 10 fF on RWL) plus about
* 10 fF of wire; 2 um hvt pull-up for a rise of about 0.2 ns at ss, 1.5 V; 1 um pull-down
* (nMOS about 2.5 times stronger a um). hvt: 48 drivers are off-state leakers in standby.
XMPD WL N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMND WL N VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends tl_dec
