MDAC core loop stability in the amplification phase
.include benches/environment.spice
.include cells/switches.spice
.include cells/bootstrap.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/ladder.spice
.include cells/comparator.spice

* held phase drives, through the phase lines' impedance
* p1 low and p2 high hold the amplification phase, with D = 0 on the reference selects.
vhigh high_line 0 {vdd}
vlow low_line 0 0
rp1 low_line amp_p1 100
rp1b high_line amp_p1b 100
rp2 high_line amp_p2 100
rp2b low_line amp_p2b 100
rsel_on high_line amp_sel_on 100
rsel_onb low_line amp_sel_onb 100
rsel_off low_line amp_sel_off 100
rsel_offb high_line amp_sel_offb 100

* bias current, a 20 uA sink with the output resistance of a bias mirror
ibias amp_ib 0 20u
rbias amp_ib 0 10meg

* inputs at vcm through their line impedance
rinp vcm amp_vinp 50
rinn vcm amp_vinn 50

* core alone
* The sense inputs sit on the load side of the probes, so one probe a side breaks both loops.
xdut VDD 0 amp_sp amp_sn amp_bsp amp_bfp amp_bsn amp_bfn amp_outp amp_outn amp_fp amp_fn
+ vcm amp_ib amp_p1 amp_p1b amp_p2 amp_p2b amp_vbcm amp_vbcm 0 vdd core

* switch network in the amplification phase: feedback closed, Cs on vcm, the rest open
xswitches VDD 0 amp_vinp amp_vinn vrefp vrefn vcm amp_sp amp_sn amp_bsp amp_bfp amp_bsn amp_bfn amp_fp amp_fn
+ amp_p1 amp_p1b amp_p1 amp_p1b amp_p2 amp_p2b amp_sel_off amp_sel_offb amp_sel_on amp_sel_onb
+ amp_sel_off amp_sel_offb switches

* next stage of the environment on the probes' load side
* The environment's load hangs on voutp and voutn, so a zero-volt source joins each to its probe.
vjoin_p amp_fp voutp 0
vjoin_n amp_fn voutn 0

* loop probes, one a side between the core output and all it drives
vprobe_p amp_fp amp_outp dc 0 ac 0
vprobe_n amp_fn amp_outn dc 0 ac 0
iprobe_p 0 amp_outp dc 0 ac 0
iprobe_n 0 amp_outn dc 0 ac 0

* operating-point ties
* The summing nodes and cmc see only capacitors, gates and off switches in this phase. Each is
* tied through 1 GH, open above a few hertz, to the level that the switched circuit would leave:
* a summing node at vcm moved by its plates through the capacitive divider, and cmc wherever it
* puts the output common mode at vcm. The cmc tie has a gain of 100, so its start only sets
* the residual output common-mode error.
.param sampling_cap = 1.49p
.param feedback_cap = 1.49p
.param summing_parasitic = 0.3p
btie_sp tie_sp 0 v = v(vcm) + (sampling_cap * (v(amp_bsp) - v(vcm))
+ + feedback_cap * (v(amp_bfp) - v(vcm))) / (sampling_cap + feedback_cap + summing_parasitic)
btie_sn tie_sn 0 v = v(vcm) + (sampling_cap * (v(amp_bsn) - v(vcm))
+ + feedback_cap * (v(amp_bfn) - v(vcm))) / (sampling_cap + feedback_cap + summing_parasitic)
btie_cmc tie_cmc 0 v = 0.6 + 100 * ((v(amp_outp) + v(amp_outn)) / 2 - v(vcm))
ltie_sp amp_sp tie_sp 1G
ltie_sn amp_sn tie_sn 1G
ltie_cmc xdut.cmc tie_cmc 1G

* starting guess
* Without it the operating point fails at ss_cold: gmin and source stepping both stall with the
* summing nodes held only by their ties.
.nodeset v(amp_outp) = 0.9 v(amp_outn) = 0.9 v(amp_sp) = 0.9 v(amp_sn) = 0.9 v(xdut.cmc) = 0.6

.control
save v(amp_outp) v(amp_outn) v(amp_fp) v(amp_fn) v(amp_sp) v(amp_sn) v(xdut.cmc) i(vprobe_p) i(vprobe_n)

* operating point
op
let op_out_cm_v = (v(amp_outp) + v(amp_outn)) / 2
let op_out_diff_v = v(amp_outp) - v(amp_outn)
let op_sum_p_v = v(amp_sp)
let op_cmc_v = v(xdut.cmc)
echo "op_out_cm_v = $&op_out_cm_v"
echo "op_out_diff_v = $&op_out_diff_v"
echo "op_sum_p_v = $&op_sum_p_v"
echo "op_cmc_v = $&op_cmc_v"
.endc
.include benches/loop_measure.control
.end
