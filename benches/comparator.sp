comparator decision time and threshold error

.param period=100n
.param reset=45n
.param vth=0.25
.param sweep=20m

* references through their lines to the ladder taps
vrefp_source vrefp_in 0 {vrefp}
vrefn_source vrefn_in 0 {vrefn}
rrefp vrefp_in vrefp 25
rrefn vrefn_in vrefn 25
xladder vrefp vrefn thp thn 0 VDD 0 VDD ladder

* supply
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 0.5

* differential input, a slow ramp across the threshold of about 0.5 mV a period
vdiff vd 0 pwl(0 {vth-sweep} {period-2n} {vth-sweep} {80*period-2n} {vth+sweep}
+ {80*period+1n} {vth+sweep})
einp inp_src 0 vol='{vcm} + v(vd)/2'
einn inn_src 0 vol='{vcm} - v(vd)/2'
rinp inp_src inp 50
rinn inn_src inn 50

* clock, low while the stage samples and high from the latch edge to the period's end
vclock clk_src 0 pulse(0 {vdd} {reset} 0.1n 0.1n {period-reset-0.1n} {period})
rclock clk_src clk 100

* comparator under test and the logic gate loads on its outputs
xcomp vdd 0 inp inn thp thn clk q qb dec comparator
xlq1 lq q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlq2 lq q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlqb1 lqb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlqb2 lqb qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xld1 ld dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld2 ld dec 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.save v(clk) v(q) v(qb) v(dec) v(vd) v(vdd_in) i(vsupply)
.tran 0.1n 8.1u

* ngspice's counts
.option acct

.control
run
rusage all
.endc
.include benches/comparator_measure.control
.end
