* tl_bit: the latch bit cell of tonlatch, one write port, two read ports (12 devices).
* Published cell ("4-Bit SRAM Memory Cell"): I1 (S to SB) and I2 (SB to F) hold the bit,
* a pMOS pass (F to S, gate WWL) closes the loop, an nMOS pass (WBL to S, gate WWL)
* forces the data in, and an inverting read buffer I3 (SB to R, so R = S) drives two
* nMOS read passes. Changes for SKY130 (their failing cases are in the design notes,
* notes 4 and 5; the datasheet is not written yet):
* - both nMOS passes and I1's pull-down are nfet_01v8_lvt, for the threshold drop at
*   1.5 V, slow, cold: the write pass lifts S only to about 0.75 V there;
* - the feedback pass is a transmission gate (pMOS gated by WWL beside an nMOS gated by
*   WWLB), with WWLB made in the cell by a minimum inverter from WWL, so the ports are
*   the published cell's. A pMOS alone passes a stored 0 only down to its threshold:
*   in the first cut S settled at 0.28 V at ss, -20 C, and the hold margin was
*   312 mV mean, 26.5 mV sigma over 200 samples (mean - 5 sigma = 180 mV < 250 mV; a
*   4x wider pMOS gave 249 mV over 40), design review R5;
* - every pull-up is pfet_01v8_hvt for standby leakage.
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um (one contacted end).
.subckt tl_bit WWL WBL RWLA RWLB RBLA RBLB VDD VSS
* Write times below: WWL's rise (50 %) to F at the written value, ss, 1.5 V, -20 C,
* nominal, in the write bench.
* I1, S to SB, skewed low so that S at the write pass's 0.7 to 0.75 V (ss, -20 C) pulls
* SB down fast: lvt pull-down at four times minimum width (write of 1: 1.26 um 1.04 ns,
* 1.68 um 0.97 ns, 2.1 um 0.94 ns; a standard-Vt 1.68 um 1.66 ns). The lobe storing 0
* still keeps 526 mV of hold margin at ss, -20 C. Cost: under a stored 0 it leaks
* 3.1 nA at ff, 1.95 V, 85 C (the whole cell 3.6 nA, against 23 nA budgeted).
XMN1 SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* hvt pull-up at minimum: with S at the write pass's high it is all but off (hvt's
* threshold is high when cold), so it hardly fights the write of a 1, and at L = 0.15 it
* lifts SB for a write of 0 in 0.46 ns (L = 0.35 um: 0.64 ns). Off current 23 pA at ff,
* 85 C. (L = 0.5 um, bin 45 of the hvt model, fails BSIM4's parameter check at ss.)
XMP1 SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* I2, SB to F: minimum; it only charges F and the transmission gate's junctions. A
* standard-Vt pull-up gained 90 ps on a write of 1 but leaks 3.6 nA a cell at ff, 85 C.
XMN2 F SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP2 F SB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Feedback transmission gate F to S, off while WWL is high (the write is ratioless).
* The pMOS passes the 1 and the nMOS the 0, so neither needs a low threshold: both at
* minimum, hvt pMOS (F = S in hold, so it carries no current; its gate is WWL load).
XMPF S WWL F VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMNF S WWLB F VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* WWLB = !WWL for the transmission gate's nMOS: minimum, it drives one 0.42 um gate.
* Its delay (0.1 to 0.2 ns at ss, -20 C) only delays the nMOS's closing after a write,
* when the pMOS has already closed the loop, and briefly overlaps the pass at a write's
* start.
XMNI WWLB WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMPI WWLB WWL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Write pass WBL to S: lvt for the higher S when writing a 1, at twice minimum width: S
* rises faster and a little higher (write of 1: 0.42 um 1.34 ns, 0.63 um 1.08 ns,
* 0.84 um 0.97 ns). Its leakage from a WBL opposite to S is sunk by the feedback gate.
XMNW S WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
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
