* encoder, reference selects and comparator clock
.subckt logic VDD VSS qhi qhib qlo qlob dhi dlo phi1e phi2 rst_n cclk d1 d0 selp selpb selz selzb seln selnb pd

* register clear, high in reset or power-down
xpdbp pdb pd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xpdbn pdb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter
xclrp1 clear rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xclrp2 clear pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xclrn1 clear rst_n clr_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xclrn2 clr_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xclrbp clear_n clear VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xclrbn clear_n clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter

* register clock, one unit inverter on phi1e
xckip ckb phi1e VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter, the only register load on p1e
xckin ckb phi1e VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter, the only register load on p1e
xckp ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter, drives four gate pairs
xckn ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter, drives four gate pairs

* run register, set on a rising edge of phi1e and cleared while clear is high
* The master is open while phi1e is low and the slave while it is high, and each closes its loop
* through a gate that clear forces. One stage is enough. A release close to the edge can leave the
* slave metastable, but phi1e holds cclk low for the next 45 ns, and a release 1 fs from the
* boundary at ss_cold settled within 3.4 ns of the edge.
xmtgn m ckb VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit transmission gate, data tied high
xmtgp m ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit transmission gate, data tied high
xmnap1 mb m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, mb high while cleared
xmnap2 mb clear_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, mb high while cleared
xmnan1 mb m mna_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xmnan2 mna_m clear_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xmfp mf mb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter, master feedback
xmfn mf mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter, master feedback
xmfgn m ck mf VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit transmission gate, closes the master
xmfgp m ckb mf VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit transmission gate, closes the master
xstgn s ck mb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit transmission gate into the slave
xstgp s ckb mb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit transmission gate into the slave
xsnop1 snor_m clear VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xsnop2 run s snor_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xsnon1 run clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor, run low while cleared
xsnon2 run s VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor, run low while cleared
xsfp sf run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter, slave feedback
xsfn sf run VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter, slave feedback
xsfgn s ckb sf VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit transmission gate, closes the slave
xsfgp s ck sf VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit transmission gate, closes the slave
xrunbp runb run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xrunbn runb run VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter

* comparator clock, high while run is high and phi1e is low
xcknorp1 cknor_m phi1e VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xcknorp2 cclkn runb cknor_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xcknorn1 cclkn phi1e VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor
xcknorn2 cclkn runb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor
xckb1p cclkb cclkn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ taper toward the clock driver
xckb1n cclkb cclkn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ taper toward the clock driver
xckb2p cclk cclkb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ drives two comparator clocks, about 50 fF
xckb2n cclk cclkb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives two comparator clocks, about 50 fF

* decoded level
xplusp1 plusb qhi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, plusb low for D = +1
xplusp2 plusb qlo VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, plusb low for D = +1
xplusn1 plusb qhi plus_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xplusn2 plus_m qlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xminusp1 minusb qhib VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, minusb low for D = -1
xminusp2 minusb qlob VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, minusb low for D = -1
xminusn1 minusb qhib minus_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xminusn2 minus_m qlob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xzerop1 zerob plusb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, zerob low for D = 0
xzerop2 zerob minusb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, zerob low for D = 0
xzeron1 zerob plusb zero_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xzeron2 zero_m minusb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xzeroip zero zerob VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xzeroin zero zerob VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter
xplusrp1 plusr_m runb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xplusrp2 plusr plusb plusr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xplusrn1 plusr runb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor, D = +1 while running
xplusrn2 plusr plusb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor, D = +1 while running
xminusrp1 minusr_m runb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xminusrp2 minusr minusb minusr_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the unit
xminusrn1 minusr runb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor, D = -1 while running
xminusrn2 minusr minusb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit nor, D = -1 while running

* output code
xd1ap d1b plusr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xd1an d1b plusr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter
xd1op d1 d1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the code output
xd1on d1 d1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the code output
xd0np1 d0i run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, d0 high for D = 0 or out of run
xd0np2 d0i zerob VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, d0 high for D = 0 or out of run
xd0nn1 d0i run d0n_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xd0nn2 d0n_m zerob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xd0ap d0b d0i VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xd0an d0b d0i VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter
xd0op d0 d0b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the code output
xd0on d0 d0b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the code output

