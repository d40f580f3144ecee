* Two-device cell for the stress check
.subckt pair VDD VSS a b g
xn a g b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ n device
xp a g b VDD sky130_fd_pr__pfet_01v8
+ w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw a VSS 5f
.ends pair

.subckt other VDD VSS a
xthick a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends other
