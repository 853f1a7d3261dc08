* tl_ctrl: clock and enable buffers of tonlatch.
*   CKLB = CLK and CKL = !CLK clock the write-data latches and the output latches (both
*   transparent while CLK is low); WEN = WE & !CLK enables the write port's address
*   lines (the write wordline is high only in the low phase); ENBA = !REA and
*   ENBB = !REB drive the read-line clamps of a disabled port (design review R3).
* Junction areas: AD = AS = W * 0.29 um, PD = PS = 2 * (W + 0.29) um.
.subckt tl_ctrl CLK WE REA REB WEN CKL CKLB ENBA ENBB VDD VSS
* C1 = !CLK: drives the CKLB driver (6 um of gate), C2 and the WEN gate; 1/2 um.
XMN1 C1 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP1 C1 CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* C2 = CLK: drives the CKL driver (6 um of gate); 1/2 um.
XMN2 C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP2 C2 C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* Latch clock drivers: 24 latches (16 output, 8 write-data), two gates each on each
* clock (about 40 fF) and about 150 um of wire (30 fF); 2/4 um for an edge near 0.2 ns.
XMN3 CKLB C1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP3 CKLB C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN4 CKL C2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMP4 CKL C2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4.0 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* WEN = WE & C1: NAND2 then inverter. WEN drives the EN inverter of the write port's
* tl_adrv (3 um of gate); 1 um stack, 0.84/1.68 um inverter.
XMN5 WN WE WNM VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMN6 WNM C1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP5 WN WE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP6 WN C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMN7 WEN WN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP7 WEN WN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* ENBA = !REA, ENBB = !REB: each drives 8 clamp gates (3.4 um) and the line; 0.84/1.68 um.
XMN8 ENBA REA VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP8 ENBA REA VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMN9 ENBB REB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMP9 ENBB REB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
.ends tl_ctrl
