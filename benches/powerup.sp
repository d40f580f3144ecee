MDAC power-up from a dead supply and wake-up from power-down, with the clocks running
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice

* device under test
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac

* input alternating between mid-scale and +0.6 V, stepping in the previous phi2
* Its common mode and swing follow the common-mode line, which ramps with the supply.
vdiff vdiff 0 pulse(0 0.6 71n 1n 1n 99n 200n)
binp vinp_source 0 v = v(vcm_line) * (1 + v(vdiff) / (2 * {vcm}))
rinp vinp_source vinp 50
binn vinn_source 0 v = v(vcm_line) * (1 - v(vdiff) / (2 * {vcm}))
rinn vinn_source vinn 50

* sparse solver, transient only, with the residue bench's charge floor and stepping, and ngspice's counts
.option klu chgtol=3e-13 gminsteps=0 acct
.control
save v(vdiff) v(voutp) v(voutn) v(d1) v(d0)

* ramp the supply, references and common mode from zero over 10 us
* The clocks and rst_n keep their full swing from the start, as an external clock source would.
let ramp_end = 10u
let vdd_level = @vsupply[dc]
let vrefp_level = @vrefp_source[dc]
let vrefn_level = @vrefn_source[dc]
let vcm_level = @vcm_source[dc]
alter @vsupply[pwl] = [ 0 0 10u $&vdd_level ]
alter @vrefp_source[pwl] = [ 0 0 10u $&vrefp_level ]
alter @vrefn_source[pwl] = [ 0 0 10u $&vrefn_level ]
alter @vcm_source[pwl] = [ 0 0 10u $&vcm_level ]

* power down for 0.45 us after 2.1 us of settled samples, rising in the middle of phi2 and falling
* in the middle of phi1, then 2.1 us of wake-up samples
let pd_rise = 12.173u
let pd_fall = 12.623u
alter @vpd_source[pwl] = [ 0 0 12.173u 0 12.1731u $&vdd_level 12.623u $&vdd_level 12.6231u 0 ]
* Steps of up to 5 ns between edges gave the 2 ns run's figures at tt with 13 % fewer timepoints
* (both with a 1e-12 C floor).
tran 0.5n 14.75u 0 5n

set periods = 147
rusage all
.endc
.include benches/powerup_samples.control
.end
