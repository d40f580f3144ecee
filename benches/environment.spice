* Stage bench environment

* supply and references through their line impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vrefp_source vrefp_line 0 {vrefp}
rrefp vrefp_line vrefp 25
vrefn_source vrefn_line 0 {vrefn}
rrefn vrefn_line vrefn 25
vcm_source vcm_line 0 {vcm}
rcm vcm_line vcm 25

* phases, 0.1 ns edges through 100 ohm
* The DC values hold the amplification phase for .op and .ac, while .tran uses the pulses.
vphi1_source phi1_line 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 45.9n {1/fs})
rphi1 phi1_line phi1 100
vphi1e_source phi1e_line 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 44.9n {1/fs})
rphi1e phi1e_line phi1e 100
vphi2_source phi2_line 0 dc {vdd} pulse(0 {vdd} 50n 0.1n 0.1n 45.9n {1/fs})
rphi2 phi2_line phi2 100
vrst_source rst_line 0 dc {vdd} pwl(0 0 98n 0 98.1n {vdd})
rrst rst_line rst_n 100

* power-down held low, a bench raises it with alter
vpd_source pd_line 0 0
rpd pd_line pd 100

* next stage: samples as phi2 falls, top plates opened by phi2 itself and bottom plates 0.5 ns later
* Its comparators latch on the same edge, so the residue must still be valid after phi2 has fallen.
vload_p2 load_p2_line 0 dc {vdd} pulse(0 {vdd} 50n 0.1n 0.1n 46.4n {1/fs})
rload_p2 load_p2_line load_p2 100
vload_p2b load_p2b_line 0 dc 0 pulse({vdd} 0 50n 0.1n 0.1n 46.4n {1/fs})
rload_p2b load_p2b_line load_p2b 100
vload_p2e load_p2e_line 0 dc {vdd} pulse(0 {vdd} 50n 0.1n 0.1n 45.9n {1/fs})
rload_p2e load_p2e_line load_p2e 100
vload_p2eb load_p2eb_line 0 dc 0 pulse({vdd} 0 50n 0.1n 0.1n 45.9n {1/fs})
rload_p2eb load_p2eb_line load_p2eb 100
vload_clk load_clk_line 0 dc 0 pulse({vdd} 0 50n 0.1n 0.1n 45.9n {1/fs})
rload_clk load_clk_line load_clk 100
vload_p1 load_p1_line 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 45.9n {1/fs})
rload_p1 load_p1_line load_p1 100
vload_p1b load_p1b_line 0 dc {vdd} pulse({vdd} 0 0 0.1n 0.1n 45.9n {1/fs})
rload_p1b load_p1b_line load_p1b 100
xload VDD 0 voutp voutn vcm vrefp vrefn load_p2 load_p2b load_p2e load_p2eb load_clk load_p1 load_p1b nextstage

* next stage's sampling network, ten 7 x 7 um units a side
.subckt nextstage VDD VSS inp inn vcm vrefp vrefn p2 p2b p2e p2eb clk p1 p1b
xbottomp inp lbp p2 p2b VDD VSS tgate_lvt wn=6 wp=12
xbottomn inn lbn p2 p2b VDD VSS tgate_lvt wn=6 wp=12
xtopp ltp vcm p2e p2eb VDD VSS tgate_lvt wn=4 wp=8
xtopn ltn vcm p2e p2eb VDD VSS tgate_lvt wn=4 wp=8
xcp1 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp2 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp3 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp4 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp5 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp6 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp7 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp8 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp9 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp10 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn1 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn2 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn3 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn4 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn5 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn6 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn7 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn8 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn9 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn10 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xladder vrefp vrefn thhi thlo VSS VDD VSS VDD ladder
xcmphi VDD VSS inp inn thhi thlo clk qhi qhib dhi comparator
xcmplo VDD VSS inp inn thlo thhi clk qlo qlob dlo comparator
cw_lbp lbp VSS 15f
cw_lbn lbn VSS 15f

* charge readout in the next phi1, the measuring instrument for the held residue
* An ideal single-pole amplifier with a copy of the sampling capacitors turns the charge held on each top plate
* back into volts, so the figure is that of the charge and not of the plates' parasitics.
xreadbp lbp vcm p1 p1b VDD VSS tgate_lvt wn=6 wp=12
xreadbn lbn vcm p1 p1b VDD VSS tgate_lvt wn=6 wp=12
xreadtp ltp rgp p1 p1b VDD VSS tgate_lvt wn=4 wp=8
xreadtn ltn rgn p1 p1b VDD VSS tgate_lvt wn=4 wp=8
gamp_p 0 rop vcm rgp 10m
gamp_n 0 ron vcm rgn 10m
cout_p rop 0 1p
cout_n ron 0 1p
rout_p rop 0 1g
rout_n ron 0 1g
xresetp rgp rop p2 p2b VDD VSS tgate_lvt wn=4 wp=8
xresetn rgn ron p2 p2b VDD VSS tgate_lvt wn=4 wp=8
xfp1 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp2 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp3 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp4 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp5 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp6 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp7 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp8 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp9 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfp10 rgp rop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn1 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn2 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn3 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn4 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn5 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn6 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn7 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn8 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn9 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfn10 rgn ron sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends nextstage
