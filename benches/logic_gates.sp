logic truth table on transistors

.param state=4n
.param edge=0.1n

* supply
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 0.5

* inputs run as one sequence from a reset, in twelve segments of 32 states
* The five data inputs count through each segment, phi2 fastest. phi1e, rst_n and pd set the
* segment: reset with phi1e low, released, run set by phi1e rising, phi1e low, pd asserted, phi1e
* rising in power-down, pd released with phi1e high, phi1e low, run set by the next rise, reset
* asserted with phi1e high, pd asserted in reset, and phi1e falling in both. The register is thus
* cleared by pd and by rst_n without a clock edge, and pd holds it clear across one.
vphi2 phi2_src 0 pulse(0 {vdd} {state} {edge} {edge} {state-edge} {2*state})
vdhi dhi_src 0 pulse(0 {vdd} {2*state} {edge} {edge} {2*state-edge} {4*state})
vdlo dlo_src 0 pulse(0 {vdd} {4*state} {edge} {edge} {4*state-edge} {8*state})
vqhi qhi_src 0 pulse(0 {vdd} {8*state} {edge} {edge} {8*state-edge} {16*state})
vqhib qhib_src 0 pulse({vdd} 0 {8*state} {edge} {edge} {8*state-edge} {16*state})
vqlo qlo_src 0 pulse(0 {vdd} {16*state} {edge} {edge} {16*state-edge} {32*state})
vqlob qlob_src 0 pulse({vdd} 0 {16*state} {edge} {edge} {16*state-edge} {32*state})
vphi1e phi1e_src 0 pwl(0 0 {64*state} 0 {64*state+edge} {vdd} {96*state} {vdd} {96*state+edge} 0
+ {160*state} 0 {160*state+edge} {vdd} {224*state} {vdd} {224*state+edge} 0
+ {256*state} 0 {256*state+edge} {vdd} {352*state} {vdd} {352*state+edge} 0)
vrst rst_src 0 pwl(0 0 {32*state} 0 {32*state+edge} {vdd} {288*state} {vdd} {288*state+edge} 0)
vpd pd_src 0 pwl(0 0 {128*state} 0 {128*state+edge} {vdd} {192*state} {vdd} {192*state+edge} 0
+ {320*state} 0 {320*state+edge} {vdd})
rphi2 phi2_src phi2 100
rdhi dhi_src dhi 100
rdlo dlo_src dlo 100
rqhi qhi_src qhi 100
rqhib qhib_src qhib 100
rqlo qlo_src qlo 100
rqlob qlob_src qlob 100
rphi1e phi1e_src phi1e 100
rrst rst_src rst_n 100
rpd pd_src pd 100

* logic under test
xlogic vdd 0 qhi qhib qlo qlob dhi dlo phi1e phi2 rst_n cclk d1 d0 selp selpb selz selzb seln selnb pd logic

* loads: two comparator clocks, the reference switch gates and the code outputs
vcm_load cm_load 0 {vcm}
xload_hi vdd 0 cm_load cm_load cm_load cm_load cclk hi_q hi_qb hi_dec comparator
xload_lo vdd 0 cm_load cm_load cm_load cm_load cclk lo_q lo_qb lo_dec comparator
cselp selp 0 100f
cselpb selpb 0 100f
cselz selz 0 100f
cselzb selzb 0 100f
cseln seln 0 100f
cselnb selnb 0 100f
cd1 d1 0 10f
cd0 d0 0 10f

.save v(phi2) v(dhi) v(dlo) v(qhi) v(qlo) v(phi1e) v(rst_n) v(pd) v(cclk) v(d1) v(d0)
+ v(selp) v(selpb) v(selz) v(selzb) v(seln) v(selnb) v(vdd_in)
* Allow 1 ns steps between edges, which makes the run three times faster. The levels are read
* 3.5 ns after each edge and listed the same failures as with 0.05 ns steps.
.tran 0.05n 1536n 0 1n

* a 1e-12 C charge floor (see the residue bench) and ngspice's counts
.option chgtol=1e-12 acct

.control
run
rusage all
linearize
let high = 0.8 * v(vdd_in)[0]
let low = 0.2 * v(vdd_in)[0]
let failures = 0

