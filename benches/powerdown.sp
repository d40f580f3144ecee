MDAC current in power-down with the clocks running and a full-scale input
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice

* supply, references and common mode through their lines
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vrefp_source vrefp_line 0 {vrefp}
rrefp vrefp_line vrefp 25
vrefn_source vrefn_line 0 {vrefn}
rrefn vrefn_line vrefn 25
vcm_source vcm_line 0 {vcm}
rcm vcm_line vcm 25

* phases as in the stage benches, rst_n released and pd high throughout
vphi1_source phi1_line 0 pulse(0 {vdd} 0 0.1n 0.1n 45.9n {1/fs})
rphi1 phi1_line phi1 100
vphi1e_source phi1e_line 0 pulse(0 {vdd} 0 0.1n 0.1n 44.9n {1/fs})
rphi1e phi1e_line phi1e 100
vphi2_source phi2_line 0 pulse(0 {vdd} 50n 0.1n 0.1n 45.9n {1/fs})
rphi2 phi2_line phi2 100
vrst_source rst_n 0 {vdd}
vpd_source pd_line 0 {vdd}
rpd pd_line pd 100

* input at +1 V full scale for the first half, -1 V for the second
vdiff vdiff 0 pwl(0 1 500n 1 501n -1)
binp vinp_source 0 v = {vcm} + v(vdiff) / 2
vinp_meter vinp_source vinp_feed 0
rinp vinp_feed vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff) / 2
vinn_meter vinn_source vinn_feed 0
rinn vinn_feed vinn 50

* device under test, outputs on 0.5 pF with no next stage
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.option klu
.control
save i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source) i(vinp_meter) i(vinn_meter) v(voutp) v(voutn) v(d1) v(d0)
tran 0.5n 1u 0 2n

* average each pin's current over three whole periods late in each half
meas tran plus_vdd avg i(vsupply) from=200n to=500n
meas tran plus_vrefp avg i(vrefp_source) from=200n to=500n
meas tran plus_vrefn avg i(vrefn_source) from=200n to=500n
meas tran plus_vcm avg i(vcm_source) from=200n to=500n
meas tran plus_vinp avg i(vinp_meter) from=200n to=500n
meas tran plus_vinn avg i(vinn_meter) from=200n to=500n
meas tran minus_vdd avg i(vsupply) from=700n to=1000n
meas tran minus_vrefp avg i(vrefp_source) from=700n to=1000n
meas tran minus_vrefn avg i(vrefn_source) from=700n to=1000n
meas tran minus_vcm avg i(vcm_source) from=700n to=1000n
meas tran minus_vinp avg i(vinp_meter) from=700n to=1000n
meas tran minus_vinn avg i(vinn_meter) from=700n to=1000n

* sum the magnitudes, so that a current from an input into vcm counts twice rather than cancelling
let plus_total = abs(plus_vdd) + abs(plus_vrefp) + abs(plus_vrefn) + abs(plus_vcm) + abs(plus_vinp) + abs(plus_vinn)
let minus_total = abs(minus_vdd) + abs(minus_vrefp) + abs(minus_vrefn) + abs(minus_vcm) + abs(minus_vinp) + abs(minus_vinn)
echo "at +1 V (A): vdd $&plus_vdd vrefp $&plus_vrefp vrefn $&plus_vrefn vcm $&plus_vcm vinp $&plus_vinp vinn $&plus_vinn"
echo "at -1 V (A): vdd $&minus_vdd vrefp $&minus_vrefp vrefn $&minus_vrefn vcm $&minus_vcm vinp $&minus_vinp vinn $&minus_vinn"
let worst = plus_total
if minus_total > plus_total
  let worst = minus_total
end

* outputs and code in power-down
meas tran pd_outp find v(voutp) at=950n
meas tran pd_outn find v(voutn) at=950n
meas tran pd_d1 find v(d1) at=950n
meas tran pd_d0 find v(d0) at=950n
let current_ua = worst * 1e6
echo "current_ua = $&current_ua"
echo "output_p_v = $&pd_outp"
echo "output_n_v = $&pd_outn"
echo "code_d1_v = $&pd_d1"
echo "code_d0_v = $&pd_d0"
.endc
.end
