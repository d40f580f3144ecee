* MDAC stage
.subckt mdac VDD VSS vinp vinn vrefp vrefn vcm phi1 phi1e phi2 rst_n pd voutp voutn d1 d0

* phase drivers
xclk VDD VSS phi1 phi1e phi2 p1 p1b p1e p1eb p2 p2b pd rst_n pdh pdhb clkbuf

* bias
xbias VDD VSS ib1 pdh pdhb bias

* amplifier, CMFB and capacitors
xcore VDD VSS sp sn bsp bfp bsn bfn voutp voutn voutp voutn vcm ib1 p1 p1b p2 p2b vbcm vbcm pdh pdhb core

* switches: input sampling, summing nodes, feedback and reference selection
xswitches VDD VSS vinp vinn vrefp vrefn vcm sp sn bsp bfp bsn bfn voutp voutn
+ p1 p1b p1e p1eb p2 p2b selp selpb selz selzb seln selnb switches

* sub-ADC
xladder vrefp vrefn thhi thlo VSS VDD pdh pdhb ladder
xcmphi VDD VSS vinp vinn thhi thlo cclk qhi qhib dhi comparator  $ vin > +Vref/4
xcmplo VDD VSS vinp vinn thlo thhi cclk qlo qlob dlo comparator  $ vin > -Vref/4
xlogic VDD VSS qhi qhib qlo qlob dhi dlo p1e p2 rst_n cclk d1 d0 selp selpb selz selzb seln selnb pdh logic

* wire loads
cw_vinp vinp VSS 30f  $ input routing to the switches and comparators
cw_vinn vinn VSS 30f
cw_vcm vcm VSS 30f
cw_vrefp vrefp VSS 30f
cw_vrefn vrefn VSS 30f
cw_pd pd VSS 10f  $ power-down input routing to the clock drivers
.ends mdac