* both comparators decided
xdecp1 decb dhi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xdecp2 decb dlo VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xdecn1 decb dhi dec_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xdecn2 dec_m dlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xdecip decided decb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit inverter
xdecin decided decb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit inverter

* select enables, active low
xselpap1 selpa phi2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand3
xselpap2 selpa decided VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand3
xselpap3 selpa plusr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand3
xselpan1 selpa phi2 selpa_m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series stack of three, three times the unit
xselpan2 selpa_m1 decided selpa_m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series stack of three, three times the unit
xselpan3 selpa_m2 plusr VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series stack of three, three times the unit
xselnap1 selna phi2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand3
xselnap2 selna decided VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand3
xselnap3 selna minusr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand3
xselnan1 selna phi2 selna_m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series stack of three, three times the unit
xselnan2 selna_m1 decided selna_m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series stack of three, three times the unit
xselnan3 selna_m2 minusr VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series stack of three, three times the unit
xzdecp1 zdecb zero VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xzdecp2 zdecb decided VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xzdecn1 zdecb zero zdec_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xzdecn2 zdec_m decided VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xzrstp1 zsel zdecb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ wider than the unit, drives the widened selza pair on the decision path
xzrstp2 zsel run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand, D = 0 decided or out of run
xzrstn1 zsel zdecb zrst_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xzrstn2 zrst_m run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit nmos
xselzap1 selza phi2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xselzap2 selza zsel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit nand
xselzan1 selza phi2 selza_m VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series pair, three times the unit for the nand gate behind it
xselzan2 selza_m zsel VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series pair, three times the unit for the nand gate behind it

* selp drivers
xselpm1p selpt selpa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselpm1n selpt selpa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter of the driver
xselpm2p selpc selpt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselpm2n selpc selpt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter of the driver
xselpobp selpb selpt VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 100 fF in under 0.3 ns at ss_cold
xselpobn selpb selpt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 100 fF in under 0.3 ns at ss_cold
xselpop selp selpc VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 100 fF in under 0.3 ns at ss_cold
xselpon selp selpc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 100 fF in under 0.3 ns at ss_cold

* selz drivers, selz forced high in power-down
* pd enters at the first stage of the drivers rather than at the phi2 gate, so the paths from phi2
* and the decisions keep their gate count. The wider selza pair and zsel pull-up carry the extra
* load, and phi2 to selz and selzb stays within 10 ps of the cell without pd at ss_cold.
xselzm1p1 selzt selza VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselzm1p2 selzt pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselzm1n1 selzt selza selzm_m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, twice the quarter driver's nmos
xselzm1n2 selzm_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, twice the quarter driver's nmos
xselzm2p selzc selzt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselzm2n selzc selzt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter of the driver
xselzobp selzb selzt VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 100 fF in under 0.3 ns at ss_cold
xselzobn selzb selzt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 100 fF in under 0.3 ns at ss_cold
xselzop selz selzc VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 100 fF in under 0.3 ns at ss_cold
xselzon selz selzc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 100 fF in under 0.3 ns at ss_cold

* seln drivers
xselnm1p selnt selna VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselnm1n selnt selna VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter of the driver
xselnm2p selnc selnt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of the driver
xselnm2n selnc selnt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter of the driver
xselnobp selnb selnt VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 100 fF in under 0.3 ns at ss_cold
xselnobn selnb selnt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 100 fF in under 0.3 ns at ss_cold
xselnop seln selnc VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 100 fF in under 0.3 ns at ss_cold
xselnon seln selnc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 100 fF in under 0.3 ns at ss_cold

* wire loads
cw_cclk cclk VSS 10f
cw_d1 d1 VSS 10f
cw_d0 d0 VSS 10f
cw_selp selp VSS 10f
cw_selpb selpb VSS 10f
cw_selz selz VSS 10f
cw_selzb selzb VSS 10f
cw_seln seln VSS 10f
cw_selnb selnb VSS 10f
.ends
