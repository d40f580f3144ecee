* MDAC core
.subckt core VDD VSS sp sn bsp bfp bsn bfn outp outn sensep sensen vcm ib p1 p1b p2 p2b vbcm vbfb pd pdb

* amplifier
* The + half's summing node goes to the inverting input, so Cf+ from outp closes negative feedback.
xota VDD VSS sn sp outp outn cmc vbcm vbfb ib p1 p1b pd pdb ota

* common-mode feedback
* The sense inputs are pins of their own, joined to the outputs one level up, so that a loop
* bench can break the differential and common-mode loops at one point. vbcm and the follower's
* input vbfb are pins for the same reason.
xcmfb VDD VSS sensep sensen cmc vcm vbcm p1 p1b p2 p2b cmfb

* capacitor array
xcap sp sn bsp bfp bsn bfn VSS caparray

.ends core
