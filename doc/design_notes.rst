Design notes
============

Each note gives a failure met while designing the stage, its cause and the fix that the design
now carries. Figures name the run that made them.

OTA
---

Regular PMOS too slow to turn on
   The threshold of ``pfet_01v8`` is about 1.0 V at tt and 1.15 to 1.2 V at ss_cold, so regular
   PMOS cascodes, loads and switches had no headroom at 1.71 V. The ib diode, the cascodes, the
   second-stage loads and the CMFB switches now use ``pfet_01v8_lvt``. The regular PMOS top
   sources of the folded cascode are biased from an NMOS-fed diode.

Common-mode error of 70 mV from the vbcm replica
   The replica's sense device was 1 um wide against 5 um fingers in the OTA, and its narrow-width
   threshold shift pulled vbcm low. The finger counts were matched and the replica sense device
   widened to 4.3 um, which left about 9 mV of error across the corners (OTA scratch bench, no
   mismatch). The replica no longer sets vbcm (see "Output common mode below vcm at ff, 95 C and
   1.71 V").

DC loop gain 11 dB below A0
   Below the dominant pole the input pair's gate-drain capacitance is multiplied by the gain to
   the folding node, which raised the input capacitance to 1.55 pF a side and lowered the
   feedback factor. The pair is now 50/1 um and the stage gain is higher.

Phase margin over 100 deg
   The nulling zero sat low and Cc was 1.96 pF, which wasted bandwidth. Cc is now 1.05 pF a side.

Offset sigma 1.79 mV
   The first stage's common-mode sense devices (5/0.5 um) and the top PMOS sources dominated. The
   sense devices are now 10/1 um and the top sources 300/2 um, with the driver widened to keep the
   second-stage current. The OTA's offset sigma is 1.37 mV over 58 samples of the tt mismatch
   section (OTA scratch bench).

Slow common-mode start-up
   At the operating point cmc sat at a level set by leakage with both outputs at VDD, and each
   phi2 moved cmc by about 3 %, so the output CM took over 1.5 us to settle. Two series clamps in
   the CMFB, each gated by both outputs, pull cmc back only while both outputs sit far from it.
   The CM now settles within 10 mV in four periods (ss_hot and ff_cold, OTA scratch bench).

Weak common-mode loop
   cmc gated the whole 320 um low-threshold load, about 3.2 pF, so the 60 fF sense capacitors
   coupled only a few percent of the output CM into cmc. The CM loop gain was 4 to 9 dB, and at
   ss_hot the output CM was still 60 to 240 mV high after the 0.3 us lead-in, which left 1.16 mV of
   residue error at vin = +1 V (residue bench, ss_hot). Each load is now split: a quarter on a
   fixed replica level (vbld) and three quarters on a 120/0.5 um device gated by cmc. The CM loop
   gain is now 16 to 29 dB (loop bench, every corner).

Gain spread from the first stage's local common-mode sense
   Over 40 samples the stage gain spread was 0.0121 %, against 0.0086 % predicted from the
   capacitors alone (mismatch bench, tt). Sixteen of the samples, rerun with the capacitances and
   the summing-node voltages printed, showed that the rest follows the summing-node difference,
   that is the OTA's gain: a gm mismatch between the two sense devices on one first-stage sink is
   a random differential conductance at o1, larger than the cascode's own, so the OTA gain scattered
   about its nominal value by more than its own size. The sense devices are now 20/2 um instead of
   10/1 um, which halved the scatter of the summing-node difference, and the gain spread over 40
   samples is 0.0109 %. The extra gate capacitance on o1 cost 8 deg of phase margin, which a
   1.5 kohm nulling resistor (from 0.75 kohm) gave back (loop bench: 72.1 deg at ff_cold). The
   longer sense devices sit at a lower gate voltage, so the drivers now carry 0.49 mA instead of
   0.72 mA at tt and the stage takes 3.0 mW.

Short low-threshold PMOS as the cmc device
   At l = 0.35 um the low-threshold PMOS has about 0.5 /V of gds/Id, which would have cut the
   output resistance and A0. The cmc device is a regular pfet_01v8 at l = 0.5 um. The refresh
   level vbcm was first taken from a replica of that device, and is now held at cmc by a follower.

Replica driver read 4 to 7 % low
   The driver copy in the vbcm branch had its drain at vbcm (0.42 to 0.63 V) instead of about
   0.9 V. It was widened to 5.3 um, which balanced the spread across the corners. The branch was
   later replaced by the vbcm follower.

Slow CM start-up with a 1:2 refresh ratio
   Each phi2 left two thirds of the stored error. The sense capacitors are now 50 fF and the
   refresh capacitors 150 fF, which leaves a quarter and keeps 0.2 pF on each output.

Weak phi1 reset
   The phi1 shorts were a few kohm, and with the Miller capacitors, multiplied by the second
   stage's remaining gain, they made a 35 ns pole. The output still read -0.12 V differential at
   the end of phi1 (ss_hot). Low-threshold shorts of about 0.3 kohm (first stage) and 0.15 kohm
   (outputs) bring it within 0.1 mV.

Output common mode below vcm at ff, 95 C and 1.71 V
   In steady state each sense capacitor holds the charge that each refresh capacitor brings,
   vcm - vbcm, so the output common mode settles at vcm + (cmc - vbcm), where cmc is the gate
   voltage that the cmc loads need. vbcm came from an open-loop replica whose driver and load
   copies worked at drain voltages near 0.5 V where the outputs sit at 0.9 V, and its error
   reached the output one to one: 27 to 30 mV below vcm at ff, 95 C and 1.71 V, where the
   power-up row never settled (``make crossing``, before this change). From the replica's areas,
   mismatch alone would have added about 8 mV sigma.

   vbcm is now driven from cmc by a unity-gain follower (lvt PMOS pair 20/2 um, NMOS mirror
   8/4 um, 20 uA from vbp, the 0.25 pF vbcm reservoir as its dominant pole). With vbcm equal to
   cmc at the end of phi1, each phi2 removes three quarters of the output common-mode error of
   that instant, whatever cmc the loads need, and only the follower's offset stays. The replica
   now sets only vbld, the gate of the fixed load part, and its error moves cmc, not the output.
   In a scratch bench of the follower alone on the kit's models, the phase margin is 83 to 95 deg
   at 37 to 51 MHz at the five corners, and the systematic offset stays within 3 mV for cmc from
   0.5 to 0.75 V.

   The predicted sigma of the output common mode from the areas of the devices that set it is
   written here before any mismatch run. Pelgrom slopes are the kit's vth0 mismatch terms
   (``sw_mm_vth0_*``), sigma = sqrt(2) A / sqrt(W L) for a pair, and the mirror's share is scaled
   by gm_n / gm_p = 0.99 (follower operating point at tt).

   .. list-table::
      :header-rows: 1

      * - devices
        - area
        - slope (mV um)
        - sigma (mV)
      * - follower pair, pfet_01v8_lvt
        - 2 x 40 um2
        - 10.89
        - 2.44
      * - follower mirror, nfet_01v8
        - 2 x 32 um2
        - 3.356
        - 0.83
      * - sense capacitors, 50 fF a side, at a 1 V residue
        - 2 x 23.5 um2
        - 6.7 (% um, pair)
        - 0.35
      * - refresh capacitors and the load replica
        - 
        - 
        - 0
      * - total
        - 
        - 
        - 2.60

   The refresh capacitors leave each sense capacitor at vcm - vbcm whatever their ratio, so their
   mismatch sets no level. A mismatch of the sense capacitors weights the two outputs unequally in
   cmc and moves the common mode by sigma(dC/C) / 2 x vdiff / 2, 0.35 mV at a 1 V residue. The
   predicted 2.6 mV meets the 5 mV that keeps the worst of 40 samples near 12 mV.

   In the CI run of commit d333eae the output common mode at the read instants of the residue
   levels is 6.1, 10.1, 5.5, 6.5 and 13.6 mV from vcm at worst at tt, ss_cold, ss_hot, ff_cold and
   ff_hot, the worst of the 40 mismatch samples at tt is 11.1 mV, and the follower's phase margin
   is 83.8 to 86.7 deg. The power-up row reads 0.10 us at every corner, ff_hot included. Of the
   residue levels, the worst are the first ones after the start and those with a full-scale
   residue, because the second stage's common mode moves with the square of its swing.

Load replica in fractions of a finger
   The replica was a tenth of one folded-cascode half, which made xmrcas and xmrfix half a finger
   and xmrsen 0.8 of the 5 um sense fingers. Those single narrow devices stood beside the matched
   rows at widths trimmed at tt. The sense devices are now five 4 um fingers each (the same 20/2
   um), and the replica is a fifth of a half in whole fingers of the devices it copies: 12
   fingers of xmtop (5/2), 2 of the tail (4/1), 1 of xmnc (4/0.5), 1 of xmfix (4/1) and 2 of the
   sense devices (4/2). Each is drawn in the row of the fingers that it copies, and the replica
   now carries 40 uA instead of 20. The sense row order ACDBDBCBAACDABCDDCAB gives the two
   devices of each sink the same centroid, and the four centroids lie within 0.2 finger pitch.

Bias
----

No model for a 40 um long PMOS
   ngspice stopped with "could not find a valid modelname" because the kit's models bin lengths
   up to about 20 um. The start-up leg's long device is now 20 um.

Start-up leg drew 1.4 to 1.9 % of the core current
   Its sense pull-up had its gate on VSS. The gate is now driven from ng, and the leg draws at
   most 33 nA.

The bias with its start-up device removed started by itself
   The large gate of the pull-up fed the supply ramp into ng, so the faulted bias started at
   ss_hot (startup_us 5.6). A weak hold-off NMOS gated by the sense node now keeps ng low while
   the core is off, which gives the core a true zero-current state. It is off while the core
   runs.

Start-up locked at 0.165 uA at ss_cold
   With the hold-off in place, a start-up device from pg to ng could only pull pg down to ng, and
   the PMOS mirror was too weak to beat the hold-off. The start-up device's source now goes to
   VSS.

Comparator and ladder
---------------------

19 mV of hysteresis
   The SR latch's NAND gates hung directly on the StrongARM outputs, and the latch's state changed
   the load on one side. Identical inverters now buffer both outputs, with a NOR latch and the
   decided NOR behind them. The error dropped to 0.1 mV with stiff thresholds.

Decided flag ahead of the SR latch
   The decided flag was a NOR of the buffered StrongARM outputs, so it rose as soon as they split,
   while the SR latch behind them still held the last cycle's D. When a comparator decides after
   phi2 has risen, the selects then race the latch. In a shortened copy of the residue bench on
   that comparator, the stale D = -1 level cleared only 0 to 22 ps before both comparators counted
   as decided (tt, ff_cold and ss_cold). The flag is now an and-or-invert of (sp and qb) or
   (sn and q), which rises only once the latch agrees, and the margin is 0.21 ns at tt (residue
   bench, ``select_margin_ns``). The comparator's decision time grew by two gate delays, to
   0.95 ns at ss_hot (comparator bench).

Kickback memory in the ladder
   Kickback into the 150 kohm ladder taps leaves 1.5 to 4.6 mV of systematic threshold error and
   about 1 mV of memory of the last decision. The 0.2 pF tap capacitors recover within the 45 ns
   reset, and larger ones would lengthen the memory. The error is small against the 250 mV of
   redundancy, so the comparator bench measures decision time next to the measured trip point.

Pelgrom sizing bench
--------------------

Readings not settled
   With 4/8 um switches the time constant on the 3.25 pF side of the largest pair was 2.6 ns, and
   the plate had not reached the reference when the reading window opened. The 20 um pairs then
   showed ten times the expected spread. The switches are now 20/40 um (0.45 ns), close at 1 ns,
   and the reading window runs from 8 to 28 ns.

Run too long
   Reading both sides of a pair one after the other on a shared meter took 110 s and 2.8 GB,
   because every mismatched MOSFET carries its own model copy. Each side now reads on its own
   meter with four MOSFETs a pair, and the run takes 26 s.

Simulation time
---------------

The stage's benches simulate a merged copy of Magic's extraction of the core
(``build/merged/core.spice``, written by ``python3 -m mazstage.merge_extracted`` in
``make extract``). Each group of fingers with the same gate, bulk, pair of drain and source nets,
model and finger size becomes one device with nf = N and the total width, with its junction areas
and perimeters summed. Every parasitic capacitance and every MIM unit stays as extracted, and the
shorted dummies are dropped. The kit's mismatch terms scale with the total width, so a merged
device draws once with the spread of its N fingers. The core's own configuration keeps Magic's
finger-level netlist for its phase-margin row.

Merge changes no figure
   The merged netlist of the core as it stood before the vbcm follower (commit 77e4c44) gave the
   figures of the last finger-level CI run (commit 1ea537c) at tt, run one bench at a time with
   ``signoff sim signoff/mazstage.toml BENCH --corner tt --samples 0`` and the default solver.
   The sigmas come from ``signoff sim signoff/mazstage.toml mismatch --corner tt --samples 40``.
   A sigma estimated from 40 samples has a standard error of about 11 %, and both differences
   are within it.

   .. list-table::
      :header-rows: 1

      * - figure
        - fingers, CI of 1ea537c
        - merged
        - merged, KLU and 2 ns step
      * - residue error (mV)
        - 0.181
        - 0.181
        - 0.181
      * - held residue (mV)
        - 0.157
        - 0.156
        - 0.146
      * - power (mW)
        - 3.02
        - 3.02
        - 3.02
      * - phase margin (deg)
        - 73.1
        - 73.1
        - same deck, no KLU
      * - DC loop gain (dB)
        - 93.2
        - 93.2
        - same deck, no KLU
      * - CM phase margin (deg)
        - 103.0
        - 103.0
        - same deck, no KLU
      * - noise (mV)
        - 0.164
        - 0.164
        - same deck, no KLU
      * - tracking error (mV)
        - 0.245
        - 0.246
        - 0.247
      * - gain sigma (%)
        - 0.0094
        - 0.0084
        - not run
      * - offset sigma (mV)
        - 1.60
        - 1.53
        - not run

Transient options
   Every deck keeps the configuration's reltol of 1e-4 and the gear method, and sets its own
   solver, charge tolerance and step limit.

   .. list-table::
      :header-rows: 1

      * - deck
        - solver
        - chgtol (C)
        - gmin stepping
        - step limit
      * - residue
        - KLU
        - 3e-13
        - skipped
        - 2 ns
      * - power-up
        - KLU
        - 3e-13
        - skipped
        - 5 ns
      * - tracking, mismatch
        - KLU
        - 1e-13
        - skipped
        - 2 ns
      * - model's parameter levels, agreement levels
        - KLU
        - 1e-12
        - skipped
        - 0.5 ns, 2 ns
      * - model's comparator thresholds
        - default
        - 1e-14
        - default
        - 2 ns
      * - loop, noise (their transient)
        - default
        - 1e-12
        - default
        - 2 ns
      * - select timing
        - default
        - 1e-14
        - default
        - 50 ps
      * - logic gates
        - default
        - 1e-12
        - default
        - 1 ns
      * - comparator, bootstrap, power-down, start-up
        - as before
        - 1e-14
        - default
        - as before

   The truncation-error control holds each capacitor's charge to reltol times the larger of its
   charge and chgtol (1e-14 C by default). Before the floor, a period of the residue bench at tt
   took about 610 timepoints, 560 of them in the two nanoseconds after each of the six clock
   edges, where the femtofarad nodes of the logic, the clock drivers and the comparators set steps
   of a few picoseconds. A floor lets those nodes switch in longer steps, while the sampling,
   feedback and load capacitors, which hold about a picocoulomb, keep their tolerance. With a
   floor of 1e-12 C a period takes about 175 timepoints, 50 of them at the step limit, and the
   residue bench at tt took 7975 timepoints in place of 27544. Its residue, held residue and output
   common mode moved by 0.003, 0.004 and 0.003 mV at tt.

   Each deck's floor is the largest that left its own figures in place. The residue and power-up
   benches take 3e-13 C, because at 1e-12 C the output common mode at ff_cold moved by 1.2 mV,
   through the CMFB's 150 fF capacitors, and the wake-up at ff_cold by one period. The mismatch
   bench reads the offset without a mid-scale level to remove it, and the charge that the
   summing-node switches inject sets it, so 1e-12 C moved single samples' offsets by up to
   1.2 mV and 3e-13 C by up to 0.1 mV. The tracking bench reads each sample at a slope of up to
   30 mV/ns, and 1e-12 C moved its figure by 0.24 mV at ss_hot, 3e-13 C by 0.15 mV at tt. Both
   take 1e-13 C, at which the tracking figure moved by under 0.01 mV at tt and ss_hot, and the
   offsets of samples 2, 13, 21, 24, 32 and 34 by at most 0.07 mV. The model, loop, noise and
   logic decks keep 1e-12 C, where their figures held. A floor of 1e-11 C moved the residue
   bench's output common mode by 5.3 mV at tt.

   With KLU, gmin stepping failed at the operating point of 35 of the 40 mismatch samples and
   of the residue and tracking decks before source stepping or the transient operating point
   found it, and in the mismatch samples it took about as long as the transient. Those decks now
   go to source stepping at once. Samples 1, 10 and 23 gave the same gain and offset to six digits,
   and the residue deck the same figures to the last digit.

   The mismatch deck ends at 0.65 us, just after the held read of its last level, in place of
   0.75 us. The select timing deck reads its edges with 50 ps steps in place of 10 ps, which moved
   its three figures by at most 1 ps at tt.

Options that moved a figure
   Each case below was run in a scratch copy of the deck, and the deck keeps the setting given.

   - chgtol 1e-12 in the model's comparator deck misplaced decisions up to 12.5 mV from the
     threshold, and 1e-13 by 0.5 mV. That deck keeps the default, and gave every decision of its
     0.1 ns run with a 2 ns step limit. The stage decks do not resolve a decision within a few
     millivolts of a threshold either, which the 250 mV redundancy absorbs, since every residue
     figure is taken against the decision made.
   - chgtol 1e-12 with a 2 ns step left the settling tail of the model's parameter run with a point
     every 1 to 2 ns, and the fitted time constant read 2.73 ns against 1.99 ns (1.91 ns at reltol
     1e-5). With a 0.5 ns step it reads 2.02 ns, and with 1 ns 2.37 ns. The agreement levels, which
     no fit reads, keep 2 ns.
   - chgtol 1e-12 in the power-down deck moved its current from 0.126 to 0.083 uA, because the
     average of picoamp currents rests on the charge of every node. That deck keeps the default.
   - A 0.5 ns step limit in the comparator deck moved its decision time at ss_cold from 1.25 to
     1.16 ns, more than a tenth of its margin, so the deck keeps 0.1 ns.
   - A lead-in of two periods in the mismatch deck moved sample 10's gain from 1.99987 to 2.00061,
     and of one period the output common mode of sample 1 from 2.0 to 5.6 mV. The lead-in stays
     at three periods.
   - Device bypass cut the residue bench's CPU time by a quarter, but moved sample 23's gain by
     2e-5 and the output common mode by 0.5 mV. It is not used.
   - Clock edges drawn by smooth behavioural sources in place of PULSE sources, which carry no
     breakpoints, cut the timepoints by 1.7 but moved the output common mode to 16.2 mV, since a
     step can then straddle an edge. The benches keep PULSE sources.
   - The trapezoidal rule with reltol 1e-3 gave an overload-recovery figure of 0.044 mV against
     0.170 mV. Both read the level 5 mV inside the upper threshold, which decides D = +1 in one
     run and D = 0 in the other, so the figure follows that decision. The benches keep gear.

Time of each bench
   The old commit (127de6e, with ``.option acct`` and ``rusage all`` added to a scratch copy of each
   deck) and the new one ran each long bench at tt with ``signoff sim signoff/mazstage.toml BENCH
   --corner tt`` (the mismatch bench with ``--samples 40``), in rounds that alternated old and new
   on this 8-core machine, twice each. The agreement, model, noise, loop, select timing and logic
   gates benches ran with the other five, all eleven at once (new 16:25, old 16:29, new 16:42, old
   16:45). The residue, tracking, power-up and mismatch benches ran again with their final charge
   floors, four at once (new 17:40, old 17:44, new 17:51, old 17:54). The timepoints are ngspice's
   accepted timepoints summed over a bench's runs, which no machine changes, from the first new and
   old rounds. The CPU time is the user and system time of each ``signoff sim``.

   .. list-table::
      :header-rows: 1

      * - bench at tt
        - timepoints, old
        - timepoints, new
        - ratio
        - CPU (s), old
        - CPU (s), new
        - ratio
      * - mismatch, 40 samples
        - 172438
        - 77214
        - 2.23
        - 1450, 1436
        - 771, 604
        - 2.10
      * - power-up
        - 67342
        - 25619
        - 2.63
        - 398, 415
        - 189, 150
        - 2.39
      * - residue
        - 27544
        - 10647
        - 2.59
        - 191, 194
        - 97, 74
        - 2.26
      * - tracking
        - 21280
        - 10995
        - 1.94
        - 150, 153
        - 97, 78
        - 1.73
      * - agreement
        - 85470
        - 19556
        - 4.37
        - 427, 441
        - 110, 110
        - 3.95
      * - model
        - 64797
        - 13419
        - 4.83
        - 187, 192
        - 70, 73
        - 2.65
      * - noise
        - 2608
        - 626
        - 4.17
        - 112, 111
        - 40, 51
        - 2.46
      * - loop
        - 2622
        - 626
        - 4.19
        - 95, 92
        - 42, 47
        - 2.10
      * - select timing
        - 30385
        - 7061
        - 4.30
        - 59, 59
        - 18, 20
        - 3.13
      * - logic gates
        - 17187
        - 7180
        - 2.39
        - 51, 49
        - 23, 23
        - 2.14
   With a 1e-12 C floor in all four, the eleven-bench rounds had given the residue, tracking,
   power-up and mismatch benches 3.4 to 3.9 times fewer timepoints and 3.1 to 3.5 times less CPU.
   The floors that keep their figures give 1.9 to 2.6 and 1.7 to 2.4. The CPU time falls less than
   the timepoints, because each run also parses the netlist and solves its operating point (about
   3 s and 1 to 5 s a run), and the loop and noise benches solve eight operating points with gmin
   stepping for their analyses. Between rounds of the same commit the CPU time moved by up to
   28 %.

Cost of a drawn block
   The residue bench at tt, with a 1e-12 C floor, took 66 s of CPU on the extracted core and 64 s
   on the schematic core (two runs each, side by side, 63.6 to 68.7 s), with 7975 and 8145
   timepoints. At the floor the core's extraction costs no time that these runs can resolve, while
   before it the reviewer's estimate was 1.5 to 2.6 times, since the wiring capacitances of the
   extracted core then set steps of their own. A period of the stage is about 175 timepoints at
   about five iterations each, 1.45 s of CPU at tt, and the core holds 90 of its 610 MOS devices.

   The CI run of commit 4844fb1 spent 3748 s of CPU in the stage's sign-off and 128 s in the core's
   (see the README). If each block, once drawn, costs what the core costs at these floors, the
   stage's sign-off stays near 3750 s, and seven more block configurations like the core's add up
   to about 900 s: about 4800 s, or 80 CPU minutes. If they cost what the core did before the
   floor, the stage's benches grow 1.5 to 2.6 times, and the whole comes to 110 to 180 CPU minutes.
   A 2-core machine at half this machine's speed runs it in about as many wall minutes as it takes
   CPU minutes here, so CI's 120 minutes hold in the first case and at the low end of the second.
   The drawing of each block should repeat the side-by-side run of the residue bench on its
   extraction before the next block is drawn.

Stage benches
-------------

Summing nodes not reset at ss_cold
   The 4/8 um summing-node switches are about 2 kohm at mid-rail at ss_cold, which with 2.2 pF is
   a 5 ns time constant. The summing nodes still carried 0.18 to 0.24 mV of differential voltage
   when phi1e fell, and the residue error was 1.36 mV (residue bench, ss_cold). The switches are
   now 12/24 um (0.7 kohm), and the error is 0.14 mV.

Next stage sampling too early
   The first next-stage copy opened its top plates 1 ns before phi2 fell, and its kickback reached
   the output 0.5 ns before the residue is read. That showed as 1.28 mV of error at ff_cold that
   the next stage never held. The copy now samples as phi2 falls, as a copy of this stage's timing
   would, and its comparators latch on the same edge.

Moving input missed the residue limit
   A full-scale 4.7 MHz sine missed the residue limit at every corner, by most at ss_cold
   (39.7 mV, tracking bench). The CMOS input and summing-node switches peak in resistance at
   mid-rail, so the tracking delay changed with the level, and its 1.3 to 3.3 ns time constant
   also attenuated the input. Bootstrapped NMOS switches with a 0.42 pF boost capacitor hold the
   gate drive near 0.9 VDD above the input and cut the constant to 0.2 to 0.6 ns. The tracking
   error is now 0.09 to 0.59 mV (tracking bench, every corner). The summing-node switches had to
   be bootstrapped too: a CMOS gate of about 0.6 kohm at ss_cold with 3 pF on each summing node
   alone attenuates the input by about 3 mV.

Overshoot on the logic edges
   At 1.89 V every logic edge, the clock buffers' own included, overshoots past the 1.95 V rating
   for a few tens of picoseconds (2.13 V peak at ff_cold, bootstrap bench ``peak_mv``). The
   bootstrap bench therefore judges each device by the highest voltage that it holds for at least
   0.1 ns, and prints the raw peak beside it.

Staircase one period late
   A first run of the residue bench on behavioural stand-ins showed every level sampled one
   period after its step. The steps now come 30 ns before the sampling phase of their own period.

Held residue read as plate voltage
   The residue held on the next stage's capacitors was first read as the voltage across its
   floating plates after phi2 had fallen. That voltage moves with the charge that the load's own
   bottom-plate switches inject, and showed a 0.25 % gain error (1.97 mV at tt) that belongs to
   the load, not to this stage. The bench now reads the held charge back in the next phi1 with an
   ideal amplifier and a copy of the load capacitors, which gave 0.15 mV at tt.

Readout amplifier stalled the transient
   A voltage-controlled source with a gain of 1e6 in that readout made the 3.9 us transient run
   for over 13 minutes instead of 2. A single-pole transconductance amplifier (10 mS into 1 pF)
   serves as well and keeps the run at about 2 minutes.

1 GH ties stopped the loop bench's transient
   With leakage current flowing in them, the tiny time steps at the clock edges made ngspice stop
   with "time step too small". The ties are 1 nH during the transient and are switched to 1 GH
   before the operating point.

Loop bench operating point failed at ss_cold
   The whole stage's phi2 state, with floating summing nodes, made the operating point fail. The
   whole stage is switched to its phi1 state for the analyses, and only the held copy is analysed.

Start-up bench lost its load
   The start-up bench loaded the bias with the OTA cell alone. Once the core became one drawn
   leaf cell, the OTA was no longer a cell of its own in the stage's configuration, and the bench
   stopped with an unknown subcircuit (schematic run of the four corners). The bias now feeds the
   whole core, held in phi1, which is also the load that it has in the stage.

Core layout
-----------

Loop gain read 17 dB low on the extracted core
   The loop bench's probes break the loop at the core's output pins, but an earlier amplifier
   layout coupled each output to the summing nodes by 0.06 to 0.31 fF inside the core. That path
   is an internal feedback loop which the probes leave closed, and it brought the 100 Hz loop gain
   from 92.9 to 75.4 dB at tt in the core loop bench. With those four capacitors taken out of the
   extracted netlist the bench gave 92.5 dB again and the same phase margin (scratch copy of the
   core loop bench at tt). The amplifier layout now spaces its output pins 9 um from the
   summing-node pins and crosses the summing-node tracks over grounded patches. The couplings are
   0.02 to 0.045 fF, and the bench reads 92.5 dB at tt.

MIM plates counted twice by the extraction
   Magic extracts the metal4 top plate over the metal3 bottom plate as 84 aF/um2 of wiring
   capacitance in parallel with each MIM unit, about 11.5 fF a unit or 4.6 % on top of the
   model's 2 fF/um2. The share is the same on every unit, so Cs/Cf keeps its ratio.

Summing-node cross-coupling
   In the first array every column held sp and sn units in turn, so each metal5 trunk crossed the
   other node's top plates, and the extraction gave 95 fF between sp and sn. The middle two rows
   of the map are now swapped, which leaves each half-column with one node, and the trunks are fed
   from buses at both ends of the array. The extracted core now has 13 fF between sp and sn.

Cf trunk nearer the summing-node side route
   With the north feed, the sp side route ran 2 um from the bfp trunk and farther from the bsp
   trunk, which put 0.66 fF more on Cf+ than on Cs+ (0.62 fF on the - side). The residue error
   at tt on the extracted core rose from 0.24 to 0.51 mV (first amplifier layout). The VSS trunks now stand between the
   side routes and the bottom-plate trunks, the difference is 0.11 fF, and the residue error is
   0.19 mV at tt with the current amplifier layout.

Stage loop bench stalled at ff_cold on the extracted core
   In the CI run the held copy's operating point at ff_cold went from dynamic to true gmin
   stepping and had not finished after 30 minutes. The loop bench now gives the held copy a
   `.nodeset` at its expected levels, as the core loop bench does, and the same corner then ran
   in 3.5 minutes (65.5 deg).

Power-up bench past the run limit
   On the extracted core the 14 us power-up bench takes about 27 minutes a corner with the machine
   idle, and every corner of the CI run passed the 30-minute limit. The bench now has a 90-minute
   limit.

Follower too slow for the refresh kick
   The first follower ran on 3.3 uA with a 4/4 um mirror. In the mismatch bench one sample of 40
   started from an operating point with both outputs near ground, and its output common mode
   read 67 mV from vcm at the first level, three periods later (``signoff sim
   signoff/mazstage.toml mismatch --corner tt --samples 40``, sample 26). With the outputs far
   from vcm, each phi1 returns the refresh capacitors' top plates to vcm and pushes their bottom
   plates, and with them vbcm, up by a few hundred mV. The follower could sink only its 3.3 uA
   from the 0.55 pF on vbcm, so vbcm stayed above cmc for most of phi1 and the refresh stored the
   wrong level. The follower now takes 20 uA (a copy of the vbp diode) with an 8/4 um mirror, and
   vbcm is back at cmc within each phi1. The same sample, rerun with the new sizes written into
   its netlist, read 16.7 mV, still the tail of the start-up, which has settled within 1 mV by
   the sixth period.

Output common mode moved with the residue on the extracted core
   With the vbcm follower in place, the output common mode at the read instants at ff, 95 C and
   1.71 V was 10.8 mV from vcm at worst on the schematics but 19.8 mV on the extracted core
   (``signoff sim signoff/mazstage.toml residue --corner ff_hot``, with and without
   ``--schematic``). On the core it followed the residue, about 11 mV for each volt. In phi2 cmc,
   rbp and rbn are one floating node, and the extraction coupled it by 31.5 fF to outp, sensep
   and rtp but by 40.9 fF to outn, sensen and rtn. The track orders under the CMFB capacitors and
   switches and in the routing channel put rbn beside sensen and rtn, with no mirror on the +
   side. That 9.4 fF weights the outputs unequally in cmc, so a differential residue reads as a
   common-mode error. The orders are now mirrored about cmc and vbcm, with the supply tracks
   between the sense node and the signal tracks, and the two sides differ by 0.25 fF. The same
   run gives 10.3 mV.

Core loop bench operating point failed at ss_cold
   With the summing nodes and cmc held only by their 1 GH ties, gmin and source stepping both
   stalled at ss_cold. A `.nodeset` at the expected levels lets the operating point converge.

Stage model
-----------

Model read one step late
   The agreement bench read the model's residue at the instant of the model's own 0.5 ns update,
   and Icarus ran the read first, so a 15 ns time constant gave 0.3801 V where 0.3807 V was due
   (``tests/test_model.py``). The bench now reads 1 ps after the instant that the transistor bench
   reads.

Unknown check on a concatenation
   In Icarus 13, ``$isunknown({d1, d0})`` returned 1 with both bits known, and the pipeline bench
   stopped on its first code. The bench now tests the reduction ``^{d1, d0}`` against ``x``.

Back-end digits as a packed vector
   Icarus does not take unpacked arrays as subroutine ports, so the ideal back end returns its
   seven stage digits and the flash code as one packed vector of 2-bit fields.

Dropped Cf unit outside the simulated netlist
   Once the core is drawn, every stage bench and the model's block simulations run on its
   extraction, so a planted fault that changes ``cells/caparray.spice`` alone changes nothing that
   is simulated. The fault now turns the sixth Cf+ unit into a dummy in both the schematic and the
   layout script, and its build redraws the core, so the core still matches and the extraction
   carries five Cf+ units.

Logic flow
----------

Setup slack at the 1.60 V slow libraries
   The constraints hold every path of the logic to 1 ns, the select target of the stage, with a
   5 % derate. The kit's slow sky130hd libraries are at 1.60 V, 110 mV below the stage's lowest
   supply, and the next one up is at 1.76 V. With the stock flow settings the routed logic missed
   by 0.69 ns at ss, 100 C, 1.60 V. Mapping to NAND gates and inverters only, leaving the ports
   unbuffered and a smaller core brought it to -0.063 ns there and -0.039 ns at ss, -40 C,
   1.60 V (``make flow``). Lower ABC targets, area mapping, a placement density of 0.8 and a
   larger setup margin gave -0.01 to -0.28 ns on one slow library or the other, and mapping for a
   100 fF load in ABC gave -0.41 ns. The worst path ran from phi2 through a 4-input NAND, an
   inverter, a 3-input NAND and a 12x buffer into the 100 fF of selpb.

   Cause: synthesis shares one cone of gates between each select and its complement, so one of
   the pair is a buffered copy of the other and reaches its 100 fF through two more stages. The
   resizer in the flow sizes and buffers gates but does not restructure them; its logs show it
   stopping after a few resizes with the violation left. OpenSTA on scratch gate netlists (not
   kept in the project) at both slow libraries, without wires, put a select and its complement,
   each from its own NAND cone ending in a driver of its own, at 0.77 to 0.89 ns.

   Fix: ``rtl/mdac_logic.sv`` builds each select and each complement as its own module, kept
   through synthesis (``keep_hierarchy``), so that ABC maps six separate cones. The flow maps
   without 4-input NANDs, and ABC sizes its cones for the comparators' and clock buffers' drive (a
   8x buffer) and a 60 fF load instead of the platform's 1x buffer and 5 fF. The same settings
   on the shared-cone RTL gave -0.18 ns. A sweep of the ABC load on this RTL, the other settings
   as committed (``flow/run.sh`` on copies with the load changed), gave a worst setup slack over
   the two slow libraries of -0.106 ns at 5 fF, -0.041 at 20, -0.038 at 30, +0.077 at 40,
   +0.097 at 50, +0.0975 at 60, +0.110 at 70, +0.035 at 80 and -0.0005 ns at 100 fF. At 60 fF, ``signoff sim signoff/mazstage.toml logic flow`` printed a
   setup slack of +0.0975 ns (ss, -40 C, 1.60 V; +0.1045 ns at 100 C), a hold slack of +0.0328 ns
   at ff and no routing violation, and the CI run of commit 1ea537c printed the same figures. The
   worst path now runs from qhib through four NAND gates and a 12x buffer into selzb. The row is
   met, and the budget and the derate are unchanged.

Crossing corners
----------------

``make crossing`` runs the residue, loop, startup and power-up benches at three corners that the
specification's ranges allow but the sign-off corners do not cross: ss at -40 C and 1.89 V with
the passives high, ss at 95 C and 1.71 V with the passives low, and ff at -40 C and 1.89 V with the
passives high. A fourth, ff at 95 C and 1.71 V with the passives low, is now the locked sign-off
corner ff_hot. The table below was run on the schematics of the design before the core was drawn
and before the vbcm follower, with the four crossings of that time.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, cold, 1.89 V
     - ff, hot, 1.71 V
     - ss, passives low
     - ff, passives high
   * - residue error (mV)
     - 0.167
     - 0.200
     - 0.186
     - 0.136
   * - held residue (mV)
     - 0.166
     - 0.164
     - 0.172
     - 0.140
   * - select margin (ns)
     - 0.22
     - 0.20
     - 0.27
     - 0.17
   * - power (mW)
     - 2.02
     - 4.40
     - 4.12
     - 2.25
   * - loop phase margin (deg)
     - 83.0
     - 75.4
     - 78.4
     - 81.3
   * - DC loop gain (dB)
     - 97.8
     - 80.2
     - 88.3
     - 93.6
   * - output common mode (V)
     - 0.908
     - 0.873
     - 0.888
     - 0.889
   * - bias start-up (us)
     - 0
     - 0
     - 0
     - 0
   * - power-up settled (us)
     - 0.10
     - never (4.0)
     - 0.10
     - 0.10

Every row held at the crossings but the power-up row at ff, hot and 1.71 V. There the stage
converted from the first period after the ramp, but the output common mode sat 27 to 30 mV below
vcm, outside the 20 mV that the power-up figure allows. That was the error of the open-loop vbcm
replica (see "Output common mode below vcm at ff, 95 C and 1.71 V"). With the follower, the
power-up figure at ff_hot is 0.10 us on the extracted core (``signoff sim signoff/mazstage.toml
powerup --corner ff_hot``, before the replica was redrawn in whole fingers), and the CI run gives
it with every other row at the five sign-off corners.

Overload and reset
------------------

Overload does not clip the residue
   With D = +1 at vin = +1.2 V the residue asks for 1.4 V. At tt and at ss_cold the stage gives
   1.40003 and 1.40002 V there, and the level 5 mV inside the threshold that follows each overload
   reads 0.044 and 0.025 mV of error (``signoff sim signoff/mazstage.toml residue --corner tt``
   and ``--corner ss_cold`` on the extracted core, commit 41b15f6, before the logic's register).
   The OTA's output stage therefore never saturates at the inputs that the stage is asked to
   take, and the recovery row measures the settling of the largest D = 0 residue after the
   largest one of all.

Output common mode wound up after an overload
   At +-1.2 V the upper output runs to within 0.16 V of the 1.71 V supply at ff_hot, where both
   of its loads are in triode, and the common-mode loop loses its gain. The output common mode
   sagged to 48 mV below vcm during each overload level. The refresh capacitors, shared with the
   sense capacitors in phi2, carried that sag into the sense capacitors as if it were an error of
   the loop, and the next level read 16 mV above vcm after the first overload and 34.5 mV after
   the second, which came before the first had decayed (``signoff sim signoff/mazstage.toml
   residue --corner ff_hot`` on the extracted core, commit c2c0049). The schematic run at ss_hot
   read 25.0 mV. The residue itself was 0.23 mV from ideal at those levels.

   Cause: charge conservation on cmc. The charge that the refresh pair takes away in an overloaded
   phi2 returns as a common-mode error of about Cr/Cs times Cgate/Ctotal of the sag in the next
   phi1, about twice the sag with 50 fF sense and 150 fF refresh capacitors against about 1 pF of
   load and follower gates on cmc.

   Attempts, on scratch copies of the extracted core in a seven-level deck at ff_hot and ss_cold:
   sense and refresh capacitors four times larger brought the level after the second overload to
   14.3 mV at ff_hot, but at ss_cold the minimum switches could not settle 0.6 pF, and even with
   switches eight times wider the first level after start-up read 19 to 23 mV below vcm. Refresh
   in phi1 alone removed the windup but left too little common-mode gain in phi2 (25 mV at a
   normal level at ff_hot).

   Fix: a second refresh pair of the same size, charged in phi2 and shared in phi1 while the
   outputs are shorted and no output is saturated. It takes the sag out of the sense capacitors
   before the next phi2. The levels after the overloads now read 0.4 and 2.0 mV from vcm at
   ff_hot, and the worst level of the residue bench 17.6 mV (a normal level at -1 V), 6.6 mV at
   ss_hot and 10.6 mV at ss_cold (residue bench on the redrawn, extracted core of commit
   d353086), and the CI run of commit b074b2a gives the same figures. The phase margins moved by
   less than 0.2 deg (loop bench at ff_cold and ff_hot). The core grew by 4.0 x 3.2 um to
   251.6 x 261.7 um (65828 um2), with DRC and LVS clean.

Swing measured with the references at vcm
   The model clips its residue at the swing of the transistors, and the overload levels do not
   reach it. The model's block simulation therefore ends in four saturation levels (vin = +-1.0 V
   and +-1.2 V) with both references moved to vcm, so that the residue asks for 2 vin whatever
   the decision. The input stays within the +-1.2 V at which the switch's ratings are checked,
   the summing nodes stay within the range that the overload levels reach, and the residue grows
   by less than 10 mV from 2.0 to 2.4 V asked, so it is saturated. The swing is 1.79 V at tt,
   1.70 V at ss_cold, 1.69 V at ss_hot, 1.88 V at ff_cold and 1.68 V at ff_hot (model bench in
   the CI run of commit b074b2a). The clip never acts on the DNL ramp,
   whose residue stays within 1.05 V.

Switch stress with the overload
   With the input at 0.3 and 1.5 V the bootstrapped switch holds 1924.5 mV at most at ss_cold,
   across xshield, against the 1950 mV rating (bootstrap bench at the five corners, commit
   d4bb340). That figure grows by about 0.9 mV for each mV of input above 1.4 V, so an input
   that overshoots 1.5 V by more than about 28 mV would break the rating. The datasheet states
   0.3 to 1.5 V as the absolute input range. The ff_cold figure (1919 mV) comes from the late
   node's coupling at turn-on and hardly depends on the input.

Release at any instant
   The logic's register is a static master-slave flip-flop with its data tied high, cleared
   through a NAND in the master and a NOR in the slave. It adds one unit inverter to the load on
   p1e. In a scratch copy of the reset release deck at ss_cold, a release moved by bisection to
   within 1 fs of the instant that decides between two periods left the slave settling 3.35 ns
   after the edge, and cclk still rose only at the fall of phi1e, 45 ns later. One register is
   therefore enough.

Parameter file with NumPy floats
   Once the model's readers moved to the shared table reader, the settling fit returned a NumPy
   float, and the parameter file read ``np.float64(2.01)``, which Icarus rejects. The model and
   agreement benches failed at every corner. The file is now written from plain floats, and a
   test writes it from NumPy values.

Clock tree on phi1e
   With phi1e declared as a clock, the flow's clock-tree builder stopped on signal 11 while it
   followed phi1e through the comparator clock gate toward the cclk port. Given phi1e as its only
   net, it did not stop, but it put two 8x clock buffers into the path from phi1e to cclk, 1.32 ns
   against the 1 ns limit at placement. ``flow/config.mk`` now names rst_n, a net with one sink,
   as the clock net, so that no tree is built. The SDC times the release of rst_n on the rise of
   phi1e, and the hold repair put a delay gate on rst_n to meet removal. The flow bench printed a
   setup slack of 0.047 ns (ss, -40 C, 1.60 V, qlob to selzb), a hold slack of 0.0895 ns (ff) and
   no routing violation (``signoff sim signoff/mazstage.toml flow`` on the circuits of commit
   c2c0049).

Power-down
----------

Every phase held low
   The first inverter of each phase chain in the clock drivers is a NAND with the complement of
   the held power-down level, so in power-down every true phase is low and every complement high,
   with the clocks running or stopped. A NOR in the same place would hold p1, p1e and p2 high
   together and join each input to vcm through its sampling switch and the vcm select. The table
   gives the level of every phase net and select while pd is high.

   .. list-table::
      :header-rows: 1

      * - net
        - level in power-down
        - effect
      * - p1, p1e, p2
        - VSS
        - OTA shorts, CMFB switches, feedback switches and summing-node NMOS gates open
      * - p1b, p1eb, p2b
        - VDD
        - bootstrapped input and summing-node switches off (boost plate charged to VDD, gate at
          VSS), CMFB and feedback PMOS gates open
      * - cclk
        - VSS
        - both comparators in precharge, no tail current
      * - selp, seln (selpb, selnb)
        - VSS (VDD)
        - reference selects to vrefp and vrefn open
      * - selz (selzb)
        - VDD (VSS)
        - Cs bottom plates held at vcm, the only closed switch of the signal path
      * - pdh (pdhb)
        - VDD (VSS)
        - held power-down level and its complement, from the clock drivers

Power-down held until phi2 rises
   pd goes straight to an asynchronous set of a latch in the clock drivers, whose output pdh
   drives every power-down device and the logic. Its release waits for the next rise of phi2.
   Released at once in the middle of phi1, pd would let p1e rise at that instant, and that edge
   would race the release of the logic's clear, so the register could be set or not in that
   period. With the hold, the phases resume with a whole phi2 in which the register is still
   clear (D = 0, the vcm select), and the register is set by the next whole phi1.

Outputs at VDD
   In power-down the OTA's bias lines are pulled off (ib and vbp to VDD, vbn to VSS), both
   first-stage outputs and the replica's level xr go to VSS, and both outputs go to VDD. With the
   outputs low instead, the p-type start-up clamps of the CMFB would conduct from cmc to VSS, and
   cmc would have to be held high against them. With the outputs at VDD the clamps pull cmc only
   up, and the loads on cmc see no drain-source voltage. The bias holds ng at VSS and pg at VDD,
   and a series PMOS opens its start-up leg, where the 20 um long device alone would still draw
   about 0.6 uA from a low ng. Both ends of the ladder open, and its taps hold their levels on
   their capacitors.

Start held down from an operating point
   The first cut released the held level on phi2 alone. A bench that starts from an operating
   point with phi2 low has two solutions for the latch, and the model bench's deck found the held
   one: the stage sat in power-down until the first rise of phi2 and was still waking at its first
   level, with the output common mode 335 mV from vcm and the residue at vin = -0.2 V at -0.18 V.
   The model's fit then gave a gain of 1.56 and a DNL of 1 LSB (``signoff sim
   signoff/mazstage.toml model --corner tt`` on the extracted core, commit df48ac0). The operating
   point itself had not changed: the deck of the CI run of commit b074b2a found the same outputs
   at 0.097 V. A low rst_n now releases the held level as well, and every stage bench starts in
   reset, so the latch starts released. The model bench then gave a DNL of 0.031 LSB and the
   residue bench the figures of before (``signoff sim`` at tt, commit dfbc3d8).

