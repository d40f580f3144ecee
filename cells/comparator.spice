* strongarm comparator
.subckt comparator VDD VSS inp inn thp thn clk q qb dec

* tail
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ fast, strong enough for 2 ns at 1 mV

* signal and threshold pairs
xinp dn inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ lvt for headroom at 0.4 V, area for offset
xinn dp inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matched to xinp
xthp dp thp tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ equal to the signal pair, unity threshold gain
xthn dn thn tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matched to xthp

* cross-coupled latch
xln1 outn outp dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length for regeneration speed
xln2 outp outn dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xln1
xlp1 outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nmos for balanced regeneration
xlp2 outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xlp1

* precharge while clk is low
xrn outn clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ resets the output within 1 ns
xrp outp clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xrn
xrdn dn clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the memory of the last decision
xrdp dp clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xrdn

* output inverters
* Buffer both outputs with identical inverters, because a latch gate hung directly on
* outp or outn loads it by its held state and gives the comparator hysteresis.
xbp1 sp outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, same load on both outputs
xbp2 sp outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, same load on both outputs
xbn1 sn outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xbp1
xbn2 sn outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matched to xbp2

* sr latch, nor gates
xqa1 qa sp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the width
xqa2 q qb qa VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the width
xqa3 q sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, drives the logic input
xqa4 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum feedback device
xqb1 qba sn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of xqa1
xqb2 qb q qba VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of xqa2
xqb3 qb sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ mirror of xqa3
xqb4 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ mirror of xqa4

* decision flag, set only once the sr latch agrees with the buffered outputs
* An and-or-invert of (sp and qb) or (sn and q) keeps the flag low while the latch still holds the
* previous decision, so the selects never see a stale level when the comparator decides late.
xdp1 da sp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the width
xdp2 da qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ parallel to xdp1
xdp3 decb sn da VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pmos pair, twice the width
xdp4 decb q da VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ parallel to xdp3
xdn1 decb sp dna VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series nmos pair, twice the minimum
xdn2 dna qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series nmos pair, twice the minimum
xdn3 decb sn dnb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series nmos pair, twice the minimum
xdn4 dnb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series nmos pair, twice the minimum
xdo1 dec decb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the logic input
xdo2 dec decb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the logic input

* wire loads
cw_outp outp VSS 2f
cw_outn outn VSS 2f
cw_q q VSS 2f
cw_qb qb VSS 2f
cw_dec dec VSS 2f
.ends
