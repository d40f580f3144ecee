* Held amplification phase beside the whole stage
* The whole stage runs a transient to the end of its fourth phi2. A copy of the amplification phase,
* built from the same cells with its switches held, then takes that operating point for .op, .ac
* and .noise. benches/held_amplifier.control runs the transient and sets the copy.

* capacitances of the operating-point ties
* Parameters stand bare in the expressions: a braced sum of them gave its last term alone here.
.param sampling_cap = 1.49p
.param feedback_cap = 1.49p
.param summing_parasitic = 0.3p  $ input pair and wiring, from the feedback factor of 0.436 at 1 MHz

* whole stage at vin = 0
* Its transient to the end of the fourth phi2 gives the operating point of the held circuit below.
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac
vinp_source vinp_line 0 {vcm}
rinp vinp_line vinp 50
vinn_source vinn_line 0 {vcm}
rinn vinn_line vinn 50

* held amplification phase: supply, references and drives
* The held circuit has sources of its own, so the two circuits share only ground. They stay at zero
* through the transient, which is then the whole stage's alone, and vamp_power switches them on
* for the analyses.
vamp_power amp_power 0 0
bamp_supply amp_vdd_source 0 v = {vdd} * v(amp_power)
ramp_supply amp_vdd_source amp_vdd 0.5
bamp_vrefp amp_vrefp_line 0 v = {vrefp} * v(amp_power)
ramp_vrefp amp_vrefp_line amp_vrefp 25
bamp_vrefn amp_vrefn_line 0 v = {vrefn} * v(amp_power)
ramp_vrefn amp_vrefn_line amp_vrefn 25
bamp_vcm amp_vcm_line 0 v = {vcm} * v(amp_power)
ramp_vcm amp_vcm_line amp_vcm 25
bamp_vinp amp_vinp_level 0 v = {vcm} * v(amp_power)
vamp_vinp amp_vinp_level amp_vinp_line dc 0 ac 0  $ input reference of .noise
ramp_vinp amp_vinp_line amp_vinp 50
bamp_vinn amp_vinn_line 0 v = {vcm} * v(amp_power)
ramp_vinn amp_vinn_line amp_vinn 50
bamp_high amp_high 0 v = {vdd} * v(amp_power)
vamp_low amp_low 0 0

* bias, copy of xbias
xamp_bias amp_vdd 0 amp_ib1 0 amp_vdd bias

* core, copy of xcore with p1 low and p2 high
* The sense inputs sit on the load side of the probes, so one probe a side breaks both loops.
xamp_core amp_vdd 0 amp_sp amp_sn amp_bsp amp_bfp amp_bsn amp_bfn amp_outp amp_outn amp_fp amp_fn
+ amp_vcm amp_ib1 amp_low amp_high amp_high amp_low amp_vbcm amp_vbfb 0 amp_vdd core

* switch network in phi2 with D = 0: feedback switches and Cs to vcm on, the rest off
xamp_switches amp_vdd 0 amp_vinp amp_vinn amp_vrefp amp_vrefn amp_vcm amp_sp amp_sn amp_bsp amp_bfp amp_bsn amp_bfn amp_fp amp_fn
+ amp_low amp_high amp_low amp_high amp_high amp_low amp_low amp_high amp_high amp_low amp_low amp_high switches
cw_amp_vcm amp_vcm 0 30f  $ as cw_vcm

* next stage held in its sampling phase, copy of xload
xamp_load amp_vdd 0 amp_fp amp_fn amp_vcm amp_vrefp amp_vrefn amp_high amp_low amp_high amp_low
+ amp_low amp_low amp_high nextstage

* loop probes, one a side between the core output and all it drives
* Middlebrook's double injection: voltage runs with the v sources, current runs with the i sources.
vprobe_p amp_fp amp_outp dc 0 ac 0
vprobe_n amp_fn amp_outn dc 0 ac 0
iprobe_p 0 amp_outp dc 0 ac 0
iprobe_n 0 amp_outn dc 0 ac 0

* vbcm follower probe
* Its input vbfb is a gate and draws no current, so the voltage injection alone gives the loop gain.
vprobe_vbcm amp_vbfb amp_vbcm dc 0 ac 0

* operating-point ties
* The summing nodes and cmc see only capacitors, gates and off switches in this phase. Each is
* tied through 1 GH (1 nH in the transient), open above a few hertz, to a source that keeps its
* charge as the whole stage's transient left it: a summing node moves with its plates by the
* capacitive divider, cmc follows the output common mode. The tran_ sources take the transient's
* values before the operating point.
vtran_sp tran_sp 0 {vcm}
vtran_sn tran_sn 0 {vcm}
vtran_bsp tran_bsp 0 {vcm}
vtran_bfp tran_bfp 0 {vcm}
vtran_bsn tran_bsn 0 {vcm}
vtran_bfn tran_bfn 0 {vcm}
vtran_cmc tran_cmc 0 {vdd - 0.6}
vtran_outcm tran_outcm 0 {vcm}
* Parameters stand bare in the expressions: a braced sum of them gave its last term alone here.
btie_sp tie_sp 0 v = v(tran_sp) + (sampling_cap * (v(amp_bsp) - v(tran_bsp))
+ + feedback_cap * (v(amp_bfp) - v(tran_bfp))) / (sampling_cap + feedback_cap + summing_parasitic)
btie_sn tie_sn 0 v = v(tran_sn) + (sampling_cap * (v(amp_bsn) - v(tran_bsn))
+ + feedback_cap * (v(amp_bfn) - v(tran_bfn))) / (sampling_cap + feedback_cap + summing_parasitic)
btie_cmc tie_cmc 0 v = v(tran_cmc) + (v(amp_outp) + v(amp_outn)) / 2 - v(tran_outcm)
ltie_sp amp_sp tie_sp 1n
ltie_sn amp_sn tie_sn 1n
ltie_cmc xamp_core.cmc tie_cmc 1n
