MDAC residue over a 38-level staircase
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice

* device under test
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n voutp voutn d1 d0 mdac

* input staircase, one level a period from the fourth on, stepping in the previous phi2
* Levels near +-Vref/4 follow full-scale ones, so a stale decision from the last cycle shows.
* The last level decides D = +1 after phi2 has risen, with the SR latches still holding D = -1.
vdiff vdiff 0 pwl(
+ 0 0
+ 270n 0       271n 0
+ 370n 0       371n 1.0
+ 470n 1.0     471n 0.2499
+ 570n 0.2499  571n -1.0
+ 670n -1.0    671n -0.2499
+ 770n -0.2499 771n 0.9
+ 870n 0.9     871n -0.2501
+ 970n -0.2501 971n 0.2501
+ 1070n 0.2501 1071n -0.9
+ 1170n -0.9   1171n 0.245
+ 1270n 0.245  1271n -0.245
+ 1370n -0.245 1371n 0.255
+ 1470n 0.255  1471n -0.255
+ 1570n -0.255 1571n 0.8
+ 1670n 0.8    1671n -0.8
+ 1770n -0.8   1771n 0.7
+ 1870n 0.7    1871n -0.7
+ 1970n -0.7   1971n 0.6
+ 2070n 0.6    2071n -0.6
+ 2170n -0.6   2171n 0.5
+ 2270n 0.5    2271n -0.5
+ 2370n -0.5   2371n 0.4
+ 2470n 0.4    2471n -0.4
+ 2570n -0.4   2571n 0.3
+ 2670n 0.3    2671n -0.3
+ 2770n -0.3   2771n 0.2
+ 2870n 0.2    2871n -0.2
+ 2970n -0.2   2971n 0.15
+ 3070n 0.15   3071n -0.15
+ 3170n -0.15  3171n 0.1
+ 3270n 0.1    3271n -0.1
+ 3370n -0.1   3371n 0.05
+ 3470n 0.05   3471n -0.05
+ 3570n -0.05  3571n 0.375
+ 3670n 0.375  3671n -0.375
+ 3770n -0.375 3771n 0
+ 3870n 0      3871n -0.6
+ 3970n -0.6   3971n 0.6
+ 4150n 0.6)

* input through 50 ohm a side
binp vinp_source 0 v = {vcm} + v(vdiff)/2
rinp vinp_source vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff)/2
rinn vinn_source vinn 50

* sparse solver, transient only
.option klu
.control
save v(vdiff) v(voutp) v(voutn) v(d1) v(d0) v(vdd_source) i(vsupply) v(vcm)
+ v(xload.rop) v(xload.ron) v(phi2) v(xdut.dhi) v(xdut.dlo) v(xdut.seln)
+ v(xdut.xlogic.minusr) v(xdut.xlogic.decided)

* hold rst_n low from the last level's phi1 to 1.5 ns after its phi2 rises, so the comparators latch late
let vdd_level = @vsupply[dc]
alter @vrst_source[pwl] = [ 0 0 98n 0 98.1n $&vdd_level 4.010u $&vdd_level 4.0101u 0 4.0515u 0 4.0516u $&vdd_level ]
tran 0.5n 4.15u 0 2n

* power over the 36 level periods
set power_from = 0.3u
set power_to = 3.9u

set late_from = 4.049u
set late_to = 4.097u
set levels = 38
.endc
.include benches/power_measure.control
.include benches/late_decision_measure.control
.include benches/sample_levels.control
.end
