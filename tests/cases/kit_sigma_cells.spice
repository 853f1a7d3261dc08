* kit sigma reader cells
* The row as Magic extracts it, the leaf cells as drawn in schematics, and a cell outside the model.
.subckt tl_row WWL RWLA VDD VSS
X0 f sb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.2331 ps=1.68 w=0.42 l=0.15
X1 n WWL VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.147 pd=1.19 as=0.147 ps=1.19 w=0.84 l=0.15
X2 sb s VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.189 pd=1.56 as=0.2331 ps=1.68 w=1.26 l=0.15
X3 wwl n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.15
X4 sb s VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.189 pd=1.56 as=0.189 ps=1.56 w=1.26 l=0.15
C0 sb VSS 0.52f
C1 RWLA VSS 1.3f
.ends

.subckt tl_bit WWL S SB VDD VSS
XMN1 SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.52 L=0.15 AD=0.7308 AS=0.7308 PD=5.62 PS=5.62
XMP1 SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* feedback
XMN2 F SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends tl_bit

.subckt tl_dec A WL VDD VSS
XMN1 WL A VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMP1 WL A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_dec

.subckt tl_wwlb WWL WWLB VDD VSS
XMN WWLB WWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_wwlb

.subckt tl_wdrv D WBL VDD VSS
XMP WBL D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends tl_wdrv

.subckt tl_rx RBL OUT VDD VSS
XMP1 OUT RBL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.3 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends tl_rx

.subckt tl_adrv A AT VDD VSS
XMN AT A VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
.ends tl_adrv
