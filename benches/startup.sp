startup of the bias after a supply ramp

* supply ramp through the supply line
vramp vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 0.5

* bias under test
xbias vdd 0 ib1 bias

* load as in the stage: the OTA on ib1
* The OTA's inputs sit at half the ramping supply, cmc on its own replica level, shorts closed.
vsense ib1 ota_ib 0
xota vdd 0 mid mid outp outn vbcm vbcm ota_ib vdd 0 ota
bmid mid 0 v = v(vdd) / 2

.save i(vsense) v(vdd)
.tran 10n 20u

.control
run
.endc
.include benches/startup_measure.control
.end
