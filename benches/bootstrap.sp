Bootstrapped switch terminal voltages

* supply and common mode through their line impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vcm_source vcm_line 0 {vcm}
rcm vcm_line vcm 25

* phases, 0.1 ns edges through 100 ohm, buffered as in the stage
vphi1_source phi1_line 0 pulse(0 {vdd} 0 0.1n 0.1n 45.9n {1/fs})
rphi1 phi1_line phi1 100
vphi1e_source phi1e_line 0 pulse(0 {vdd} 0 0.1n 0.1n 44.9n {1/fs})
rphi1e phi1e_line phi1e 100
vphi2_source phi2_line 0 pulse(0 {vdd} 50n 0.1n 0.1n 45.9n {1/fs})
rphi2 phi2_line phi2 100
xclk VDD 0 phi1 phi1e phi2 p1 p1b p1e p1eb p2 p2b 0 0 pdh pdhb clkbuf

* input side at the middle and at the overload ends, stepping while the switch is off
* A 1.2 V differential overload takes each input from 0.3 V to 1.5 V. The top sets the boosted gate's
* highest level, the bottom the largest gate drive.
vin_source in_line 0 pwl(0 0.9 270n 0.9 271n 1.5 570n 1.5 571n 0.3 870n 0.3 871n 1.5 1000n 1.5)
rin in_line in 50

* device under test into one sampling capacitor's worth of MIM
xswitch VDD 0 in out p1b bootstrap
xload out vcm sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.control
save v(VDD) v(in) v(out) v(p1b) v(xswitch.top) v(xswitch.bottom) v(xswitch.gate)
+ v(xswitch.control) v(xswitch.middle) v(xswitch.late) v(xswitch.held) v(xswitch.down)
tran 0.05n 1000n
.endc
.include benches/stress_table.control
.end
