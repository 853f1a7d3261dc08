* tl_rx: read-line receiver of one bit of one read port, OUT = !RBL = !S.
* The read line rises only to a threshold under VDD through the cell's nMOS read pass,
* so the receiver is an inverter skewed low (trip well below that high), with a pMOS
* keeper from OUT that restores a high line to VDD once the receiver has turned, and a
* standard-Vt nMOS clamp that holds the line low while the port is disabled (design
* review R3). KEEPB = 1 holds the keeper off (read-line bench); the macro ties it to VSS.
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_rx RBL KEEPB ENB OUT VDD VSS
* Receiver pull-down: lvt at twice minimum, strong against a weak long pull-up, so the
* trip sits near 0.5 V at 1.5 V, well under the read line's high.
XMN1 OUT RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* Receiver pull-up: minimum width, L = 0.3 um: weak (low trip), and it still lifts OUT
* (one latch input, about 3 fF) within 0.3 ns at ss.
XMP1 OUT RBL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Keeper: L = 1 um, weak enough that a cell reading 0 pulls the line under the trip
* against it at ff, hot; in series a minimum pMOS gated by KEEPB.
XMP2 K OUT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMP3 RBL KEEPB K VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* Clamp: minimum standard-Vt nMOS (15 pA off at ff, 85 C); it only holds a line at 0.
XMN2 RBL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends tl_rx