* compare every output with its expected level near the end of each state
* The expected register follows the inputs: cleared while rst_n is low or pd high, set when phi1e
* rises with rst_n high and pd low. Each state also marks its input and register code, so that a
* sequence that misses a reachable state fails.
let seen = vector(512) * 0
let run = 0
let p1e_before = 1
let k = 0
while k < 384
  let i = (k * 4 + 3.5) / 0.05
  let p2 = v(phi2)[i] gt 0.5 * v(vdd_in)[0]
  let dh = v(dhi)[i] gt 0.5 * v(vdd_in)[0]
  let dl = v(dlo)[i] gt 0.5 * v(vdd_in)[0]
  let qh = v(qhi)[i] gt 0.5 * v(vdd_in)[0]
  let ql = v(qlo)[i] gt 0.5 * v(vdd_in)[0]
  let p1e = v(phi1e)[i] gt 0.5 * v(vdd_in)[0]
  let rst = v(rst_n)[i] gt 0.5 * v(vdd_in)[0]
  let down = v(pd)[i] gt 0.5 * v(vdd_in)[0]
  let run = rst * (1 - down) * (run + (1 - run) * p1e * (1 - p1e_before))
  let p1e_before = p1e
  let code = p2 + 2 * dh + 4 * dl + 8 * qh + 16 * ql + 32 * p1e + 64 * rst + 128 * down + 256 * run
  let seen[code] = 1
  let plus = qh * ql
  let minus = (1 - qh) * (1 - ql)
  let zero = (1 - plus) * (1 - minus)
  let decided = dh * dl
  let e_cclk = run * (1 - p1e)
  let e_d1 = run * plus
  let e_d0 = 1 - run * (1 - zero)
  let e_selp = p2 * decided * run * plus
  let e_seln = p2 * decided * run * minus
  let e_selz = 1 - (1 - down) * (1 - p2 * (1 - run * (1 - decided * zero)))
  let o_cclk = v(cclk)[i]
  let o_d1 = v(d1)[i]
  let o_d0 = v(d0)[i]
  let o_selp = v(selp)[i]
  let o_selpb = v(selpb)[i]
  let o_selz = v(selz)[i]
  let o_selzb = v(selzb)[i]
  let o_seln = v(seln)[i]
  let o_selnb = v(selnb)[i]
  let wrong = 0
  let wrong = wrong + (e_cclk * (o_cclk lt high) + (1 - e_cclk) * (o_cclk gt low))
  let wrong = wrong + (e_d1 * (o_d1 lt high) + (1 - e_d1) * (o_d1 gt low))
  let wrong = wrong + (e_d0 * (o_d0 lt high) + (1 - e_d0) * (o_d0 gt low))
  let wrong = wrong + (e_selp * (o_selp lt high) + (1 - e_selp) * (o_selp gt low))
  let wrong = wrong + ((1 - e_selp) * (o_selpb lt high) + e_selp * (o_selpb gt low))
  let wrong = wrong + (e_selz * (o_selz lt high) + (1 - e_selz) * (o_selz gt low))
  let wrong = wrong + ((1 - e_selz) * (o_selzb lt high) + e_selz * (o_selzb gt low))
  let wrong = wrong + (e_seln * (o_seln lt high) + (1 - e_seln) * (o_seln gt low))
  let wrong = wrong + ((1 - e_seln) * (o_selnb lt high) + e_seln * (o_selnb gt low))
  if wrong gt 0
    echo "state $&k (register $&run): $&wrong wrong outputs"
  end
  let failures = failures + wrong
  let k = k + 1
end

* count the reachable states that the sequence missed, 256 with run low and 64 with run set
* The register can be set only with rst_n high and pd low, codes 320 to 383.
let reached = 0
let c = 0
while c < 256
  let reached = reached + seen[c]
  let c = c + 1
end
let c = 320
while c < 384
  let reached = reached + seen[c]
  let c = c + 1
end
let missed = 320 - reached
if missed gt 0
  echo "$&missed reachable states not visited"
end
let failures = failures + missed
echo "failures = $&failures"
.endc
.end
