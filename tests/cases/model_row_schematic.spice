* tl_row word row, cut down for the model's tests
.subckt tl_row W0 W1 W2 W3 WBL0 WBL1 RBLA0 RBLB0 VDD VSS
Xxdw_mn1 xdw_n W0 xdw_x1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xxdw_mpd wwl xdw_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3.0 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
Xxdw_mnd wwl xdw_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
Xxda_mn1 xda_n A0 xda_x1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xxwb_mp wwlb wwl VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
Xxwb_mn wwlb wwl VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
Xxb0_mn1a xb0_sb xb0_s VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
Xxb0_mn1b xb0_sb xb0_s VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
Xxb0_mn2 xb0_f xb0_sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xxb0_mpf xb0_s wwl xb0_f VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xxb0_mnf xb0_s wwlb xb0_f VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xxb0_mnw xb0_s wwl WBL0 VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.18 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
Xxb1_mnw xb1_s wwl WBL1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.18 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1
Xxb1_mnf xb1_s wwlb xb1_f VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends tl_row

* tl_wdrv write-data driver, cut down
.subckt tl_wdrv D CKL CKLB WBL VDD VSS
XMP6 WBL X VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN6 WBL X VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends tl_wdrv
