* tl_wdrv write-data latch and driver
.subckt tl_wdrv D CKL CKLB WBL VDD VSS
* The latch opens only while CLK is low, so WBL holds from CLK rise to CLK fall, long
* after the write wordline has fallen.

* Sample D while CKL is high
* 0.84 um pMOS pair against 0.42 um nMOS pair, balanced
XMP1 PA D VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP2 X CKLB PA VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMN2 X CKL NA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN1 NA D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Invert X onto Y
* minimum
XMN3 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP3 Y X VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Hold X while CKLB is high
* minimum, it only holds X
XMP4 PB Y VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP5 X CKL PB VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN5 X CKLB NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN4 NB Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Drive WBL
* 2 um hvt up, since it feeds a 1 into S through the lvt pass, 1 um down
XMP6 WBL X VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN6 WBL X VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends tl_wdrv
