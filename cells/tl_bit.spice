* tl_bit latch bit cell
*
* The published cell ("4-Bit SRAM Memory Cell") with one nMOS added, 11 devices. I1
* (S to SB) and I2 (SB to F) hold the bit, a feedback gate (F to S) opens while WWL is
* high, an nMOS pass (WBL to S) forces the data in, and the read buffer I3 (SB to R, so
* R = S) drives two nMOS read passes. Changes for SKY130 (design notes 4, 5 and 11):
* - both nMOS passes and I1's pull-down are nfet_01v8_lvt, because the write pass lifts
*   S only to about 0.75 V at 1.5 V, ss, -20 C;
* - the feedback is a transmission gate, a pMOS gated by WWL beside an nMOS gated by
*   WWLB. A pMOS alone held a stored 0 at 0.28 V (ss, -20 C) and the hold margin at
*   mean - 5 sigma was 180 mV. WWLB comes once a row from tl_wwlb;
* - every pull-up is pfet_01v8_hvt for standby leakage.
* Sizes were chosen in the write bench at ss, 1.5 V, -20 C, nominal; a time given is
* WWL's rise (50 %) to F at the written value. Junction areas: AD = AS = W * 0.29 um,
* PD = PS = 2 * (W + 0.29) um.
.subckt tl_bit WWL WWLB WBL RWLA RWLB RBLA RBLB VDD VSS

* I1, S to SB
* Pull-down lvt at 4x minimum, so S at the write pass's 0.75 V pulls SB down (write of
* 1: 1.26 um 1.04 ns, 1.68 um 0.97 ns, standard-Vt 1.66 ns). It leaks 3.1 nA under a
* stored 0 at ff, 1.95 V, 85 C.
XMN1 SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* minimum hvt, all but off at S = 0.75 V cold; L = 0.35 slowed a write of 0 to 0.64 ns
XMP1 SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* I2, SB to F
* minimum, it drives only F and the feedback gate
XMN2 F SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* hvt; standard-Vt gained 90 ps but leaks 3.6 nA a cell at ff, 85 C
XMP2 F SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Feedback gate, F to S
* minimum; F = S in hold, so neither device carries current
XMPF S WWL F VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMNF S WWLB F VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Write pass, WBL to S
* lvt at 2x minimum for a higher, faster 1 (0.42 um 1.34 ns, 0.84 um 0.97 ns)
XMNW S WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* I3, read buffer SB to R
* 2x minimum, it sinks two read lines against their keepers
XMN3 R SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* matched to the pull-down
XMP3 R SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* Read passes, R to RBLA and RBLB
* lvt followers for a high read line; 2x minimum for speed and half the Vt mismatch
XMRA RBLA RWLA R VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMRB RBLB RWLB R VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_bit
