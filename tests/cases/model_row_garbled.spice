* tl_row, extracted, with a device line that lost its body net
.subckt tl_row W0 W1 W2 W3 WBL0 WBL1 RBLA0 RBLB0 VDD VSS
X0 xb1_f wwlb xb1_s VSS sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.2331 ps=1.68 w=0.42 l=0.15
X1 VDD xdw_n wwl VDD sky130_fd_pr__pfet_01v8_hvt ad=0.13125 pd=1.1 as=0.13125 ps=1.1 w=0.75 l=0.15
X2 VSS xb0_s xb0_sb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.24885 pd=1.68 as=0.189 ps=1.56 w=1.26 l=0.15
X3 WBL1 wwl xb1_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3591 pd=3.09 as=0.2331 ps=1.68 w=1.26 l=0.18
X4 xb0_s wwl WBL0 sky130_fd_pr__nfet_01v8_lvt ad=0.2331 w=1.26 l=0.18
X5 xb0_sb xb0_s VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.189 pd=1.56 as=0.2331 ps=1.68 w=1.26 l=0.15
X6 xda_x1 A0 xda_n VSS sky130_fd_pr__nfet_01v8 ad=0.175 pd=1.35 as=0.455 ps=2.91 w=1 l=0.15
X7 xb0_f wwlb xb0_s VSS sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.2331 ps=1.68 w=0.42 l=0.15
X8 xb0_f wwl xb0_s VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1827 pd=1.29 as=0.1197 ps=1.41 w=0.42 l=0.15
X9 VSS xb0_sb xb0_f VSS sky130_fd_pr__nfet_01v8 ad=0.2331 pd=1.68 as=0.063 ps=0.72 w=0.42 l=0.15
X10 wwlb wwl VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X11 xdw_x1 W0 xdw_n VSS sky130_fd_pr__nfet_01v8 ad=0.175 pd=1.35 as=0.455 ps=2.91 w=1 l=0.15
X12 wwlb wwl VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
Cw1 xb0_s VSS 1.0e-15
Cw2 WBL0 wwl 1.4e-16
.ends tl_row

* tl_wdrv write-data driver, cut down
.subckt tl_wdrv D CKL CKLB WBL VDD VSS
XMP6 WBL X VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN6 WBL X VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends tl_wdrv
