* bias
.subckt bias VDD VSS ib1 pd pdb

* beta multiplier core
xm1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ unit device, moderate inversion
xm2a pg ng rs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ K = 4 units, matched to xm1
xm2b pg ng rs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ K = 4 units, matched to xm1
xm2c pg ng rs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ K = 4 units, matched to xm1
xm2d pg ng rs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ K = 4 units, matched to xm1
xrs rs VSS VSS sky130_fd_pr__res_high_po w=2 l=18 $ sets 22 uA at tt, wide for matching
xm3 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ wide for headroom of xm2 at ss_cold
xm4 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ matched to xm3

* start-up
xsu pg sx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls pg low while the core is off
xsp sx ng su VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ long, so the leg draws nA once ng is up
xsn sx ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds sx low once ng is up

* hold-off while the core is off
* Hold ng low while sx is high, so the core has a real zero-current state that only xsu
* leaves. Leakage alone starts a bare beta multiplier after tens of microseconds at ss_hot.
xsh ng sx VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ weak, xsu overrides it with ease

* power-down
* Hold the core at its zero-current state and the start-up leg open. xsp alone would draw about
* 0.6 uA into sx from a low ng, and xsu would fight the pull-up on pg.
xpdsu su pd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ in series with xsp, far stronger than the long device
xpdpg pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, holds the mirror gates at VDD
xpdng ng pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, holds the n gates and the output sink off
xpdsx sx pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeps xsu off

* output sinks
xm5 ib1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 copy of xm1

* wire loads
cw_ng ng VSS 10f
cw_pg pg VSS 10f
.ends
