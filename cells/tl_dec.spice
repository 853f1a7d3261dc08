* tl_dec: one wordline of tonlatch, a static NAND4 of the row's four address lines and
* an inverter wordline driver: WL = A & B & C & D. Three a row (write, read A, read B).
* A = address bit 0 (tl_row), the top of the stack.
* Two paths, sized against each other: the wordline turns on through the four-nMOS
* stack and the driver's pMOS (when the last line rises) and off through one NAND4
* pull-up and the driver's nMOS (when the first line falls). Off must be the faster, so
* that on an address change the old word's read wordline falls before the new one
* rises; otherwise an old cell storing 0 holds the read line down against the new cell
* reading 1 (the first cut's 0.42 um pull-ups let the wordlines overlap by up to
* 0.37 ns at ss, -20 C, and a read of 1 lost 0.2 ns; design notes, note 9).
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_dec A B C D WL VDD VSS
* NAND4 pull-down: four in series, each 1.0 um; the stack pulls N down in 0.17 to
* 0.24 ns at ss, -20 C (the bottom input arriving last is the slowest). 1.3 um gained
* 13 ps and adds 2.4 um of gate to every address line.
XMN1 N A X1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN2 X1 B X2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN3 X2 C X3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN4 X3 D VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NAND4 pull-ups: hvt at twice minimum, so one of them alone lifts N (the 4.5 um driver
* gate) fast enough to end a wordline before the next starts (see above); each address
* line then sees 8 x 1.84 um of gate.
XMP1 N A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP2 N B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP3 N C VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP4 N D VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* Wordline driver: eight cells of gate (RWL: 8 x 0.84 um lvt read passes; WWL: 8 write
* passes and feedback gates) plus about 10 fF of wire. Pull-up 3 um hvt: RWL rises
* 0.21 ns after N falls at ss, -20 C (2 um: 35 ps slower). Pull-down 1.5 um: the off
* path (above). hvt: 48 drivers are off-state leakers in standby (about 8 nA at ff, 85 C).
XMPD WL N VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMND WL N VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
.ends tl_dec
