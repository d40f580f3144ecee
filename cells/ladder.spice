* threshold ladder
.subckt ladder vrefp vrefn thp thn VSS VDD pd pdb

* lower segment, three units
xr1 bottom n1 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ 80 kohm unit, string above 500 kohm at res low
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching
xr3 n2 thn VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching

* middle segment, two units
xr4 thn n4 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching
xr5 n4 thp VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching

* upper segment, three units
xr6 thp n6 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching
xr7 n6 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching
xr8 n7 top VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ same unit for ratio matching

* power-down switches at both ends
* Open both ends, so that neither reference feeds the string, and the taps hold their levels on their
* capacitors until leakage moves them.
* Each switch is under 1 kohm against the string's 640 kohm, which moves a threshold by about 1 mV.
xtop top pd vrefp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 0.6 kohm at 1.4 V and tt
xbottom bottom pdb vrefn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.4 kohm at 0.4 V and tt, near the PMOS so both taps move alike

* tap capacitors against kickback
xcp thp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 30 ns against the 150 kohm tap
xcn thn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 30 ns against the 150 kohm tap

* wire loads
cw_thp thp VSS 10f
cw_thn thn VSS 10f
.ends
