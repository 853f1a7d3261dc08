* tl_adrv: address-line drivers of one port of tonlatch. For each address bit a true
* line AT and a complement line AC, each running past all 16 rows into 8 NAND4 inputs.
* EN gates bit 0: with EN low both AT0 and AC0 are low, every NAND4 stays high and every
* wordline of the port stays low (write port: EN = WEN; read ports: EN = REA, REB).
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_adrv A0 A1 A2 A3 EN AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 VDD VSS
* ---- bit 0, gated: AT0 = A0 & EN, AC0 = !A0 & EN (NAND2, then the line driver).
* Input inverter: minimum, it drives one NAND2 input.
XMN00 NA0 A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP00 NA0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* NAND2 A0.EN: 1 um series nMOS pair to pull the 4.5 um driver gate down in about 0.1 ns.
XMN01 XT0 A0 XT0M VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN02 XT0M EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP01 XT0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP02 XT0 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* NAND2 NA0.EN, as above.
XMN03 XC0 NA0 XC0M VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN04 XC0M EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP03 XC0 NA0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP04 XC0 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* Line drivers: each line carries 8 NAND4 inputs (about 11 fF of gate) and about 104 um
* of wire (about 20 fF); 3 um hvt up and 1.5 um down give about 0.3 ns at ss, 1.5 V.
XMP05 AT0 XT0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN05 AT0 XT0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP06 AC0 XC0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN06 AC0 XC0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* ---- bits 1 to 3: AT = A through two inverters, AC = !A through one.
* Input inverter: 0.84/1.68 um, it drives the 4.5 um AT line driver.
XMN10 NA1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP10 NA1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* Line drivers: as for bit 0.
XMP11 AT1 NA1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN11 AT1 NA1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP12 AC1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN12 AC1 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN20 NA2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP20 NA2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMP21 AT2 NA2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN21 AT2 NA2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP22 AC2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN22 AC2 A2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN30 NA3 A3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP30 NA3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMP31 AT3 NA3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN31 AT3 NA3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMP32 AC3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMN32 AC3 A3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
.ends tl_adrv
