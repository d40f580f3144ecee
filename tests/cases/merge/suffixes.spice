* pair, values with Magic's scale suffixes
.subckt pair d g s VSS
X0 d g s VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=161.70399 ps=1.18422k w=5 l=1
X1 s g d VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5k pd=0.5meg as=1450m ps=10580m w=5000m l=1
.ends pair
