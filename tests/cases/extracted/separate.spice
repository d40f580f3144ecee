* small, extracted with every device its own instance
.subckt small a b VDD VSS
X0 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=1
X3 a b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 b a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 a b VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58
+ ps=4.58 w=2 l=1
C0 a VSS 3.2f
.ends
