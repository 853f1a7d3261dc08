* netlist garbled cell
* The second device has lost its drain junction area's value.
.subckt cell IN OUT VDD VSS
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD= AS=0.2436 PD=2.26 PS=2.26
.ends cell
