* tl_rx read-line receiver
.subckt tl_rx RBL KEEPB ENB OUT VDD VSS
* The read line rises only to about 0.8 V through the cell's nMOS follower, so the
* inverter is skewed to trip near the lvt nMOS threshold.

* Invert the read line
* lvt, 12x minimum in all for a 5.5 mV trip sigma and a fast fall of OUT
* Four 1.26 um fingers, as drawn in the periphery row. The kit's 1.26 um bin trips
* about 20 mV higher than one 5.04 um device and leaks twice as much.
XMN1A OUT RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
XMN1B OUT RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
XMN1C OUT RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
XMN1D OUT RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
* hvt at 1/12 of the pull-down's W/L, L = 0.3 um for a lower trip at fs, -20 C
* W = 0.42 um is avoided, since the kit's ss section makes it abnormally strong at long L.
XMP1 OUT RBL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.3 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* Keep a high line at VDD
* minimum hvt pair, the least load on OUT; KEEPB = VDD holds it off
XMP2 K OUT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP3 RBL KEEPB K VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Clamp a disabled port's line
* minimum standard-Vt, 15 pA off at ff, 85 C
XMN2 RBL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends tl_rx
