* small, extracted and cut short with a garbled multiplier
.subckt small a b VDD VSS
X0 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=two