Ladder switches
   With 2/0.15 um at the top and 1/0.15 um at the bottom, the ladder's power-down switches dropped
   3.9 and 1.3 mV of the string's current, and the comparator bench's threshold error at tt rose
   from 2.54 to 5.08 mV. At 8/0.15 and 2/0.15 um it reads 3.05 mV at tt and ss_cold and 4.06 mV at
   ff_hot, about 0.5 to 1 mV above the figures before (``signoff sim signoff/mazstage.toml
   comparator``, commit dfbc3d8 against the schematic runs of commit b074b2a).

First comparator decision from the operating point
   The CI run of commit dfbc3d8 stopped the model bench at ff_cold: the upper comparator read its
   first step, 12.5 mV below its threshold there, as high, and the staircase flipped twice. Each
   clock edge of the two comparators kicks the ladder's taps, down by about 46 mV at the latch and
   up again at the precharge, and the taps recover with 30 ns. In the running stage the precharge
   kick is still decaying when the next latch comes. The first decision from the operating point
   had no precharge before it, so its threshold sat lower. The staircase now holds its first step
   for two periods before the periods that are read. In the stage, the first decision after a
   reset or a wake-up may sit some 10 mV off its threshold, which the 250 mV of redundancy absorbs.

Held operating point of the noise bench at ss_cold on the schematics
   The loop and noise benches hold the stage in phi1 for their analyses, and with phi2 low at DC
   the clock drivers' held power-down has two solutions. Those benches now hold rst_n low as well,
   which releases it. The schematic run of the noise bench at ss_cold found no operating point
   for the held analysis: dynamic gmin, true gmin and source stepping failed, then the transient
   fallback stopped on a singular matrix at the summing nodes (``signoff sim signoff/mazstage.toml
   noise --corner ss_cold --schematic``, commit fc58eb7). With rst_n held low the same three
   stepping methods failed, and that run was stopped in its transient fallback, so its end is not
   known (commit 526aad0). The same point converged on the
   schematics of commit b074b2a and converges on the extracted core, each only after dynamic gmin
   stepping, so the point was marginal before. The signed-off run on the extracted core gives the
   figure, and the datasheet leaves the schematic cell at ss_cold empty.

