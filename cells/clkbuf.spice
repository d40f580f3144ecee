* Phase drivers
.subckt clkbuf VDD VSS phi1 phi1e phi2 p1 p1b p1e p1eb p2 p2b pd rst_n pdh pdhb

* power-down held until phi2 rises
* pd sets the held level at once, and its release waits for the next rise of phi2, so the phases
* always resume with a whole phi2 and never with a rising p1e that races the logic's clear. A low
* rst_n releases it too, which gives the latch a defined state once a stage starts in reset. The
* NAND gates below hold every phase net low and every complement high, which opens every switch.
* A NOR in their place would hold the phases high and join the inputs to vcm.
xhold_phi2 VDD VSS phi2 phi2n inv_drive wn=0.5 wp=1  $ minimum, the only load that phi2 adds in power-down
xhold_p1 hold_m1 pdh VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ parallel pmos, twice the unit for the series pd device
xhold_p2 hold_m1 phi2n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ parallel to xhold_p1
xhold_p4 hold_m1 rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ parallel to xhold_p1
xhold_p3 pdhn pd hold_m1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ series pmos, twice the unit
xhold_n1 pdhn pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit, sets at once
xhold_n2 pdhn pdh hold_m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ series stack of three, three times the unit
xhold_n3 hold_m2 phi2n hold_m3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ series stack of three, three times the unit
xhold_n4 hold_m3 rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ series stack of three, three times the unit
xhold_out VDD VSS pdhn pdh inv_drive wn=1 wp=2  $ drives the bias, core and logic n gates, about 20 fF
xhold_outb VDD VSS pdh pdhb inv_drive wn=1 wp=2  $ drives the nand gates, ladder and p pull-ups, about 30 fF

* phi1 drives: input switches, OTA shorts, CMFB (about 70 fF true, 200 fF complement)
xa1 VDD VSS phi1 pdhb p1i1 nand_drive wn=2 wp=2  $ first stage, light load on the phi1 line
xa2 VDD VSS p1i1 p1i2 inv_drive wn=3 wp=6  $ taper of three
xa3 VDD VSS p1i2 p1b inv_drive wn=10 wp=20  $ drives the four bootstrapped input switches' clock inputs
xa4 VDD VSS phi1 pdhb p1t1 nand_drive wn=3 wp=3  $ first stage, light load on the phi1 line
xa5 VDD VSS p1t1 p1 inv_drive wn=5 wp=10  $ NMOS gates, a third of the complement's load

* phi1e drives: summing-node switches and the comparator clock gate
xb1 VDD VSS phi1e pdhb p1ei1 nand_drive wn=2 wp=2  $ first stage, light load on the phi1e line
xb2 VDD VSS p1ei1 p1ei2 inv_drive wn=2 wp=4  $ taper of two
xb3 VDD VSS p1ei2 p1eb inv_drive wn=4 wp=8  $ drives the two bootstrapped summing-node switches' clock inputs
xb4 VDD VSS phi1e pdhb p1et1 nand_drive wn=2 wp=2  $ first stage, light load on the phi1e line
xb5 VDD VSS p1et1 p1e inv_drive wn=3 wp=6  $ summing-node NMOS gates and the comparator clock gate

* phi2 drives: Cf output switches, CMFB, select gating (about 90 fF true, 300 fF complement)
xc1 VDD VSS phi2 pdhb p2i1 nand_drive wn=2 wp=2  $ first stage, light load on the phi2 line
xc2 VDD VSS p2i1 p2i2 inv_drive wn=3 wp=6  $ taper of three
xc3 VDD VSS p2i2 p2b inv_drive wn=12 wp=24  $ largest load, the Cf switches' PMOS gates
xc4 VDD VSS phi2 pdhb p2t1 nand_drive wn=3 wp=3  $ first stage, light load on the phi2 line
xc5 VDD VSS p2t1 p2 inv_drive wn=6 wp=12  $ Cf switches' NMOS gates, a third of the complement's load

* wire loads
cw_p1 p1 VSS 10f
cw_p1b p1b VSS 10f
cw_p1e p1e VSS 5f
cw_p1eb p1eb VSS 5f
cw_p2 p2 VSS 10f
cw_p2b p2b VSS 10f
cw_pdh pdh VSS 10f
cw_pdhb pdhb VSS 10f
.ends clkbuf

.subckt inv_drive VDD VSS in out wn=1 wp=2
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}  $ width from each stage
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}  $ twice the NMOS for equal edges
.ends inv_drive

* The phase input sits at the bottom of the stack, so its toggling in power-down charges nothing from VDD.
.subckt nand_drive VDD VSS in enable out wn=2 wp=2
xna out enable mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}  $ series pair, twice the inverter's NMOS
xnb mid in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}  $ series pair, twice the inverter's NMOS
xpa out enable VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}  $ parallel pmos, as the inverter's
xpb out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}  $ parallel pmos, as the inverter's
.ends nand_drive
