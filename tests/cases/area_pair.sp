* area_pair.sp  two-device netlist with known areas
.subckt pair a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145
+ pd=1.58 ps=1.58
.ends
.subckt two_pairs a y VDD VSS
X1 a m VDD VSS pair
X2 m y VDD VSS pair
.ends
