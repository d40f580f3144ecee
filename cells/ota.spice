* Fully differential two-stage OTA
.subckt ota VDD VSS inp inn outp outn cmc vbcm vbfb ib sh shb pd pdb

* bias input and mirrors
xmpi ib ib VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ low threshold keeps ib within 1.1 V of VDD at ss_cold
xmpn vbn ib VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 1:1 copy of xmpi, 20 uA
xmnb vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ NMOS unit, 20 uA, 2.5 uA/um
xmnp vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ one unit feeds the PMOS diode
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=6 as=8.7 ad=8.7 ps=31.74 pd=31.74  $ tenth of the top sources, same finger and length

* cascode gate voltages
xmpcn vcn ib VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 20 uA
xmncn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ narrow diode sits about 0.25 V above the cascode Vgs
xmpcp vcp ib VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18  $ 4 uA
xmncp vcp vcp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 as=23.2 ad=23.2 ps=84.64 pd=84.64  $ weak inversion puts vcp near 0.45 V

* input pair and tail
xmtail tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 as=23.2 ad=23.2 ps=85.8 pd=85.8  $ ten units, 200 uA
xmin_p foldn inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=10 as=14.5 ad=14.5 ps=52.9 pd=52.9  $ 50 um2 for 1.1 mV pair offset sigma
xmin_n foldp inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=10 as=14.5 ad=14.5 ps=52.9 pd=52.9  $ matched to xmin_p

* folded cascode
xmtop_p foldp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=2 nf=60 as=87 ad=87 ps=317.4 pd=317.4  $ 200 uA, large area because its offset reaches the input
xmtop_n foldn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=2 nf=60 as=87 ad=87 ps=317.4 pd=317.4  $ matched to xmtop_p
xmpc_p o1p vcp foldp VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 as=29 ad=29 ps=105.8 pd=105.8  $ low threshold lets vcp stay above VSS at ss_cold
xmpc_n o1n vcp foldn VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 as=29 ad=29 ps=105.8 pd=105.8  $ matched to xmpc_p
xmnc_p o1p vcn srcp VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ 5 uA/um, short for a high source-node pole
xmnc_n o1n vcn srcn VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ matched to xmnc_p

* bottom sinks
* Half of each sink is a fixed mirror, half is gated by both first-stage outputs.
* The gated halves carry the differential signal equally on both sides and set the first-stage common mode.
* A gm mismatch between the two sense devices on one sink is a random differential conductance at o1,
* larger than the cascode's own, so it sets the spread of the OTA gain and of the stage gain with it.
* Four times the area of 10/1 um halves that spread at the same current density.
xmfix_p srcp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ 2.5 units, 50 uA
xmfix_n srcn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ matched to xmfix_p
xmsen_pp srcp o1p VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ 25 uA, area against the random first-stage gain, 4 um fingers for a whole-finger replica
xmsen_pn srcp o1n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ matched common-mode sense device
xmsen_np srcn o1p VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ matched common-mode sense device
xmsen_nn srcn o1n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 as=5.8 ad=5.8 ps=25.74 pd=25.74  $ matched common-mode sense device

* second stage
* Each load is split: a long low-threshold quarter held by the replica level vbld, and a short part on cmc.
* The short part keeps the gate capacitance on cmc near that of the sense and refresh capacitors, which
* then pass about 40 % of an output common-mode step to cmc. One inversion keeps the cmc loop negative.
xmdrv_p outn o1p VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 as=46.4 ad=46.4 ps=169.3 pd=169.3  $ 0.5 mA and 7.4 mS at tt
xmdrv_n outp o1n VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 as=46.4 ad=46.4 ps=169.3 pd=169.3  $ matched to xmdrv_p
xmld_p outp vbld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 as=23.2 ad=23.2 ps=84.64 pd=84.64  $ a quarter of the current, 0.2 V saturation voltage at ss_cold
xmld_n outn vbld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 as=23.2 ad=23.2 ps=84.64 pd=84.64  $ matched to xmld_p
xmcm_p outp cmc VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 as=34.8 ad=34.8 ps=128.7 pd=128.7  $ three quarters, 0.3 pF of gate; short for gm, not shorter for the replica's drain error
xmcm_n outn cmc VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 as=34.8 ad=34.8 ps=128.7 pd=128.7  $ matched to xmcm_p

