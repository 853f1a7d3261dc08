* tl_wwlb row WWLB driver
.subckt tl_wwlb WWL WWLB VDD VSS

* Invert WWL onto WWLB
* 2x minimum, since the feedback nMOS holds S at its old 0 until WWLB falls
XMN WWLB WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* hvt for standby leakage, as wide as the nMOS
XMP WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_wwlb
