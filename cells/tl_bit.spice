* tl_bit latch bit cell
.subckt tl_bit WWL WWLB WBL RWLA RWLB RBLA RBLB VDD VSS

* Invert S onto SB
* Two lvt fingers as drawn, so S at the write pass's 0.75 V pulls SB down with little Vt
* spread. At L 0.18 a finger leaks 0.13 nA/um off (ff, 85 C), where the kit's 1 to 3 um
* bins at L 0.15 leak 1 to 3.5 nA/um, and it drives more at 0.75 V.
* A finger as wide as the write pass, which sets the row's height anyway.
XMN1A SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.47 L=0.18 AD=0.4263 AS=0.4263 PD=3.52 PS=3.52
XMN1B SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.47 L=0.18 AD=0.4263 AS=0.4263 PD=3.52 PS=3.52
* minimum hvt, all but off at S = 0.75 V cold
XMP1 SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Invert SB onto F
* minimum, it drives only F and the feedback gate
XMN2 F SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* hvt; standard-Vt gained 90 ps but leaks 3.6 nA a cell at ff, 85 C
XMP2 F SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Feedback gate, F to S
* minimum; F = S in hold, so neither device carries current
XMPF S WWL F VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMNF S WWLB F VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* Write pass, WBL to S
* lvt 1.47 um: write of 1 at 7.3 sigma on the drawn row, ss_cold; L 0.18 for its leak
XMNW S WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt W=1.47 L=0.18 AD=0.4263 AS=0.4263 PD=3.52 PS=3.52

* Buffer SB onto R
* 2x minimum, it sinks two read lines against their keepers
XMN3 R SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* matched to the pull-down
XMP3 R SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* Pass R to both read lines
* lvt followers for a high read line, 2x minimum for speed and half the Vt mismatch
XMRA RBLA RWLA R VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMRB RBLB RWLB R VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_bit
