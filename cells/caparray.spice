* Flip-around capacitor array
.subckt caparray sp sn bsp bfp bsn bfn VSS

* Cs+ units
xcsp1 sp bsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 11 x 11 um unit, six per capacitor from the Pelgrom sizing with the estimate's margin
xcsp2 sp bsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsp1
xcsp3 sp bsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsp1
xcsp4 sp bsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsp1
xcsp5 sp bsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsp1
xcsp6 sp bsp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsp1

* Cf+ units
xcfp1 sp bfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ Cf equal to Cs for a gain of two
xcfp2 sp bfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfp1
xcfp3 sp bfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfp1
xcfp4 sp bfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfp1
xcfp5 sp bfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfp1
xcfp6 sp bfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfp1

* Cs- units
xcsn1 sn bsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsp1
xcsn2 sn bsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsn1
xcsn3 sn bsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsn1
xcsn4 sn bsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsn1
xcsn5 sn bsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsn1
xcsn6 sn bsn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcsn1

* Cf- units
xcfn1 sn bfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfp1
xcfn2 sn bfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfn1
xcfn3 sn bfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfn1
xcfn4 sn bfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfn1
xcfn5 sn bfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfn1
xcfn6 sn bfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matched to xcfn1

* dummy ring
* Both plates are grounded, so the ring only keeps every active unit's surroundings alike.
xdummy1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 24 units around the 4 x 6 core
xdummy2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones
xdummy24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same unit as the active ones

.ends caparray
