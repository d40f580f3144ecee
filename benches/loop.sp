MDAC amplification-phase loop stability
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice
.include benches/held_amplifier.spice
.include benches/held_amplifier.control

* start the held copy's operating point near its levels
* Gmin stepping alone did not find it on the extracted core at ff_cold.
.nodeset v(amp_outp) = 0.9 v(amp_outn) = 0.9 v(amp_sp) = 0.9 v(amp_sn) = 0.9 v(xamp_core.cmc) = 0.6

.control
save v(amp_outp) v(amp_outn) v(amp_fp) v(amp_fn) v(amp_sp) v(amp_sn) v(xamp_core.cmc) i(vprobe_p) i(vprobe_n) v(amp_vbcm) v(amp_vbfb)

* operating point of the held circuit
op
let op_out_cm_v = (v(amp_outp) + v(amp_outn)) / 2
let op_sum_p_v = v(amp_sp)
let op_sum_n_v = v(amp_sn)
let op_out_diff_v = v(amp_outp) - v(amp_outn)
let op_cmc_v = v(xamp_core.cmc)
echo "op_out_cm_v = $&op_out_cm_v"
echo "op_sum_p_v = $&op_sum_p_v"
echo "op_sum_n_v = $&op_sum_n_v"
echo "op_out_diff_v = $&op_out_diff_v"
echo "op_cmc_v = $&op_cmc_v"
.endc
.include benches/loop_measure.control
.include benches/vbcm_loop_measure.control
.end
