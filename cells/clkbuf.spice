* Phase drivers
.subckt clkbuf VDD VSS phi1 phi1e phi2 p1 p1b p1e p1eb p2 p2b

* phi1 drives: input switches, OTA shorts, CMFB (about 70 fF true, 200 fF complement)
xa1 VDD VSS phi1 p1i1 inv_drive wn=1 wp=2  $ first stage, light load on the phi1 line
xa2 VDD VSS p1i1 p1i2 inv_drive wn=3 wp=6  $ taper of three
xa3 VDD VSS p1i2 p1b inv_drive wn=10 wp=20  $ drives the four bootstrapped input switches' clock inputs
xa4 VDD VSS phi1 p1t1 inv_drive wn=1.5 wp=3  $ first stage, light load on the phi1 line
xa5 VDD VSS p1t1 p1 inv_drive wn=5 wp=10  $ NMOS gates, a third of the complement's load

* phi1e drives: summing-node switches and the comparator clock gate
xb1 VDD VSS phi1e p1ei1 inv_drive wn=1 wp=2  $ first stage, light load on the phi1e line
xb2 VDD VSS p1ei1 p1ei2 inv_drive wn=2 wp=4  $ taper of two
xb3 VDD VSS p1ei2 p1eb inv_drive wn=4 wp=8  $ drives the two bootstrapped summing-node switches' clock inputs
xb4 VDD VSS phi1e p1et1 inv_drive wn=1 wp=2  $ first stage, light load on the phi1e line
xb5 VDD VSS p1et1 p1e inv_drive wn=3 wp=6  $ summing-node NMOS gates and the comparator clock gate

* phi2 drives: Cf output switches, CMFB, select gating (about 90 fF true, 300 fF complement)
xc1 VDD VSS phi2 p2i1 inv_drive wn=1 wp=2  $ first stage, light load on the phi2 line
xc2 VDD VSS p2i1 p2i2 inv_drive wn=3 wp=6  $ taper of three
xc3 VDD VSS p2i2 p2b inv_drive wn=12 wp=24  $ largest load, the Cf switches' PMOS gates
xc4 VDD VSS phi2 p2t1 inv_drive wn=1.5 wp=3  $ first stage, light load on the phi2 line
xc5 VDD VSS p2t1 p2 inv_drive wn=6 wp=12  $ Cf switches' NMOS gates, a third of the complement's load

* wire loads
cw_p1 p1 VSS 10f
cw_p1b p1b VSS 10f
cw_p1e p1e VSS 5f
cw_p1eb p1eb VSS 5f
cw_p2 p2 VSS 10f
cw_p2b p2b VSS 10f
.ends clkbuf

.subckt inv_drive VDD VSS in out wn=1 wp=2
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}  $ width from each stage
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}  $ twice the NMOS for equal edges
.ends inv_drive
