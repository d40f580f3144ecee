* small, extracted with one MIM unit lost
.subckt small a b VDD VSS
X0 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 a b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X4 b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X5 a b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends
