Design review
=============

The plan of the stage was reviewed before design started, and a second set of cases was found
later by reading the plan and the specification. The cases came from reading and calculation, and
none was simulated at the time. The table keeps, for each case that held, its severity, the fix that the design carries and
the run or test that covers it. A covering run that does not exist yet is marked as pending, and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 25 uA threshold ladder drops 1.25 mV of Vref in the 25 ohm reference lines, an error at
       every D = +1 and D = -1 level that the mid-scale removal does not touch.
     - serious
     - Ladder of at least 500 kohm (2 uA), small MIM capacitors on its taps, a 0.1 mV share for
       the reference drop in the error budget.
     - residue bench, ``error_pos_mv`` and ``error_neg_mv`` at every corner
   * - R2
     - A bias that never starts sits at a constant zero current, which a settling test reads as
       started at once.
     - serious
     - The start-up figure is the run's length unless the final core current reaches 60% of the
       design current, and the core current is printed.
     - startup bench; planted fault ``bias_startup_open`` on the startup row
   * - R3
     - The loop bench's own operating point leaves the summing nodes and CMFB plates to gmin, so
       the OTA sits at a rail and the phase margin is read about a dead point.
     - serious
     - Operating point from a transient to the end of phi2, floating nodes tied to those values
       through 1 GH inductors, output CM and summing-node voltages printed.
     - loop bench
   * - R4
     - With only the OTA outputs shorted in phi1, the first stage amplifies its offset into
       saturation and phi2 starts with extra slewing.
     - serious
     - Both the first-stage outputs and the OTA outputs are shorted while phi1 is high (see C1
       for the phase that drives them).
     - mismatch bench, ``first_stage_mv`` at the end of phi1
   * - R5
     - The sizing step mixed the pair coefficient with the unit coefficient, asking for 1.85 pF
       per side.
     - serious
     - sigma(eps) = K_unit / sqrt(N A) = K_pair / sqrt(2 N A), and the sizing prints sigma(eps)
       and the 3-sigma ratio error at 0.75 V.
     - known-answer tests in ``tests/test_pelgrom.py``
   * - R6
     - The gain-sigma limit of 0.08% allows seven times the 0.5 mV ratio share of the budget.
     - moderate
     - Project row ``gain_sigma_budget``: sigma(gain)/gain at most 0.0125% on the mismatch bench.
     - mismatch bench, 40 samples
   * - R7
     - A kit test within 10% per size on 100 pairs fails on about 40% of seeds.
     - moderate
     - At least 200 pairs per size, pooled K, a tolerance of three standard errors computed by
       the test.
     - kit known-answer test; ``make sizing-repeat`` over 20 seeds
   * - R8
     - One pole at 40 MHz understated the settling error of a two-pole loop at 60 deg.
     - moderate
     - Targets of a 50 MHz loop UGF and 65 deg at ss_hot.
     - loop bench and residue bench at ss_hot
   * - R9
     - The decision came after phi2 rose, and the SR latch still held the last cycle's D.
     - moderate
     - Latch on phi1e, 4 ns gaps, selects gated by phi2 and by the comparators' own decided
       signals (see C3).
     - residue bench levels 0.1 mV either side of each threshold, after full-scale levels
   * - R10
     - The RTL logic had a register and reset that the transistor logic lacked.
     - moderate
     - One function and port list for both, rst_n included, with a comparison test.
     - logic bench: truth table and reset test of ``rtl/mdac_logic.sv`` in Icarus, and the RTL
       against the transistor logic on the same 512 states (row ``logic_match``)
   * - R11
     - 74 dB of OTA gain misses the 80 dB loop-gain stretch row.
     - moderate
     - Target A0 of at least 80 dB at ss_hot; the stretch row is printed with its best figure.
     - loop bench ``loop_gain_db`` at ss_hot
   * - R12
     - 40 mismatch samples with a 2 us lead-in each cost up to an hour of CPU time.
     - moderate
     - Samples start from the operating point with a 0.3 us lead-in.
     - CI time recorded in the README
   * - C1
     - The output shorts, driven from phi2b, close on the edge at which the next stage samples
       the residue, and a 1 V residue collapses while the load's switches open.
     - serious
     - Both shorts are driven from phi1, which leaves the 4 ns gap after phi2 for the next stage
       to sample and decide.
     - project row ``held_residue``: the residue held on the load after phi2 has fallen
   * - C2
     - The plan gave no mapping of D to d1 and d0, and its reset code (00) is the usual code for
       D = -1, a 256 LSB error in a back end that expects the usual code.
     - serious
     - d1 d0 = 00, 01 and 10 for D = -1, 0 and +1; reset gives 01; read at the falling edge of
       phi2.
     - residue bench reads D from d1 and d0; logic bench truth table
   * - C3
     - The logic saw only the SR latch outputs, which hold the last decision through reset, so a
       select could be asserted from a stale D while a comparator was still undecided.
     - serious
     - Each comparator brings out a decided signal (NAND of the StrongARM's precharged outputs),
       and the selects are gated by both.
     - residue bench levels near +-Vref/4 right after full-scale levels

Changes found in simulation
---------------------------

The cases below were found by simulating the whole stage on its schematics, and each changed the
plan. They are kept here with the run that now covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The 4/8 um summing-node switches (2 kohm at ss_cold mid-rail, about 5 ns with 2.2 pF) left
       up to 0.24 mV of differential voltage on the summing nodes at the end of phi1, a 1.36 mV
       residue error at ss_cold.
     - serious
     - Summing-node switches of 12/24 um (0.7 kohm).
     - residue bench at ss_cold
   * - S2
     - With cmc on the whole second-stage load (3.6 pF of gate against 60 fF of sense
       capacitance) the CM loop gain was 4 to 9 dB, the output CM sat 60 to 240 mV high after the
       lead-in at ss_hot, and the residue error at vin = +1 V was 1.16 mV.
     - serious
     - A quarter of each load on a fixed replica level and three quarters on a small cmc device,
       with its own replica for vbcm. CM loop gain 16 to 29 dB.
     - loop bench (CM loop) and residue bench at ss_hot
   * - S3
     - Phi1 shorts of a few kohm, with the Miller capacitors, made a 35 ns pole, and the output
       still read -0.12 V differential at the end of phi1.
     - moderate
     - Low-threshold shorts of about 0.3 kohm (first stage) and 0.15 kohm (outputs).
     - residue bench, every corner
   * - S4
     - A next stage that samples 1 ns before phi2 falls kicks the output 0.5 ns before the residue
       is read, a false 1.3 mV error at ff_cold.
     - moderate
     - The next-stage copy samples on the falling edge of phi2, as a copy of this stage's timing
       would, and the held-residue row checks what it holds.
     - residue bench, ``held_error_mv``
   * - S5
     - The loop bench could not break the loops of a stage whose CMFB sense inputs were joined to
       the outputs inside the core.
     - moderate
     - The core brings out the CMFB sense inputs (sensep, sensen), joined to the outputs in the
       stage, so one probe a side breaks both loops.
     - loop bench

Review of the first cut
-----------------------

The first whole stage was reviewed by reading its netlists and waveforms and by running it with
inputs of its own. The cases below changed the design or its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The gain sigma met its 0.0125 % budget row at 0.01247 %. A sigma from 40 samples has a
       standard error of about 11 %, so any change of the netlist drew again and failed the row
       about half the time.
     - serious
     - The sizing targets a predicted sigma of at most the budget divided by 1 + 2 / sqrt(78)
       (0.815 of it): six 11 x 11 um units a capacitor, 1.49 pF, an even count so that each
       capacitor is point-symmetric about the array's centre. The resized stage then showed
       0.0121 % against 0.0086 % predicted for the capacitors, the rest from the OTA's gain
       spread (see the design notes), so the first stage's common-mode sense devices were
       enlarged from 10/1 to 20/2 um: 0.0109 %.
     - known-answer tests of the margin and the sizing in ``tests/test_pelgrom.py``; mismatch
       bench, 40 samples, ``gain_sigma_budget``
   * - F2
     - A comparator that decides after phi2 has risen raised its decided flag as soon as its
       StrongARM outputs split, while its SR latch still held the last cycle's D. In a shortened
       copy of the residue bench (two levels, the earlier comparator) the stale D = -1 level
       cleared 0, 8 and 22 ps before both comparators counted as decided at tt, ff_cold and
       ss_cold, so the stale select was one gate delay from showing.
     - moderate
     - The decided flag is an and-or-invert of (sp and qb) or (sn and q), so it rises only once
       the SR latch agrees with the StrongARM outputs.
     - residue bench, last level (rst_n released 1.5 ns after phi2 rises): rows
       ``late_decision``, ``stale_select`` and ``select_margin``, with that level's residue
       and held residue inside the residue rows
   * - F3
     - Start-up was shown for the bias alone. The CMFB's clamps and the first decisions had never
       run from a dead supply.
     - moderate
     - New bench: the whole stage from a 10 us ramp of the supply, references and common mode,
       with the clocks and rst_n at full swing from the start.
     - powerup bench, row ``powerup`` (settled within 2 us of the ramp's end)
   * - F4
     - Every bench held the input still through phi1, so the level-dependent delay of the CMOS
       input switches was never seen.
     - serious
     - A full-scale sine at 15/32 of fs missed by 3.4 to 39.7 mV (ss_cold) with the CMOS
       switches, whose resistance peaks at mid-rail. The input and summing-node switches are now
       bootstrapped NMOS switches with a 0.42 pF MIM boost capacitor, 0.09 to 0.59 mV.
     - tracking bench, row ``tracking``, every corner; bootstrap bench, rows ``switch_stress`` and
       ``switch_forward_bulk``
   * - F5
     - The amplification phase's noise was integrated at the OTA outputs to 10 GHz, where the
       next stage keeps only what passes its switches onto its capacitors.
     - moderate
     - The noise is read as the differential voltage across the next stage's sampling
       capacitors (which adds that stage's own switch noise), and the phi1 sampled noise is added
       as before. It stays an estimate.
     - noise bench, stretch row ``noise``
   * - F6
     - A spare bias output fed a diode that burned 36 uW for nothing.
     - minor
     - The output and its diode are removed.
     - startup, residue and power figures
   * - F7
     - The corners never crossed: slow and cold at the high supply, fast and hot at the low
       supply, and the passives at the opposite corner to the transistors.
     - moderate
     - ``make crossing`` runs the residue, loop, startup and power-up benches there. The figures
       are in the design notes.
     - ``make crossing``, outside CI

Review of the model and the logic
---------------------------------

The cases below were found while the model, its benches, the logic and its flow were built on the
drawn core and beside the transistor logic, and each changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A planted fault that drops a Cf unit from ``cells/caparray.spice`` alone never reaches a
       simulation once the core is drawn, because every stage bench and the model's block
       simulations run on the core's extraction.
     - moderate
     - The fault turns one Cf+ unit into a dummy in both the schematic and the layout script, and
       its build redraws the core, so the core still matches and its extraction has five Cf+
       units.
     - planted fault ``cf_unit_dropped`` on the ``dnl`` row at every corner
   * - M2
     - The model's 1 - exp(-t/tau) from a time constant fitted to the settling tail leaves an
       error below 1e-9 after 45.5 ns, so it cannot carry the transistors' settling and
       finite-gain error at the read instant.
     - moderate
     - Gain, reference gain and offset are fitted to residues read at that same instant (0.5 ns
       before phi2 falls), so the error at the read instant is in the gains. tau is kept for the
       waveform and for a stage that settles slowly.
     - ``agreement`` row at tt over 32 levels
   * - M3
     - The comparators flip at +-242.5 mV at tt, not +-250 mV. An agreement level within a few mV
       of a threshold could take another D in the model and differ by 1 V.
     - moderate
     - The thresholds are measured in the model's block simulations with the ladder, and the 32
       agreement levels stay at least 23 mV from them.
     - ``agreement`` row; ``model`` bench prints both thresholds at every corner
   * - M4
     - In the RTL and in the transistor logic, q and qb of both comparators high with both decided
       flags high would assert selp and seln together and join vrefp to vrefn.
     - minor
     - None needed: the comparator's SR latch is made of NOR gates, whose outputs are never both
       high, and its decided flag needs the latch to agree with the StrongARM outputs.
     - read from ``cells/comparator.spice``; not simulated
   * - M5
     - The logic has no register, so the flow's clock gives it no timing target, and a flow that
       times only the clock period would pass a select path of any length.
     - moderate
     - A virtual clock at the sample period, and every input-to-output path held to 1 ns (the
       select target) with a 5 % derate and the loads of the switch gates, timed at the slow and
       fast libraries one at a time.
     - ``flow`` bench, rows ``setup_slack``, ``hold_slack`` and ``route_violations``, met at the
       1.60 V slow libraries once each select and complement became a cone of its own

Review of the work beyond the specification
-------------------------------------------

The stage as signed off at four corners was read again, with its netlists, layout scripts and
documents, and run with inputs of its own. The lines below are the findings that this change
closes, under the reviewer's ids, and the failures that the runs of this change showed (E1 to
E4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - ff at 95 C and 1.71 V gives the worst residue, loop gain and power of the crossings, and
       the output common mode sits 27 to 30 mV below vcm, but it is no sign-off corner.
     - serious
     - Fifth locked corner ff_hot in both configurations; ``make crossing`` keeps the other three
       crossings.
     - every row at ff_hot in the CI run of commit d333eae
   * - W2
     - The output common mode is vcm + (cmc - vbcm), so any error of the open-loop vbcm replica
       reaches the output one to one. Its single-finger devices sat outside the matched rows.
     - serious
     - A unity-gain follower holds vbcm at cmc, so the common mode settles at vcm whatever cmc the
       loads need. The replica sets only vbld. New rows ``output_cm``, ``output_cm_mismatch`` and
       ``vbcm_phase_margin``.
     - those rows in the CI run of commit d333eae; ``powerup`` at ff_hot
   * - W5
     - CI took 77 minutes on 8 cores, because ngspice evaluated the 472 extracted fingers one by
       one.
     - serious
     - The stage's benches simulate a merged copy of the extraction, one device for each group of
       parallel fingers, with known-answer tests of the merge.
     - ``tests/test_merge_extracted.py``; signoff's check of the ``extracted`` netlist against
       the schematic and Magic's capacitance; CI time in the README
   * - B1
     - After the merge, five corners of the long benches still came to about 212 CPU minutes,
       above the 200 that a 2-core machine can run within CI's limit.
     - serious
     - KLU and a 2 ns maximum step in the transient decks, which keep every window, level and
       sample. The CPU time of each bench at each corner is tabled in the design notes.
     - the CI run of commit d333eae, wall and CPU time in the README
   * - B2
     - A servo changes no device area, and its own offset reaches the output common mode one to
       one. At the replica's 8 mV sigma, the worst of 40 samples would pass 20 mV with a chance of
       about 39 %.
     - serious
     - Predicted sigma of 2.6 mV from the areas of the follower's pair and mirror and the sense
       capacitors, written in the design notes before the mismatch run.
     - ``output_cm_mismatch``, 40 samples at tt, in the CI run of commit d333eae
   * - B3
     - The replica could not be drawn in whole fingers of the OTA's width at the ratio of a tenth.
     - moderate
     - Sense devices recut into five 4 um fingers, replica at a fifth of a half in whole fingers,
       each drawn in the row of the fingers it copies.
     - LVS and DRC of the core in the CI run of commit d333eae
   * - E1
     - On the extracted core the output common mode followed the residue, 19.8 mV from vcm at
       ff_hot, because the sense node was coupled 9.4 fF more to the minus side than to the plus
       side by the track orders.
     - serious
     - Track orders mirrored about the sense node, with supply tracks between it and the
       signal tracks. The two sides now differ by 0.25 fF.
     - ``output_cm`` at every corner in the CI run of commit d333eae
   * - E2
     - The DC loop gain at ff_hot is 79.6 dB on the extracted core, below the 80 dB that the
       stretch row asks at ss_hot.
     - minor
     - None: the row is a stretch row judged at ss_hot only, and the residue rows, which the gain
       serves, hold at ff_hot.
     - ``loop`` bench at ff_hot, printed in the CI run of commit d333eae
   * - E3
     - ``signoff extract signoff/mazstage.toml core``, run by hand, writes the merged netlist over
       ``build/extracted/core.spice``, the finger-level netlist that the merge read. ``signoff
       help drawn`` says that it does so for a cell with an ``extracted`` key, so the fault was
       the project's, which kept its own netlists in that folder.
     - minor
     - ``make extract`` writes Magic's netlist to ``build/fingers/core.spice`` with ``--to`` and
       the merged copy to ``build/merged/core.spice``, and no project file lies in
       ``build/extracted/``.
     - ``tests/test_merge_extracted.py`` and ``tests/test_extracted_core.py`` on
       ``build/fingers/core.spice``
   * - E4
     - The first follower, on 3.3 uA, could not remove the kick that the refresh capacitors give
       vbcm at each phi1 while the outputs sit far from vcm. One mismatch sample that started with
       both outputs near ground read 67 mV of output common mode at its first level.
     - serious
     - Follower on 20 uA with an 8/4 um mirror. The same sample reads 16.7 mV, the tail of its
       start-up, and the worst of the 40 samples in the CI run of commit d333eae is 11.1 mV.
     - ``output_cm_mismatch`` in the CI run of commit d333eae

Review of overload and reset
----------------------------

The stage was then taken beyond its input range and through a reset released at any instant. The
lines below close the reviewer's findings W3, W4, B4 and B6, and the failures that the runs of
this change showed (E5 to E7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W3
     - No bench applied an input beyond +-1 V, the bootstrap bench stepped its input only from 0.4
       to 1.4 V with 1917 of the 1950 mV rating used at ff_cold, and the model never clipped.
     - moderate
     - Overload levels of +-1.2 V in the residue staircase, each followed by the largest D = 0
       residue of its sign. Bootstrap bench inputs to 0.3 and 1.5 V, which the switch holds
       unchanged (least margin 25.5 mV, xshield at ss_cold). The model clips its residue at a
       swing measured on the transistors at each corner, and the pipeline bench converts a list
       of inputs for a no-wrap test.
     - ``overload_recovery``, ``switch_stress`` and ``switch_forward_bulk`` at five corners;
       ``tests/test_model.py`` (end codes and sweeps from -1.2 to +1.2 V)
   * - W4
     - cclk was NOR(phi1e, rstb). A release of rst_n in the middle of phi2 made the comparators
       latch on the input of that instant and move the selects during amplification.
     - moderate
     - A register set on the rise of phi1e and cleared while rst_n is low replaces rst_n inside
       the logic, in the RTL and in the transistors. The first decision after a release is taken
       as phi1e falls, after a whole phi1. An assertion stays asynchronous, and the datasheet says
       what it does.
     - ``reset_release`` (RTL and transistors, eight phases, five corners); the old function in a
       copy counts 30 late decisions (``tests/test_release.py``)
   * - B4
     - The rows ``late_decision``, ``stale_select`` and ``select_margin`` were forced by a release
       of rst_n in the middle of phi2, which the synchronised release removes.
     - serious
     - A short bench of the comparators, ladder, logic and clock drivers, in which only the logic's
       phi1e pin (and so the comparators' clock) falls 1.5 ns after phi2 has risen. The residue
       bench keeps phases that do not overlap. Nothing was added to the product.
     - the three rows on ``benches/select_timing.sp`` at five corners
   * - B6
     - The truth-table bench, the comparison of every state and the flow's constraints rested on
       a combinational block.
     - moderate
     - Vectors run as one sequence from a reset, covering every input state in each state of the
       register (768 steps in the RTL and the comparison, 192 with complementary comparator
       outputs on the transistors). The SDC puts a clock on phi1e and times the clear's
       recovery and removal against it.
     - ``logic_gates`` at five corners, ``logic_bench`` and ``logic_match`` at tt, the flow's
       slack and violations
   * - E5
     - After the model's readers moved to the shared table reader, the settling time constant
       came back as a NumPy float, and the parameter file read ``np.float64(2.01)``, which Icarus
       rejects. The model and agreement benches failed at every corner.
     - serious
     - The parameter file is written from plain floats, and a test reads a parameter file written
       from NumPy values.
     - ``tests/test_model.py``; ``dnl`` and ``model_agreement``
   * - E6
     - With phi1e declared as a clock, the flow's clock-tree builder stopped on signal 11 while
       following phi1e through the comparator clock gate. Given phi1e as its net, it put two
       buffers into the 1 ns path from phi1e to cclk.
     - moderate
     - The flow builds no tree. phi1e clocks one register, and the buffers that drive it are the
       stage's clock drivers. The hold repair then put a delay gate on rst_n to meet removal.
     - ``setup_slack``, ``hold_slack`` and ``route_violations`` in the flow bench
   * - E7
     - At +-1.2 V the common-mode loop lost its gain with one output near the supply, and the
       refresh capacitors carried the sag into the sense capacitors. The level after the second
       overload read 34.5 mV from vcm at ff_hot (limit 20).
     - serious
     - A second refresh pair, charged in phi2 and shared in phi1 while the outputs are shorted,
       takes the sag out before the next phi2. The core was redrawn with it.
     - ``output_cm`` at every corner (the levels after the overloads count); LVS and DRC of the
       core

Review of power-down
--------------------

The stage then got a power-down pin. The lines below close the reviewer's finding B5, the
failures that the runs of this change showed (E8 to E11) and a later finding in the documents (D1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B5
     - Power-down by a NOR in the clock drivers holds p1, p1e and p2 high together, which joins
       each input to vcm through the sampling switch and the vcm select (0.5 to 1 mA a side), and a
       current row on VDD alone would not see it.
     - serious
     - The first stage of each phase chain is a NAND with the held power-down's complement, so
       every phase is low and every switch of the signal path open, except the vcm selects. The
       level of every phase net in power-down is listed in the design notes. The bias, OTA,
       replica, ladder current and comparator clock are off, and both outputs sit at VDD. The
       current row sums the magnitudes of the currents from VDD, vrefp, vrefn, vcm and both
       inputs with a full-scale input of either sign.
     - ``pd_current_tt`` and ``pd_current`` on ``benches/powerdown.sp``; the planted fault
       ``bias_running_in_power_down`` fails ``pd_current``
   * - E8
     - The held power-down latch, released only by phi2, has two solutions at an operating point
       with phi2 low. The model bench's deck found the held one, the stage was still waking at its
       first level, and the fitted gain of 1.56 gave a DNL of 1 LSB at tt.
     - serious
     - A low rst_n releases the held level too, and every stage bench starts in reset. The model
       carries the same release.
     - ``dnl`` and the residue rows at five corners; ``tests/test_model.py`` (the model through a
       power-down pulse)
   * - E9
     - With pd ORed inside the vcm select's cone, the routed logic's setup slack fell to
       -0.012 ns at the slow library.
     - moderate
     - phi2 | pd and run & ~pd are formed ahead of the unchanged cone, and the paths from pd are
       held to the period, since pd falls in the stage only as phi2 rises.
     - ``setup_slack``, ``hold_slack`` and ``route_violations``
   * - E10
     - The first ladder switches (2/0.15 and 1/0.15 um) moved a threshold by about 2.5 mV.
     - minor
     - 8/0.15 um at vrefp and 2/0.15 um at vrefn, about 0.5 to 1 mV.
     - ``comparator`` bench's threshold error, printed at every corner
   * - E11
     - The model bench's comparator staircase read its first step from the operating point, whose
       decision lacks the kick of an earlier precharge on the ladder's taps. At ff_cold it read
       high 12.5 mV below the threshold, and the bench stopped on a double flip.
     - minor
     - The staircase holds its first step for two periods before the periods that it reads.
     - ``dnl`` at ff_cold; ``tests/test_model.py`` (the staircase's lead)
   * - D1
     - The documents gave the power-down current as a bound for any use, and called the next
       stage's copy half-size.
     - minor
     - Conditions and load stated as benched.
     - ``pd_current`` only; no bench asserts pd while converting

The logic benches now run 1536 steps in the RTL and the comparison and 384 on the transistors,
because pd and rst_n each need a segment in which they clear a set register.

Review of the sign-off cost
---------------------------

Before more of the stage is drawn, the sign-off was brought down in CPU time. A reviewer read the
landed stage of commit 35647a5 with the plan of the remaining blocks, and found R1 to R6; the ids
are that reviewer's second series. R3, R4 and R6 bear on this change. R1, R2 and R5 close with
the drawing of the blocks and the routed logic. The lines T1 to T8 are the cases that the runs of
this change showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3
     - A third of the CI run's 383 CPU minutes on the slower machine is still 64 minutes on two
       cores, and drawing the rest of the stage could add 1.5 to 2.6 times to every stage bench.
     - serious
     - Each deck sets its own charge tolerance, stepping and step limit, the mismatch run ends at
       its last read, and the logic's fault reruns the RTL alone. One period of the stage was
       timed with ``.option acct``, and the cost of a drawn block was measured as the core's
       extraction against its schematic under the same options.
     - the table per bench and the projection in the design notes; CI's CPU time in the README
   * - R4
     - The faults ``bias_running_in_power_down`` and ``bias_startup_open`` patch only
       ``cells/bias.spice``. Once the bias is drawn, the benches simulate the extraction of the
       unpatched layout, and both faults escape.
     - serious
     - None in this change, which draws no block. The change that draws the bias makes each fault
       on a drawn cell patch its layout script too and rebuild the layout and its extraction, as
       ``cf_unit_dropped`` does.
     - pending with the drawing of the bias
   * - R6
     - One commit on one idle machine took 36 s in the morning and 49 to 54 s later that day, so a
       single baseline run cannot show a factor of three.
     - moderate
     - The old and new commits ran every long bench at tt in four rounds, alternately, and the
       ratios stand beside those of ngspice's timepoints, which no machine changes.
     - the table per bench in the design notes; the ratios in the README
   * - T1
     - A charge tolerance of 1e-12 C in the model's comparator deck misplaced decisions up to
       12.5 mV from the threshold.
     - serious
     - That deck, the comparator and the select timing decks keep the default tolerance. The
       stage decks keep the floor, where the 250 mV redundancy absorbs it and every residue figure
       is taken against the decision made.
     - ``threshold_hi_mv`` and ``threshold_lo_mv`` of the model bench at five corners, equal to
       those of the CI run of 127de6e
   * - T2
     - With the floor and a 2 ns step limit the model's settling fit read 2.73 ns at tt, against
       1.99 ns before, since the tail held a point every 1 to 2 ns.
     - moderate
     - The parameter run takes a 0.5 ns step limit (2.02 ns at tt, 1.91 ns at reltol 1e-5); the
       agreement run keeps 2 ns.
     - ``tau_ns`` of the model bench at five corners in the CI run
   * - T3
     - At a floor of 1e-12 C the mismatch bench's offsets moved by up to 1.2 mV sample by sample
       (sample 2 read 1.65 mV against 0.46 mV), and the offset sigma from 1.41 to 1.60 mV. The
       summing-node switches' injected charge sets the offset, and no mid-scale level removes it
       there.
     - serious
     - The mismatch deck takes a floor of 1e-13 C, at which six samples' offsets moved by at most
       0.07 mV.
     - ``offset_sigma`` and the 40 samples compared one by one with those of the old commit
   * - T4
     - At a floor of 1e-12 C the tracking error at ss_hot read 0.894 mV against 0.650 mV, and at
       3e-13 C the figure at tt read 0.399 mV against 0.244 mV, since each sample's instant moved.
     - serious
     - The tracking deck takes a floor of 1e-13 C (0.650 and 0.244 mV).
     - ``tracking`` at five corners
   * - T5
     - At a floor of 1e-12 C the output common mode at ff_cold read 6.78 mV against 7.99 mV, and
       the wake-up at ff_cold took one period more.
     - moderate
     - The residue and power-up decks take a floor of 3e-13 C (7.91 mV, and the wake-up of the
       old commit).
     - ``output_cm`` and ``wakeup`` at five corners
   * - T6
     - A two-period lead-in in the mismatch deck moved sample 10's gain from 1.99987 to 2.00061.
     - moderate
     - The lead-in stays at three periods, and only the period after the last read goes.
     - the 40 samples compared one by one with those of the old commit
   * - T7
     - The floor in the power-down deck moved the current from 0.126 to 0.083 uA, and a 0.5 ns
       step limit in the comparator deck the decision time at ss_cold from 1.25 to 1.16 ns.
     - minor
     - Both decks keep their options.
     - ``pd_current`` and ``comparator_decision`` at five corners
   * - T8
     - Device bypass moved sample 23's gain by 2e-5, a floor of 1e-11 C the output common mode by
       5.3 mV, and smooth clock sources without breakpoints the output common mode to 16.2 mV.
     - minor
     - None of the three is used.
     - the residue and mismatch runs at tt named in the design notes
