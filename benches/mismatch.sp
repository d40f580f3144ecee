MDAC gain and offset at three levels, for mismatch samples
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice

* device under test
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac

* levels -0.15, 0 and +0.15 V in periods 4 to 6 after a 0.3 us lead-in, then the held read in the next phi1
vdiff vdiff 0 pwl(0 0 270n 0 271n -0.15 370n -0.15 371n 0 470n 0 471n 0.15 650n 0.15)

* input through 50 ohm a side
binp vinp_source 0 v = {vcm} + v(vdiff)/2
rinp vinp_source vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff)/2
rinn vinn_source vinn 50

* sparse solver, transient only, with a lower charge floor than the residue bench's, and ngspice's counts
* The offset is read here without a mid-scale level to remove it, and the summing-node switches'
* charge injection sets it. A 3e-13 C floor moved single samples' offsets by up to 0.1 mV, and a
* 1e-12 C floor by up to 1.2 mV.
.option klu chgtol=1e-13 gminsteps=0 acct
.control
save v(vdiff) v(voutp) v(voutn) v(d1) v(d0) v(xload.rop) v(xload.ron) v(vcm)
+ v(xdut.xcore.xota_o1p) v(xdut.xcore.xota_o1n)
tran 0.5n 0.65u 0 2n

* first-stage differential at the end of phi1 of the mid-scale period
* The core is simulated as its flat extracted netlist, where the OTA's o1p is the net xota_o1p.
meas tran first_stage_p find v(xdut.xcore.xota_o1p) at=445.5n
meas tran first_stage_n find v(xdut.xcore.xota_o1n) at=445.5n
let first_stage_mv = abs(first_stage_p - first_stage_n) * 1e3
echo "first_stage_mv = $&first_stage_mv"

set levels = 3
rusage all
.endc
.include benches/sample_levels.control
.end
