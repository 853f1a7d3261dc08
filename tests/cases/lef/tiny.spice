* tiny inverter, a case for the LEF writer
.subckt tiny A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tiny
