* MDAC switch network
.subckt switches VDD VSS vinp vinn vrefp vrefn vcm sp sn bsp bfp bsn bfn outp outn
+ p1 p1b p1e p1eb p2 p2b selp selpb selz selzb seln selnb

* input sampling on the bottom plates
* Bootstrapped switches hold their gate drive as the input moves, so the tracking delay does not
* change with the level and a fast input is sampled without distortion.
xsinsp VDD VSS vinp bsp p1b bootstrap
xsinfp VDD VSS vinp bfp p1b bootstrap
xsinsn VDD VSS vinn bsn p1b bootstrap
xsinfn VDD VSS vinn bfn p1b bootstrap

* summing nodes to vcm, opened first by p1e
* A CMOS gate at mid-rail is at its weakest, about 0.6 kohm at ss_cold, which with the 3 pF on each
* summing node would attenuate a 4.7 MHz input by 3 mV, so these switches are bootstrapped too.
xsump VDD VSS vcm sp p1eb bootstrap
xsumn VDD VSS vcm sn p1eb bootstrap

* feedback capacitors to the outputs
xfbp bfp outp p2 p2b VDD VSS tgate_lvt wn=20 wp=40  $ 0.4 kohm across the output swing, inside the loop
xfbn bfn outn p2 p2b VDD VSS tgate_lvt wn=20 wp=40  $ as xfbp

* reference selection, + half
xrefpp bsp vrefp selp selpb VDD VSS tgate wn=1 wp=20  $ PMOS-led at 1.4 V, 0.3 kohm at ss_cold
xrefzp bsp vcm selz selzb VDD VSS tgate_lvt wn=10 wp=20  $ mid-rail needs low threshold
xrefnp bsp vrefn seln selnb VDD VSS tgate wn=8 wp=1  $ NMOS-led at 0.4 V, 0.15 kohm at ss_cold

* reference selection, - half
xrefpn bsn vrefn selp selpb VDD VSS tgate wn=8 wp=1  $ as xrefnp
xrefzn bsn vcm selz selzb VDD VSS tgate_lvt wn=10 wp=20  $ as xrefzp
xrefnn bsn vrefp seln selnb VDD VSS tgate wn=1 wp=20  $ as xrefpp
.ends switches
