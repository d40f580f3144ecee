* pair, cut short by a garbled card
.subckt pair d g s VSS
X0 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd= as=0.29 ps=2.58 w=1 l=0.15
.ends pair
