stage residue at a list of levels, for the stage model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/switches.spice
.include @ROOT@/cells/mdac.spice
.include @ROOT@/benches/environment.spice

* device under test
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac

* one level a period from period 4 on, each stepping in the phi2 before it
vdiff vdiff 0 pwl(@LEVELS@)

* input through 50 ohm a side
binp vinp_source 0 v = {vcm} + v(vdiff)/2
rinp vinp_source vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff)/2
rinn vinn_source vinn 50

* sparse solver, transient only, with a 1e-12 C charge floor (see the residue bench) and ngspice's counts
* Without mismatch the stage's halves inject alike, so this floor moved the offset by 5 uV at most,
* and the settling tail, which the step limit keeps. Source stepping comes first, because gmin stepping
* fails with KLU and the runner rejects any failure.
.option klu chgtol=1e-12 gminsteps=0 acct

.control
save v(vdiff) v(voutp) v(voutn) v(d1) v(d0) v(xload.rop) v(xload.ron) v(vcm)

* move both references to vcm from this instant on, where the staircase ends in saturation levels
* The residue then asks for 2 vin whatever the decision, so an input within its rating drives the
* amplifier far into saturation, while the summing nodes stay within the range of the overload levels.
let saturation_from = @SATURATION@
if saturation_from > 0
  stop when time > $&saturation_from
end
tran 0.5n @STOP@ 0 @STEP@
if saturation_from > 0
  let vcm_level = @vcm_source[dc]
  alter @vrefp_source[dc] = $&vcm_level
  alter @vrefn_source[dc] = $&vcm_level
  delete all
  resume
end

* write the residue waveform for the settling fit
set wr_singlescale
wrdata residue_wave.txt v(voutp)-v(voutn)

set levels = @COUNT@
rusage all
.endc
.include @ROOT@/benches/sample_levels.control
.end