* Miller compensation with nulling resistors
xrz_p o1n zp VSS sky130_fd_pr__res_high_po w=1.41 l=4  $ 1.5 kohm, left-half-plane zero near the loop crossover
xrz_n o1p zn VSS sky130_fd_pr__res_high_po w=1.41 l=4  $ matched to xrz_p
xcc_p0 zp outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ two halves of 1.05 pF, 70 MHz loop crossover at ss_hot
xcc_p1 zp outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ second half of xcc_p0
xcc_n0 zn outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ matched to xcc_p0
xcc_n1 zn outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ matched to xcc_p1

* differential shorts during phi1
xmsh1n o1p sh o1n VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=6.58 pd=6.58  $ low threshold, 0.3 kohm at 0.8 V and ss_cold
xmsh1p o1p shb o1n VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ parallel path while o1 sits high
xmsh2n outp sh outn VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=4.64 ad=4.64 ps=17.16 pd=17.16  $ low threshold, 0.15 kohm at mid-rail and ss_cold
xmsh2p outp shb outn VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 as=6.96 ad=6.96 ps=25.74 pd=25.74  $ low threshold conducts at mid-rail

* load level replica
* A fifth of one folded-cascode half, in whole fingers of the OTA's own, sets xr to the first-stage
* common mode, and a 1/32 copy of the output driver turns that into vbld, the gate voltage of the
* fixed load part. Its error moves only the share of the load current that cmc must carry, not the
* output common mode.
xmrtop xr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=12 as=17.4 ad=17.4 ps=63.48 pd=63.48  $ fifth of xmtop_p, 40 uA
xmrtail xr vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ tenth of the tail, one input device's share
xmrcas xr vcn sr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ fifth of xmnc_p, one finger
xmrfix sr vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ fifth of xmfix_p, one finger
xmrsen sr xr VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ fifth of the sense pair on one sink, two fingers
xmrdrv vbld xr VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 1/32 of xmdrv_p
xmrld vbld vbld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 as=2.9 ad=2.9 ps=10.58 pd=10.58  $ 1/8 of xmld_p for the whole replica current

* vbcm follower
* vbcm is the level that the refresh capacitors put under each sense capacitor. Held at cmc, it
* leaves each sense capacitor at vcm minus cmc, so the output common mode settles at vcm whatever
* gate voltage the loads need, and only this amplifier's offset reaches it. vbfb is its inverting
* input, joined to vbcm one level up so that a loop bench can break the loop there.
xmbt btail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=6 as=8.7 ad=8.7 ps=31.74 pd=31.74  $ copy of xmpb, 20 uA to remove the refresh kick on vbcm within phi1
xmbp bd cmc btail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 as=5.8 ad=5.8 ps=21.16 pd=21.16  $ 40 um2 for 2.4 mV pair offset sigma, low threshold for cmc near 0.5 V at ss_cold
xmbn vbcm vbfb btail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 as=5.8 ad=5.8 ps=21.16 pd=21.16  $ matched to xmbp
xmbd bd bd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ diode near cmc, so the pair sits balanced, 32 um2 for 0.8 mV
xmbm vbcm bd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 as=2.32 ad=2.32 ps=8.58 pd=8.58  $ matched to xmbd

* vbcm reservoir
* The refresh capacitors draw on vbcm every phi1. The reservoir also sets the follower's dominant pole.
xcbcm vbcm VDD sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, 84 deg phase margin at 43 MHz unity gain
* power-down
* Hold every bias line off, the first-stage outputs and the replica's level at VSS, and both outputs at
* VDD. With the outputs at VDD the start-up clamps and the loads on cmc carry no current, whereas
* outputs held low would let the p clamps pull a cmc tied high towards VSS.
xpdib ib pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small, only holds the mirror gates at VDD
xpdvbp vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as xpdib
xpdvbn vbn pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as xpdib
xpdo1p o1p pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long and narrow, little leakage and capacitance on the high-gain node
xpdo1n o1n pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ matched to xpdo1p
xpdxr xr pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as xpdo1p, keeps the replica's driver off
xpdoutp outp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ outweighs the drivers' leakage at ff_hot many times
xpdoutn outn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ matched to xpdoutp
.ends ota
