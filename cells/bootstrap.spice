* Bootstrapped sampling switch
.subckt bootstrap VDD VSS in out ckb

* main switch
* The gate rides on the input at about 0.9 VDD above it, so the on-resistance hardly follows the level.
* No two terminals of any device here are more than the 1.95 V rating of the 1.8 V devices apart for
* longer than an edge, at ff_cold and 1.89 V too, with the input overloaded to 0.3 V and 1.5 V: the
* bootstrap bench reads every pair of them. The least margin is across xshield at ss_cold and a 1.5 V
* input, 1.92 V, where the low supply and the cold threshold leave the middle node lowest. The main
* switch's gate stands up to 3.1 V above the substrate, but that falls across its inverted channel.
xmain in gate out VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ 57 ohm at ff_cold to 133 ohm at ss_hot, within 6 % over the input range

* local clock order
* late follows ckb by one gate and held by two. At turn-off the boost plate falls and the pass
* device opens before the gate is discharged, so the plate never falls far below VDD.
xlate_n late ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum, drives three small gates
xlate_p late ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=1.84 pd=1.84  $ twice the NMOS
xheld_n held late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ as xlate_n
xheld_p held late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=1.84 pd=1.84  $ as xlate_p

* boost capacitor, charged to VDD while the switch is off
* The PMOS wells sit on the boosted plate, which stays within 0.2 V below VDD at its lowest.
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.42 pF against about 45 fF on the gate node, a boost of 0.9 VDD
xcharge top gate VDD top sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ recharges the plate in a few ns of the 54 ns off time
xdischarge bottom ckb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ as xcharge

* bottom plate hold until the gate is up
* A floating bottom plate would follow the boosted plate down as it charges the gate, and forward-bias
* every junction on it. The middle node of the gate discharge rises only once the gate is near VDD.
xdown_n down middle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum
xdown_p down middle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ long and narrow, sees a high input a threshold below VDD
xhold bottom down VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ as xdischarge

* boosted plate onto the gate, bottom plate onto the input
xpass top control gate top sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ raises the gate in about 0.2 ns
xfollow in gate bottom VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ carries only the boost capacitor's charge

* pass device control
* xstart stops a threshold below VDD at a high input, which leaves xpass about 1.7 V at ff_cold.
xstart control late bottom VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ low threshold for the smallest gate-source voltage on xpass
xopen control late VDD top sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, lifts a gate node only
xrelease control gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, holds xpass off while the switch is off

* gate discharge
* xshield takes the boosted gate's excess, so that xoff sees at most VDD less a threshold.
* xoff lets go one gate after the pass device conducts, a short overlap that xcharge feeds from VDD.
xshield gate VDD middle VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ low threshold lifts the middle node, 1.92 V at most across it at ss_cold
xoff middle held VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ turns the main switch off in about 0.2 ns

* wire loads
cw_gate gate VSS 5f
cw_top top VSS 5f
.ends bootstrap
