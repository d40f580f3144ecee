MDAC tracking a full-scale sine near half the sample rate
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice

* device under test
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac

* coherent sine, 15 periods over 32 samples after a lead-in of three clock periods
* The amplitude stays 20 mV inside the +-1 V range, so every sample has a residue within +-1 V.
.param cycles = 15
.param count = 32
.param lead = 3
.param amplitude = 0.98
.param phase = 0
.param fin = {fs * cycles / count}
.csparam cycles = {cycles}
.csparam count = {count}
.csparam lead = {lead}
.csparam amplitude = {amplitude}
.csparam phase = {phase}
.csparam fin = {fin}
.csparam period = {1 / fs}
vdiff vdiff 0 sin(0 {amplitude} {fin} 0 0 {phase})

* input through 50 ohm a side
binp vinp_source 0 v = {vcm} + v(vdiff)/2
rinp vinp_source vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff)/2
rinn vinn_source vinn 50

* sparse solver, transient only, with a lower charge floor than the residue bench's, and ngspice's counts
* The error rests on each sample's instant at a slope of up to 30 mV/ns. Floors of 3e-13 C and
* 1e-12 C moved the figure by 0.15 mV at tt and 0.24 mV at ss_hot, 1e-13 C by under 0.01 mV.
.option klu chgtol=1e-13 gminsteps=0 acct
.control
save v(vdiff) v(voutp) v(voutn) v(d1) v(d0) v(phi1e) v(phi2)
let stop = (lead + count) * period + 1e-9
tran 0.5n $&stop 0 2n
rusage all
.endc
.include benches/tracking_samples.control
.end
