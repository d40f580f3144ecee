Reference selects with a late comparator clock

* supply and references through their line impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vrefp_source vrefp_line 0 {vrefp}
rrefp vrefp_line vrefp 25
vrefn_source vrefn_line 0 {vrefn}
rrefn vrefn_line vrefn 25

* phases as in the stage bench, 0.1 ns edges through 100 ohm
* In the third period phi1e falls 1.5 ns after phi2 has risen. Only the logic's phi1e pin sees it
* here, so the comparators latch late, with their SR latches still holding the first level's D = -1,
* while no summing-node switch overlaps phi2.
vphi1_source phi1_line 0 pulse(0 {vdd} 0 0.1n 0.1n 45.9n {1/fs})
rphi1 phi1_line phi1 100
vphi1e_source phi1e_line 0 pwl(0 0 0.1n {vdd} 45n {vdd} 45.1n 0 100n 0 100.1n {vdd} 145n {vdd} 145.1n 0
+ 200n 0 200.1n {vdd} 251.5n {vdd} 251.6n 0 300n 0)
rphi1e phi1e_line phi1e 100
vphi2_source phi2_line 0 pulse(0 {vdd} 50n 0.1n 0.1n 45.9n {1/fs})
rphi2 phi2_line phi2 100
vrst_source rst_line 0 pwl(0 0 98n 0 98.1n {vdd})
rrst rst_line rst_n 100

* input at -0.6 V for the first decision, then +0.6 V for the late one, stepping in phi2
vdiff vdiff 0 pwl(0 -0.6 170n -0.6 171n 0.6 300n 0.6)
binp vinp_source 0 v = {vcm} + v(vdiff)/2
rinp vinp_source vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff)/2
rinn vinn_source vinn 50

* comparators, ladder, logic and clock drivers of the stage
.subckt select_path VDD VSS vinp vinn vrefp vrefn phi1 phi1e phi2 rst_n
xclk VDD VSS phi1 phi1e phi2 p1 p1b p1e p1eb p2 p2b VSS rst_n pdh pdhb clkbuf
xladder vrefp vrefn thhi thlo VSS VDD pdh pdhb ladder
xcmphi VDD VSS vinp vinn thhi thlo cclk qhi qhib dhi comparator
xcmplo VDD VSS vinp vinn thlo thhi cclk qlo qlob dlo comparator
xlogic VDD VSS qhi qhib qlo qlob dhi dlo p1e p2 rst_n cclk d1 d0 selp selpb selz selzb seln selnb pdh logic

* switch gates on the selects and the phases, as the clock drivers' comments give them
cselp selp VSS 100f
cselpb selpb VSS 100f
cselz selz VSS 100f
cselzb selzb VSS 100f
cseln seln VSS 100f
cselnb selnb VSS 100f
cp1 p1 VSS 70f
cp1b p1b VSS 200f
cp2 p2 VSS 90f
cp2b p2b VSS 300f
cd1 d1 VSS 10f
cd0 d0 VSS 10f
.ends select_path

xdut VDD 0 vinp vinn vrefp vrefn phi1 phi1e phi2 rst_n select_path

* ngspice's counts
.option acct

.control
save v(vdd_source) v(phi2) v(xdut.dhi) v(xdut.dlo) v(xdut.seln) v(xdut.xlogic.minusr) v(xdut.xlogic.decided)
* Steps of at most 50 ps read the decision and select edges within a picosecond of 10 ps steps,
* at a quarter of the timepoints.
tran 0.01n 300n 0 0.05n
set late_from = 249n
set late_to = 297n
rusage all
.endc
.include benches/late_decision_measure.control
.end
