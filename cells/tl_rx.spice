* tl_rx: read-line receiver of one bit of one read port, OUT = !RBL = !S.
* The read line rises only to a threshold under VDD through the cell's nMOS read pass
* (about 0.8 V at 1.5 V, slow, -20 C, where the output latch closes), so the receiver is
* an inverter skewed low: its trip (OUT = RBL) sits near the lvt nMOS threshold, 0.49 V
* at ss, -20 C and 0.54 V at fs, -20 C, where the fast pMOS raises it. A pMOS keeper
* from OUT restores a high line to VDD once the receiver has turned, and a standard-Vt
* nMOS clamp holds the line low while the port is disabled (design review R3).
* KEEPB = 1 holds the keeper off (read-line bench); the macro ties it to VSS.
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_rx RBL KEEPB ENB OUT VDD VSS
* Receiver pull-down: lvt for the lowest trip; W = 5.04 um (12 x minimum) because the
* trip's mismatch is this device's threshold (trip sigma 5.5 mV at ss, -20 C, over 200
* samples, against 11 mV at 0.84 um), and because it must pull OUT down while the line
* creeps only slowly past the trip (about 0.5 ns from the trip to OUT at ss, -20 C).
XMN1 OUT RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.04 L=0.15 AD=1.4616 AS=1.4616 PD=10.66 PS=10.66
* Receiver pull-up: hvt at 1/12 of the pull-down's W/L sets the trip low; L = 0.3 um
* lowers the trip at fs, -20 C (fast pMOS) by 70 mV against L = 0.15 um, and W = 0.84 um
* lifts OUT on a read of 0 in about 0.6 ns at ss, -20 C. Not W = 0.42 um: the kit's ss
* section makes a 0.42 um hvt pMOS of L = 0.4 to 0.5 um abnormally strong (with a
* 2.52 um lvt pull-down, trip 0.70 V at L = 0.4 um against 0.52 V at L = 0.3 um).
XMP1 OUT RBL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.3 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* Keeper: minimum hvt pair, the least load on OUT (0.06 um2 of gate); a cell reading 0
* still pulls the line to 82 mV against it at ff, 85 C and 41 mV at fs, -20 C, far under
* the trip. The pMOS gated by KEEPB sits on the line's side.
XMP2 K OUT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP3 RBL KEEPB K VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Clamp: minimum standard-Vt nMOS (15 pA off at ff, 85 C); it pulls a high line to
* 96 mV against the keeper at ff, 85 C, and then holds it at 0 with the keeper off.
XMN2 RBL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends tl_rx
