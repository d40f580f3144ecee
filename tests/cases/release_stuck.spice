* behavioural logic and comparators, comparator clock stuck low

* logic whose comparator clock never rises
.subckt logic VDD VSS qhi qhib qlo qlob dhi dlo phi1e phi2 rst_n cclk d1 d0 selp selpb selz selzb seln selnb pd
bclk clk_level VSS v = 0
rclk clk_level cclk 1k
cclk cclk VSS 0.1p
rd1 d1 VSS 1meg
rd0 d0 VSS 1meg
rselp selp VSS 1meg
rselpb selpb VSS 1meg
rselz selz VSS 1meg
rselzb selzb VSS 1meg
rseln seln VSS 1meg
rselnb selnb VSS 1meg
.ends

* comparator whose decided flag follows its clock by about 0.3 ns
.subckt comparator VDD VSS inp inn thp thn clk q qb dec
bdec dec_level VSS v = v(clk)
rdec dec_level dec 1k
cdec dec VSS 0.3p
bq q VSS v = v(VDD) * (v(inp) - v(inn) > v(thp) - v(thn))
bqb qb VSS v = v(VDD) - v(q)
.ends
