* pair, with an element letter the merge does not know

.subckt pair d g s VSS
X0 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 d VSS 1.2f
M1 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends pair
