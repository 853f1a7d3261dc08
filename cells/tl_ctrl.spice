* tl_ctrl clock and enable buffers
.subckt tl_ctrl CLK WE REA REB WEN CKL CKLB ENBA ENBB VDD VSS

* Invert CLK onto C1
* 1/2 um into the CKLB driver, C2 and the WEN gate
XMN1 C1 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP1 C1 CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* Invert C1 onto C2
* 1/2 um into the CKL driver
XMN2 C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP2 C2 C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* Drive the latch clocks
* 2/4 um for a 0.2 ns edge into 24 latches and 150 um of wire
XMN3 CKLB C1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP3 CKLB C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN4 CKL C2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP4 CKL C2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* Gate WE with the low phase
* 1 um NAND2 stack
XMN5 WN WE WNM VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN6 WNM C1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP5 WN WE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP6 WN C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* 0.84/1.68 um into the 3 um EN inverter of the write port
XMN7 WEN WN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP7 WEN WN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94

* Invert the read enables onto the clamps
* 0.84/1.68 um into 8 clamp gates and the line
XMN8 ENBA REA VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP8 ENBA REA VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMN9 ENBB REB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP9 ENBB REB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
.ends tl_ctrl