Vcm select path in the flow
   With pd ORed inside the vcm select's cone, the flow's setup slack fell to -0.012 ns at the slow
   library (qhi to selz through five gates), and a separate final NAND gave -0.019 ns. The RTL now
   forms phi2 | pd and run & ~pd ahead of the unchanged cone, so the decision paths keep their
   depth. In the stage pd falls only as phi2 rises, with selz already high, so the paths from pd
   to selz and selzb are held to the period like those of rst_n.

Wake-up
   After pd falls, the output common mode sits near 1.2 V for four periods and swings below vcm
   once before it settles, while the residue follows its input within about 13 mV from the second
   conversion. The sense capacitors hold cmc minus VDD from power-down, and the two refresh pairs
   take several periods to bring them back. A power-down of 4.45 us gave the same wake-up, 0.6725
   us, and the same samples within 28 mV as one of 0.45 us (``signoff sim`` of the power-up bench
   and of a scratch copy with the longer pulse, schematic, tt, commit df48ac0).

Folded-cascode source rows realigned
   While the power-down devices were placed, the third of the four folded-cascode source rows was
   found one unit east of the other three, which put the centroid of foldp's sources 1.45 um (0.1
   unit pitch) from foldn's. A gap and xpdvbp now fill the sixth place of that row, so the four rows
   line up and the centroids coincide. The core grew to 253.6 x 263.3 um (66757 um2), with DRC and
   LVS clean, and the core's phase margin moved by 0.14 to 0.19 deg at the five corners against
   the old core on the same benches (``signoff run signoff/core.toml`` and a scratch configuration
   of the old core, commit df48ac0).

Current in power-down
   The power-down bench starts in power-down from an operating point, runs the clocks with a
   full-scale input of +1 V and then -1 V, and sums the magnitudes of the average currents from
   VDD, vrefp, vrefn, vcm and both inputs over three periods of each half. A current from an input
   into vcm therefore counts twice rather than cancelling. Nearly all of it comes from VDD, and
   from vcm at ff_hot.
