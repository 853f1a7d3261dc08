* tl_wwlb row WWLB driver
*
* WWLB = !WWL, once a row, for the nMOS half of the eight feedback gates. The load is
* eight 0.42 um nfet_01v8 gates and about 10 fF of row wire, about 18 fF. Until WWLB
* falls, the feedback nMOS holds S at the old 0 against the write of a 1.
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_wwlb WWL WWLB VDD VSS
* 2x minimum, WWLB falls 0.15 ns after WWL (ss, 1.5 V, -20 C); wider only loads WWL
XMN WWLB WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* hvt, matched; its 0.36 ns rise after a write follows the pMOS side closing
XMP WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_wwlb
