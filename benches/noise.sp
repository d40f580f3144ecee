MDAC input-referred noise estimate
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice
.include benches/held_amplifier.spice

* held sampling phase: supply, references and drives
vsample_supply sample_vdd_source 0 {vdd}
rsample_supply sample_vdd_source sample_vdd 0.5
vsample_vrefp sample_vrefp_line 0 {vrefp}
rsample_vrefp sample_vrefp_line sample_vrefp 25
vsample_vrefn sample_vrefn_line 0 {vrefn}
rsample_vrefn sample_vrefn_line sample_vrefn 25
vsample_vcm sample_vcm_line 0 {vcm}
rsample_vcm sample_vcm_line sample_vcm 25
vsample_vinp sample_vinp_line 0 dc {vcm} ac 1  $ input reference of .noise
rsample_vinp sample_vinp_line sample_vinp 50
vsample_vinn sample_vinn_line 0 {vcm}
rsample_vinn sample_vinn_line sample_vinn 50
vsample_high sample_high 0 {vdd}
vsample_low sample_low 0 0

* bias and core in phi1, copy of xbias and xcore
* The core is there for the summing nodes' real load: the input pair's gates and the off switches.
xsample_bias sample_vdd 0 sample_ib1 0 sample_vdd bias
xsample_core sample_vdd 0 sample_sp sample_sn sample_bsp sample_bfp sample_bsn sample_bfn sample_outp sample_outn
+ sample_outp sample_outn sample_vcm sample_ib1 sample_high sample_low sample_low sample_high sample_vbcm sample_vbcm 0 sample_vdd core

* switch network in phi1: input and summing-node switches on, the rest off
xsample_switches sample_vdd 0 sample_vinp sample_vinn sample_vrefp sample_vrefn sample_vcm sample_sp sample_sn
+ sample_bsp sample_bfp sample_bsn sample_bfn sample_outp sample_outn
+ sample_high sample_low sample_high sample_low sample_low sample_high sample_low sample_high sample_low sample_high
+ sample_low sample_high switches
cw_sample_vcm sample_vcm 0 30f  $ as cw_vcm

* operating-point tie of the sampling phase
* cmc sees only capacitors and gates in phi1 as well. A fixed value from the transient's end of
* phi1 is enough here: only the input pair's load on the summing nodes matters in this phase, and
* cmc hardly moves it.
vtran_sample_cmc tran_sample_cmc 0 {vdd - 0.6}
ltie_sample_cmc xsample_core.cmc tran_sample_cmc 1n

* sampled charge referred to the input
* The charge left on a summing node when its switch opens, divided by Cs + Cf, is the input error
* that the amplification phase reproduces. The difference of the two halves is the figure.
bsample_error sample_error 0 v = (1 + summing_parasitic / (sampling_cap + feedback_cap))
+ * (v(sample_sp) - v(sample_sn))
+ - (v(sample_bsp) + v(sample_bfp) - v(sample_bsn) - v(sample_bfn)) / 2

* voltage held across the next stage's sampling capacitors in the amplification phase
* The next stage keeps only what passes its switches onto its capacitors, so the amplifier's noise is
* read there. The figure includes the noise of the next stage's own switches.
bamp_held amp_held 0 v = v(xamp_load.lbp) - v(xamp_load.ltp) - v(xamp_load.lbn) + v(xamp_load.ltn)

.include benches/held_amplifier.control

.control
* read cmc 0.5 ns before the fourth phi1e falls
meas tran sample_cmc find v(xdut.xcore.cmc) at = 344.5n

* set and open the sampling phase's tie
alter vtran_sample_cmc dc = $&sample_cmc
alter ltie_sample_cmc = 1G
.endc
.include benches/noise_measure.control
.end
