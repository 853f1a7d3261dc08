* tl_olat output latch
.subckt tl_olat DIN CKL CKLB Q VDD VSS
* The latch inverts to undo the receiver's inversion (OUT = !S), so Q is the stored bit.

* Sample DIN while CKL is high
* 0.84 um pMOS pair, 0.42 um nMOS pair, into two minimum gates
XMP1 PA DIN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP2 X CKLB PA VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMN2 X CKL NA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN1 NA DIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Invert X onto Y
* 0.42/0.84 um into the feedback and the output stage
XMN3 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP3 Y X VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* Hold X while CKLB is high
* minimum, it only holds X
XMP4 PB Y VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP5 X CKL PB VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN5 X CKLB NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN4 NB Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Drive Q
* 0.84/1.68 um into the pin's wire and one inv_1, about 10 fF
XMN6 Q Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP6 Q Y VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
.ends tl_olat
