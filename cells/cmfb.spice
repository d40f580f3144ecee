* Switched-capacitor common-mode feedback
.subckt cmfb VDD VSS outp outn cmc vcm vbcm phi1 phi1b phi2 phi2b

* sense capacitors
xcsp cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF, with the refresh cap 0.2 pF on each output
xcsn cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ matched to xcsp

* refresh capacitors
* Three times the sense capacitance, so each phi2 leaves a quarter of the stored level's error.
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ matched to xcrp

* second refresh pair, shared in phi1 while the outputs are shorted
* An overloaded phi2 saturates one output and drags the common mode down, and the first pair carries
* that sag into the sense capacitors. This pair takes most of it out again before the next phi2.
xcqp qtp qbp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF, as xcrp
xcqn qtn qbn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ matched to xcqp

* recharge to vcm and vbcm during phi1
xs1pn rtp phi1 vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, 0.1 pF settles in well under 1 ns
xs1pp rtp phi1b vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail
xs2pn rbp phi1 vbcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
xs2pp rbp phi1b vbcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail
xs1nn rtn phi1 vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
xs1np rtn phi1b vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail
xs2nn rbn phi1 vbcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
xs2np rbn phi1b vbcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail

* share with the sense capacitors during phi2
xs3pn rtp phi2 outp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, small charge injection into cmc
xs3pp rtp phi2b outp VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail
xs4pn rbp phi2 cmc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
xs4pp rbp phi2b cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail
xs3nn rtn phi2 outn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
xs3np rtn phi2b outn VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail
xs4nn rbn phi2 cmc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
xs4np rbn phi2b cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ low threshold conducts at mid-rail

* second pair to vcm and vbcm during phi2
xq1pn qtp phi2 vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs1pn
xq1pp qtp phi2b vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs1pp
xq2pn qbp phi2 vbcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs2pn
xq2pp qbp phi2b vbcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs2pp
xq1nn qtn phi2 vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs1nn
xq1np qtn phi2b vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs1np
xq2nn qbn phi2 vbcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs2nn
xq2np qbn phi2b vbcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs2np

* second pair shared with the sense capacitors during phi1
xq3pn qtp phi1 outp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs3pn
xq3pp qtp phi1b outp VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs3pp
xq4pn qbp phi1 cmc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs4pn
xq4pp qbp phi1b cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs4pp
xq3nn qtn phi1 outn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs3nn
xq3np qtn phi1b outn VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs3np
xq4nn qbn phi1 cmc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xs4nn
xq4np qbn phi1b cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as xs4np

* start-up clamps
* Two devices in series conduct only when both outputs sit far from cmc on the same side, which
* happens when the operating point leaves cmc at a leakage-defined level and the outputs near a
* rail. In normal operation the outputs stay within 0.55 V of vcm on opposite sides, so the
* clamps stay off.
xkh1 VDD outp kh VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak, only pulls cmc up from a low start
xkh2 kh outn cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ series device gated by the other output
xkl1 VSS outp kl VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak, only pulls cmc down from a high start
xkl2 kl outn cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ series device gated by the other output
.ends cmfb
