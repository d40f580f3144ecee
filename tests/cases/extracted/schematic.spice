* Small schematic for the instance check
.subckt small a b VDD VSS
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2 a b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xn1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1 a b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends small
