comparator thresholds with the ladder, for the stage model
.include @HEADER@
.include @NETLIST@

* supply and references through their lines
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 0.5
vrefp_source vrefp_in 0 {vrefp}
rrefp vrefp_in vrefp 25
vrefn_source vrefn_in 0 {vrefn}
rrefn vrefn_in vrefn 25
xladder vrefp vrefn thhi thlo 0 VDD 0 VDD ladder

* staircases across the two thresholds, stepping while the comparators reset
vhi vd_hi 0 pwl(@HIGH@)
vlo vd_lo 0 pwl(@LOW@)
bhip hip_source 0 v = {vcm} + v(vd_hi)/2
rhip hip_source hip 50
bhin hin_source 0 v = {vcm} - v(vd_hi)/2
rhin hin_source hin 50
blop lop_source 0 v = {vcm} + v(vd_lo)/2
rlop lop_source lop 50
blon lon_source 0 v = {vcm} - v(vd_lo)/2
rlon lon_source lon 50

* clock, low while the stage samples and high from the latch edge to the period's end
vclock clk_source 0 pulse(0 {vdd} 45n 0.1n 0.1n 54.9n 100n)
rclock clk_source clk 100

* comparators as in the stage, each loaded by a logic gate on q, qb and dec
xhi vdd 0 hip hin thhi thlo clk qhi qhib dhi comparator
xlo vdd 0 lop lon thlo thhi clk qlo qlob dlo comparator
xlq1 lq qhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlq2 lq qhi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlqb1 lqb qhib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlqb2 lqb qhib 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xld1 ld dhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld2 ld dhi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmq1 mq qlo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmq2 mq qlo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmqb1 mqb qlob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmqb2 mqb qlob 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmd1 md dlo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd2 md dlo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ngspice's counts
.option acct

.control
save v(vd_hi) v(vd_lo) v(qhi) v(qlo) v(dhi) v(dlo)

* Steps of at most 2 ns between edges gave every decision of the 0.1 ns run at tt.
tran 0.1n @STOP@ 0 2n
linearize v(vd_hi) v(vd_lo) v(qhi) v(qlo) v(dhi) v(dlo)

* read each period's input at the latch edge and its decision 40 ns later, after the lead periods
let count = @COUNT@
let lead = @LEAD@
let step_hi = vector(count)
let step_lo = vector(count)
let decision_hi = vector(count)
let decision_lo = vector(count)
let decided = vector(count)
let period = 0
while period < count
  let at_latch = (period + lead) * 1000 + 440
  let at_read = (period + lead) * 1000 + 850
  let step_hi[period] = v(vd_hi)[at_latch]
  let step_lo[period] = v(vd_lo)[at_latch]
  let decision_hi[period] = v(qhi)[at_read]
  let decision_lo[period] = v(qlo)[at_read]
  let decided[period] = v(dhi)[at_read] * v(dlo)[at_read]
  let period = period + 1
end

set nobreak
set width=200
print step_hi decision_hi step_lo decision_lo decided > threshold_samples.txt
rusage all
.endc
.end
