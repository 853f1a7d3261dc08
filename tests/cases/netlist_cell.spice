* netlist test cell
* An inverter and a pass device, with a continued line and a second subcircuit.
.subckt other A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends other

.subckt cell IN OUT VDD VSS
* inverter
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* pass
XMNP OUT VDD MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cell
