startup of the bias after a supply ramp

* supply ramp through the supply line
vramp vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 0.5

* bias under test
xbias vdd 0 ib1 0 vdd bias

* load as in the stage: the core on ib1, held in phi1
* The summing nodes, plates and vcm sit at half the ramping supply, the sense inputs on the outputs.
vsense ib1 core_ib 0
xcore vdd 0 mid mid mid mid mid mid outp outn outp outn mid core_ib vdd 0 0 vdd vbcm vbcm 0 vdd core
bmid mid 0 v = v(vdd) / 2

.save i(vsense) v(vdd)
.tran 10n 20u

.control
run
.endc
.include benches/startup_measure.control
.end
