* tl_adrv address-line drivers
.subckt tl_adrv A0 A1 A2 A3 EN AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 VDD VSS
* Every complement line is one stage from its pin and every true line two. A rising
* address bit then drops the old word's wordline before the new one rises.

* Invert EN onto ENB
* 1/2 um, ENB turns in about 0.1 ns at ss, 1.5 V
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* Share one header for AT0 and AC0
* hvt 8 um, so AT0 rises with the other true lines
XMPH VP0 ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* Invert A0 onto NA0
* 2/4 um, fan-out 1.6 into the AT0 gate
XMN00 NA0 A0 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP00 NA0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* Drive AT0 = NOR(NA0, ENB)
* 8 um under the header, 1.5 um down as the other lines
XMP05 AT0 NA0 VP0 VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMN05 AT0 NA0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
* 1.5 um clamp, so a write wordline ends through EN as fast as through the address
XMN07 AT0 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* Drive AC0 = NOR(A0, ENB)
* sized as AT0, from the pin
XMP06 AC0 A0 VP0 VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMN06 AC0 A0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMN08 AC0 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* Drive bits 1 to 3
* 1.5/3 um input inverters, fan-out 1 into the 4.5 um line driver
* 3 um hvt up and 1.5 um down, so a line falls faster than it rises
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
