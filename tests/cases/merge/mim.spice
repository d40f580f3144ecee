* array, three MIM units on the same plates
.subckt array top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 top bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=1
.ends array
