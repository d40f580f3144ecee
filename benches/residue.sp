MDAC residue over a 42-level staircase
.include benches/environment.spice
.include cells/core.spice
.include cells/switches.spice
.include cells/mdac.spice

* device under test
xdut VDD 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0 mdac

* input staircase, one level a period from the fourth on, stepping in the previous phi2
* Levels near +-Vref/4 follow full-scale ones, so a stale decision from the last cycle shows.
* The last four are an overload of +-1.2 V, each followed by the largest D = 0 residue of its sign.
* The overload levels lie outside the input range, so the residue and output common-mode figures
* leave them out, and the levels after them give the recovery figure.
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
+ 4070n 0.6    4071n 1.2
+ 4170n 1.2    4171n 0.245
+ 4270n 0.245  4271n -1.2
+ 4370n -1.2   4371n -0.245
+ 4550n -0.245)

* input through 50 ohm a side
binp vinp_source 0 v = {vcm} + v(vdiff)/2
rinp vinp_source vinp 50
binn vinn_source 0 v = {vcm} - v(vdiff)/2
rinn vinn_source vinn 50

* sparse solver, transient only, with a floor on the charge tolerance and ngspice's counts
* The step control holds each capacitor's charge to reltol times the larger of its charge and chgtol.
* A 3e-13 C floor stops the femtofarad nodes of the logic, the clock drivers and the comparators from
* setting the step at every edge, which cuts the timepoints about 2.5 times. The residue's
* capacitors hold about a picocoulomb, so their tolerance is unchanged. A 1e-12 C floor moved the
* output common mode at ff_cold by 1.2 mV, through the CMFB's 150 fF capacitors. The comparators'
* decisions within a few millivolts of a threshold are not resolved at this floor, which the
* redundancy absorbs.
* With KLU, gmin stepping fails at the operating point, so source stepping is tried first.
.option klu chgtol=3e-13 gminsteps=0 acct
.control
save v(vdiff) v(voutp) v(voutn) v(d1) v(d0) v(vdd_source) i(vsupply) v(vcm)
+ v(xload.rop) v(xload.ron)
tran 0.5n 4.55u 0 2n

* power over the 36 level periods
set power_from = 0.3u
set power_to = 3.9u

set levels = 42
rusage all
.endc
.include benches/power_measure.control
.include benches/sample_levels.control
.end
