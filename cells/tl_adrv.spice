* tl_adrv: address-line drivers of one port of tonlatch. For each address bit a true
* line AT and a complement line AC, each running past all 16 rows into 8 NAND4 inputs
* (8 x 1.84 um of gate) and about 104 um of wire (20 fF estimated in tl_array).
* EN gates bit 0: with EN low both AT0 and AC0 are low, every NAND4 stays high and every
* wordline of the port stays low (write port: EN = WEN; read ports: EN = REA, REB).
*
* Structure. Every bit has the same two paths: the complement line is one stage from
* the pin (AC = !A) and the true line two (AT = !!A). So when an address bit rises, its
* complement line falls one stage before the true line rises: the old word's wordline
* starts to fall before the new one starts to rise (break before make), which keeps an
* old cell storing 0 from holding the read line down against a new cell reading 1.
* Bit 0 is gated by EN with NOR2 line drivers, AT0 = NOR(!A0, ENB), AC0 = NOR(A0, ENB),
* whose ENB pMOS is one header shared by both lines (only one of them rises at a time).
* The first cut gated bit 0 with NAND2 gates, which put a third stage (an inverter)
* before AC0: AC0 rose 0.40 ns after the pin at ss, -20 C (the slowest line) and fell
* 0.07 ns after AT0 rose, so the new wordline rose 0.19 ns before the old one fell and a
* read of 1 lost 0.2 ns (design notes, note 9).
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_adrv A0 A1 A2 A3 EN AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 VDD VSS
* ---- EN, bit 0's gate. ENB = !EN drives the header (8 um) and the two line clamps
* (2 x 1.5 um). On the write port EN = WEN toggles every cycle and the write wordline
* starts and ends through ENB, so 1/2 um: ENB turns in about 0.1 ns at ss, 1.5 V.
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* Header, on while EN = 1: 8 um in series with an 8 um driver pMOS is as strong as a
* 4 um device, one third stronger than bits 1-3's 3 um pull-ups, because NA0 drives the
* larger NOR2 gate; AT0 then rises with the other true lines (0.25 against 0.26 ns from
* the pin at ss, -20 C). hvt: off in standby, 8 um leaks about 0.4 nA at ff, 85 C.
XMPH VP0 ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* NA0 = !A0 drives the AT0 NOR2 input (8 um pMOS + 1.5 um nMOS) at a fan-out of 1.6.
XMN00 NA0 A0 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP00 NA0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* AT0 = NOR(NA0, ENB): pull-up 8 um under the header (above); pull-down 1.5 um as the
* other lines'; the ENB clamp 1.5 um, so a write wordline ends through EN as fast as
* through the address.
XMP05 AT0 NA0 VP0 VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMN05 AT0 NA0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN07 AT0 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* AC0 = NOR(A0, ENB): as AT0, driven from the pin.
XMP06 AC0 A0 VP0 VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMN06 AC0 A0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN08 AC0 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* ---- bits 1 to 3: AT = A through two inverters, AC = !A through one.
* Input inverter NA = !A: 1.5/3 um drives the 4.5 um AT driver at a fan-out of 1
* (0.84/1.68 um was 17 ps slower to the line at ss, -20 C); the pin then carries 9 um
* of gate (this inverter and the AC driver).
* Line drivers: 3 um hvt up, 1.5 um down (nMOS about 2.5 times stronger a um); the
* line rises 0.26 ns after the pin at ss, -20 C, and falls faster than it rises, which
* keeps the wordlines break-before-make.
XMN10 NA1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP10 NA1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMP11 AT1 NA1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN11 AT1 NA1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP12 AC1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN12 AC1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN20 NA2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP20 NA2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMP21 AT2 NA2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN21 AT2 NA2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP22 AC2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN22 AC2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN30 NA3 A3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP30 NA3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMP31 AT3 NA3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN31 AT3 NA3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP32 AC3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN32 AC3 A3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
.ends tl_adrv
