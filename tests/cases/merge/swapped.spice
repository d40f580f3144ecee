* pair, drain and source swapped on the second finger
.subckt pair d g s VSS
X0 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.5 ps=3.2 w=1 l=0.15
X1 s g d VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.4 as=0.2 ps=1.6 w=1 l=0.15
X2 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.01
+ as=0.13 ps=1.03 w=1 l=0.15
.ends pair
