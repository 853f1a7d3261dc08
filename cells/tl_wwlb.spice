* tl_wwlb row WWLB driver
*
* WWLB = !WWL, once a row, for the nMOS half of the eight feedback gates. The load is
* eight 0.42 um nfet_01v8 gates and 11 fF of row wire (the drawn row, extracted). Until WWLB
* falls, the feedback nMOS holds S at the old 0 against the write of a 1.
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_wwlb WWL WWLB VDD VSS
* 2x minimum: WWLB falls 0.13 to 0.18 ns after WWL (write bench, ss_cold, 200 samples)
XMN WWLB WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* hvt for standby leakage, as wide as the nMOS
XMP WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_wwlb
