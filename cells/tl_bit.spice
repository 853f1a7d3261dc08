* tl_bit: the ten-transistor latch bit cell of tonlatch, one write port, two read ports.
* Published cell ("4-Bit SRAM Memory Cell"): I1 (S to SB) and I2 (SB to F) hold the bit,
* a pMOS pass (F to S, gate WWL) closes the loop, an nMOS pass (WBL to S, gate WWL)
* forces the data in, and an inverting read buffer I3 (SB to R, so R = S) drives two
* nMOS read passes. Changes for SKY130 (datasheet, section "Changes from the published
* cell"): both nMOS passes are nfet_01v8_lvt for the threshold drop at 1.5 V, slow,
* cold; the feedback pass is pfet_01v8_lvt at L = 0.35 um; every pull-up is
* pfet_01v8_hvt for standby leakage.
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um (one contacted end).
.subckt tl_bit WWL WBL RWLA RWLB RBLA RBLB VDD VSS
* I1, S to SB: nMOS at twice the pMOS width puts the trip near 0.55 V at 1.5 V, so S
* driven only to VDD - Vt(lvt) by the write pass (about 0.85 V at ss, -20 C) flips it.
XMN1 SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* hvt pull-up at minimum width: weak on purpose (trip low) and 23 pA off at ff, 85 C.
XMP1 SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* I2, SB to F: minimum, it only charges F and the feedback pass.
XMN2 F SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP2 F SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Feedback pass F to S, off while WWL is high (the write is ratioless). lvt at
* L = 0.35 um (the kit's least for this device): it holds a stored 0 at S below the
* write pass's leakage from a high WBL (design review R5).
XMPF S WWL F VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Write pass WBL to S: lvt for the higher S when writing a 1; minimum width (the least
* the lvt model allows), as S only has to reach I1's trip.
XMNW S WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* I3, read buffer SB to R (R = S): its nMOS sinks two read lines against two keepers
* through the read passes, so twice minimum; pull-up matched for a symmetric edge.
XMN3 R SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP3 R SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* Read passes R to RBLA (RWLA) and R to RBLB (RWLB): lvt source followers for a high
* read line; twice minimum width to charge 16 cells of read line within the access
* budget and to halve the threshold's mismatch against a minimum device.
XMRA RBLA RWLA R VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMRB RBLB RWLB R VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_bit
