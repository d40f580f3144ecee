mazstage datasheet
==================

mazstage is the first stage of a 10-bit pipelined ADC on SKY130. It is a fully differential
1.5-bit multiplying DAC (MDAC) that samples a +-1 V differential input at 10 MS/s, resolves a
three-level decision D with two StrongARM comparators, and amplifies the residue 2 vin - D Vref
by two with a two-stage OTA in a flip-around array of ``cap_mim_m3_1`` capacitors. The array is
sized by Pelgrom's law from an error budget. The OTA, its common-mode feedback and the array form
the core, which is drawn in Magic, and every stage figure below is simulated on the core's
extracted netlist unless it says otherwise.

Block diagram
-------------

::

                vinp vinn                      vrefp vrefn
                  |    |                          |    |
         +--------+----+--------+            +----+----+----+
         | input switches (p1)  |            |    ladder    |
         +----------+-----------+            +------+-------+
                    |                               | thresholds +-Vref/4
     vcm --(p1e)--+ | bottom plates                 v
                  | v                        +---------------+
     +------------+------------------+       | comparator x2 |<-- cclk
     | core                          |       +-------+-------+
     |  caparray Cs+ Cf+ Cs- Cf-     |               | q, decided
     |      | summing nodes          |       +-------v-------+
     |      v                        |       |     logic     |--> d1 d0
     |     ota ----+---> voutp voutn |       +-------+-------+
     |      ^      |                 |   selp selz seln (phi2, decided)
     |     cmfb <--+  vbcm follower  |               |
     +------^------------------------+     reference switches: Cs bottom
            | ib                           plates to vrefp, vcm or vrefn
          bias            clkbuf: phi1 phi1e phi2 pd -> p1 p1e p2, complements, held pd

While phi1 is high the bottom plates of Cs and Cf track the input through bootstrapped NMOS
switches and the summing nodes are held at vcm. The summing-node switches open as phi1e falls,
1 ns before phi1, so their charge injection does not depend on the signal, and the comparators
latch on the same edge. While phi2 is high, Cf closes the loop from each output and Cs is switched
to vrefp, vcm or vrefn once both comparators have decided. The residue is valid at the end of phi2
and is held on the next stage's sampling capacitors as phi2 falls.

Blocks
------

Each block is a SPICE subcircuit in ``cells/``, in the file of its name.

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - ``bias``
     - beta multiplier with a res_high_po resistor and a start-up leg that turns off, one sink of 22.8 uA at tt (15.3 to 32.8 uA over the corners), held at zero current in power-down
   * - ``ota``
     - folded-cascode first stage on an nfet_01v8_lvt pair with local CM control, common-source second stage, Miller compensation with a nulling resistor, phi1 shorts on both stages, a unity-gain follower that holds vbcm at cmc, and eight small devices that switch it off in power-down
   * - ``cmfb``
     - switched-capacitor CMFB, 50 fF sense capacitors and two 150 fF refresh pairs a side, one shared in phi2 and one in phi1
   * - ``caparray``
     - Cs+, Cf+, Cs- and Cf-, each six 11 x 11 um ``cap_mim_m3_1`` units, and a ring of 24 dummies
   * - ``core``
     - ota, cmfb and caparray, drawn as one block; its CMFB sense inputs are pins of their own
   * - ``switches``
     - input and summing-node switches (bootstrapped), feedback and reference switches
   * - ``bootstrap``
     - NMOS sampling switch whose gate is held about 0.9 VDD above its input by a 0.42 pF MIM boost capacitor, used for the input and summing-node switches
   * - ``tgate``, ``tgate_lvt``
     - CMOS transmission gates sized by parameters
   * - ``comparator``
     - StrongARM with a signal pair and a threshold pair, SR latch and a decided output that rises once the latch agrees with the StrongARM
   * - ``ladder``
     - res_high_po string of about 0.7 Mohm with taps at 1.025 and 0.775 V, opened at both ends in power-down
   * - ``logic``
     - static gates for the encoder, the gated reference selects and the comparator clock, and one register that synchronises the release of rst_n and of power-down to phi1e
   * - ``clkbuf``
     - NAND and inverter chains for the true and complement phase drives, which hold every phase low in power-down, and the latch that holds power-down until phi2 rises
   * - ``mdac``
     - the whole stage

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - vinp, vinn
     - input
     - differential input, each side 0.9 +- 0.5 V, overload to 0.3 and 1.5 V without harm
   * - vrefp, vrefn, vcm
     - input
     - references 1.4 V and 0.4 V, common mode 0.9 V
   * - phi1, phi1e, phi2
     - input
     - sample, early sample and amplify phases
   * - rst_n
     - input
     - active low and asynchronous, holds the comparators in reset and forces D = 0; released at the next rise of phi1e
   * - pd
     - input
     - power-down, active high and asynchronous, 1.8 V logic; released at the next rise of phi2, or at once while rst_n is low
   * - voutp, voutn
     - output
     - residue, valid from the end of phi2 until phi1 rises
   * - d1, d0
     - output
     - decision code, read at the falling edge of phi2

.. list-table::
   :header-rows: 1

   * - D
     - d1 d0
     - Cs+ bottom plate in phi2
     - Cs- bottom plate in phi2
   * - -1
     - 00
     - vrefn
     - vrefp
   * - 0
     - 01 (also in reset and in power-down, until the first decision after the release)
     - vcm
     - vcm
   * - +1
     - 10
     - vrefp
     - vrefn

The digital correction adds the codes of successive stages with an overlap of one bit. With
b = 2 d1 + d0 (0, 1 or 2) for each of eight 1.5-bit stages and a 2-bit flash code f at the end,
the output code is the sum of b_i 2^(9 - i) over the stages plus f, limited to 0 to 1023.

Timing
------

.. image:: timing.png
   :alt: phi1, phi1e, phi2 and rst_n over the first two periods

The period is 100 ns at 10 MS/s. The timing diagram is drawn by ``python3 -m mazstage.plots
timing``.

.. list-table::
   :header-rows: 1

   * - edge or interval
     - time in the period
   * - phi1 and phi1e rise
     - 0 ns
   * - phi1e falls, comparators latch, summing nodes open
     - 45 ns
   * - phi1 falls, input switches open
     - 46 ns
   * - phi2 rises
     - 50 ns (4 ns after phi1 falls)
   * - phi2 falls, next stage samples, d1 d0 are read
     - 96 ns (4 ns before phi1 rises)
   * - rst_n released
     - any instant; the benches release it at 98 ns of the first period
   * - first decision after a release
     - the fall of phi1e that follows the next rise of phi1e (145 ns in the benches)
   * - pd released
     - any instant; the phases resume at the next rise of phi2
   * - first decision after pd falls
     - the fall of phi1e that follows the first whole phi1 after that rise of phi2

Each phase is driven with 0.1 ns edges through 100 ohm in the testbenches. A reference select is
asserted only while phi2 is high and both comparators have decided in the same period, so a
comparator that decides after phi2 has risen delays the select and never passes on the last
period's D. The bench ``benches/select_timing.sp`` shows it on the comparators, the ladder, the
logic and the clock drivers: after a level that decides D = -1, the logic's phi1e pin alone falls
1.5 ns after phi2 has risen, and the next level decides D = +1 late (``late_decision``,
``stale_select`` and ``select_margin``).

A register in the logic, set on the rise of phi1e and cleared while rst_n is low, stands for
rst_n inside the stage. A release of rst_n therefore takes effect at the next rise of phi1e, and
the first decision is taken as that phi1e falls, after a whole phi1, whatever the instant of the
release. An assertion acts at once. The conversion in progress is then invalid: the comparators
are reset, d1 d0 read 01, and in phi2 the vcm select joins the Cs bottom plates to vcm, so the
residue of that period is not 2 vin - D Vref. The ``reset_release`` row counts the decisions
taken at any other instant over releases at eight phases of the period.

An input beyond the +-1 V range is an overload. The stage decides D = +1 or -1 and amplifies
2 vin - D Vref, which reaches 1.4 V at +-1.2 V and does not clip there at any corner. The level
that follows an overload is converted to the residue rows' accuracy (``overload_recovery``). The
inputs must stay within 0.3 and 1.5 V: the bootstrapped switch holds its 1.95 V rating there with
25.5 mV to spare at ss_cold, and about 0.9 mV of that goes for each mV beyond 1.5 V.

Modes
-----

rst_n and pd set one of three modes. The currents are from the CI run named under Performance,
except the one in reset, which a scratch copy of the residue deck with rst_n held low measured
over 0.4 us at tt (3.15 mW against 3.16 mW converting, at commit dfbc3d8 on the extracted core).

.. list-table::
   :header-rows: 1

   * - mode
     - pins
     - what the stage does
     - current
     - back to conversion
   * - conversion
     - rst_n high, pd low
     - samples, decides and amplifies every period
     - 1.75 mA from VDD at tt (3.16 mW, the power row)
     - -
   * - reset
     - rst_n low, pd low
     - bias, OTA and clock drivers run, comparators held in precharge, d1 d0 read 01, Cs to vcm in
       phi2
     - 1.75 mA from VDD at tt, as in conversion
     - first decision at the fall of phi1e after the next whole phi1
   * - power-down
     - pd high
     - bias, OTA, replica, ladder current, comparator clock and clock drivers off; every switch of
       the signal path open except the vcm selects; voutp and voutn at VDD; d1 d0 read 01
     - 0.126 uA at tt and 5.76 uA at ff_hot, the most of the five corners, with pd high from
       power-up and the next stage idle. Asserted during conversion, pd can leave the stage drawing
       more.
     - wake-up at most 0.873 us after pd falls

The planted fault ``tests/faults/bias_running_in_power_down.patch`` ties off the bias cell's four
power-down devices, and the power-down bench then reads 69.0, 47.1, 67.5, 71.0 and 104.9 uA at tt,
ss_cold, ss_hot, ff_cold and ff_hot in the same CI run, which fails ``pd_current``.

An assertion of pd acts at once, and the conversion in progress is lost. Its release is held
until the next rise of phi2, which runs with the logic's register still clear, so that phi2 reads
D = 0 and joins Cs to vcm. The register is set by the whole phi1 that follows, and the first
decision is taken as it ends. The wake-up time runs from the fall of pd until the output common
mode stays within 20 mV of vcm and a known level's residue within 1.5 mV. Conversions after the
first one read their input's decision (``wake_code``). A low rst_n releases a held power-down at
once, but never overrides pd itself. The clocks may run or stop in power-down, and must run for
the stage to wake.

The power-down current is the sum of the magnitudes of the average currents from VDD, vrefp,
vrefn, vcm and both inputs, with the clocks running, a full-scale input of either sign, rst_n high
and pd high from power-up. The power-down bench loads each output with 0.5 pF and no next stage,
so nothing switches on the outputs. A stage powered down while it converts can draw more. A next
stage that keeps sampling draws current from VDD through the outputs, which power-down holds at
VDD. The current is also higher at the top of the supply range on fast silicon when hot than at
ff_hot, which runs at 1.71 V. No bench of the project measures these three cases.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 95 C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.71 V
     - 95 C
     - low

The references reach the stage through 25 ohm lines, the input through 50 ohm a side and the
supply through 0.5 ohm. The output drives a copy of the next stage's sampling network (ten 7 x 7
um ``cap_mim_m3_1`` units a side, about a third of this stage's Cs + Cf, and its two comparators).

Performance
-----------

Every row of the specification and every row that the design adds is given at each corner where it
is judged. A cell gives the figure on the extracted core, then on the schematics, and for the
model's rows the figure of the real-number model with its parameters from the extracted core,
then with its parameters from the schematics. The extracted figures and the model's first figures
come from the CI run on a fresh clone of commit 4844fb1 (``bash .ci/run``, 606 s wall and
3753 s of CPU), whose stage and core sign-offs both ended SIGNOFF PASS at the five corners. The
extracted core is simulated as its merged netlist. The schematic figures come from ``signoff sim
signoff/mazstage.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0``,
one bench at a time, on the circuits of commit fc58eb7 (the later commits hold rst_n low in the
held analyses of the loop and noise benches and change no circuit), and the schematic mismatch figures from a 40-sample run of a scratch copy of
the mismatch deck whose two first-stage probes name the schematic's hierarchical nodes. The
benches of the comparators, the ladder, the logic, the clock drivers and the switch hold no part
of the core, so both of their figures come from the same netlist. Each figure is the worst over the levels and samples. Where a row is judged at
fewer corners (power, loop gain), the other corners give the figure that its bench printed there.

.. list-table::
   :header-rows: 1
   :widths: 14 24 12 9 9 9 9 9 5

   * - row
     - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - bench
   * - ``function_tt``, ``function``, ``residue_error``
     - residue error (mV)
     - at most 1.95, and 1.5
     - 0.173 / 0.137
     - 0.106 / 0.0866
     - 0.153 / 0.119
     - 0.195 / 0.161
     - 0.23 / 0.192
     - residue
   * - ``residue_error_pos``
     - residue error at D = +1 levels (mV)
     - at most 1.5
     - 0.173 / 0.137
     - 0.106 / 0.0866
     - 0.153 / 0.115
     - 0.195 / 0.161
     - 0.23 / 0.192
     - residue
   * - ``residue_error_neg``
     - residue error at D = -1 levels (mV)
     - at most 1.5
     - 0.172 / 0.135
     - 0.101 / 0.0823
     - 0.15 / 0.119
     - 0.193 / 0.16
     - 0.227 / 0.19
     - residue
   * - ``held_residue``
     - residue held on the next stage (mV)
     - at most 1.5
     - 0.149 / 0.138
     - 0.209 / 0.199
     - 0.138 / 0.132
     - 0.226 / 0.136
     - 0.165 / 0.145
     - residue
   * - ``late_decision``
     - late decision after phi2 rises (ns)
     - at least 1
     - 2.25 / 2.25
     - 2.46 / 2.46
     - 2.48 / 2.48
     - 2.08 / 2.08
     - 2.21 / 2.21
     - select_timing
   * - ``stale_select``
     - stale select time (ns)
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - select_timing
   * - ``select_margin``
     - select margin (ns)
     - at least 0.1
     - 0.211 / 0.211
     - 0.284 / 0.283
     - 0.27 / 0.269
     - 0.17 / 0.17
     - 0.201 / 0.2
     - select_timing
   * - ``overload_recovery``
     - residue error at the levels after a +-1.2 V overload (mV)
     - at most 1.5
     - 0.173 / 0.113
     - 0.0244 / 0.0683
     - 0.0484 / 0.0466
     - 0.188 / 0.127
     - 0.22 / 0.163
     - residue
   * - ``power``
     - power at 10 MS/s (mW)
     - at most 6 at tt
     - 3.16 / 3.17
     - 1.67 / 1.67
     - 2.86 / 2.86
     - 3.47 / 3.48
     - 4.6 / 4.62
     - residue
   * - ``tracking``
     - tracking error, 4.7 MHz sine (mV)
     - at most 1.5
     - 0.244 / 0.238
     - 0.299 / 0.3
     - 0.65 / 0.587
     - 0.112 / 0.0811
     - 0.344 / 0.321
     - tracking
   * - ``phase_margin``
     - loop phase margin (deg)
     - at least 60
     - 73.2 / 81.6
     - 79.7 / 90.3
     - 80.5 / 89.5
     - 66.0 / 73.9
     - 68.6 / 76.7
     - loop
   * - ``cm_phase_margin``
     - CM loop phase margin (deg)
     - at least 45
     - 101 / 101
     - 94.7 / 96.2
     - 97.7 / 98.6
     - 104 / 104
     - 106 / 106
     - loop
   * - ``output_cm``
     - output common mode from vcm at the read instants, worst level (mV)
     - at most 20
     - 5.47 / 4.82
     - 10.7 / 7.67
     - 6.71 / 7.13
     - 7.91 / 6.41
     - 17.5 / 17.4
     - residue
   * - ``output_cm_mismatch``
     - output common mode from vcm, worst level and worst of 40 samples (mV)
     - at most 20
     - 11.0 / 8.32
     -
     -
     -
     -
     - mismatch
   * - ``vbcm_phase_margin``
     - vbcm follower phase margin (deg)
     - at least 60
     - 92.1 / 93.7
     - 97.3 / 102
     - 97.2 / 99.4
     - 88.0 / 88.7
     - 90.2 / 91.5
     - loop
   * - ``loop_gain``
     - DC loop gain (dB)
     - at least 80 at ss_hot (stretch)
     - 93.1 / 93.5
     - 97.0 / 97.3
     - 91.1 / 91.5
     - 93.2 / 93.9
     - 79.6 / 80.1
     - loop
   * -
     - loop unity-gain frequency (MHz)
     -
     - 97.0 / 110
     - 75.6 / 85.7
     - 77.9 / 88.0
     - 128 / 149
     - 114 / 132
     - loop
   * - ``startup``
     - bias start-up after the ramp (us)
     - at most 2
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - startup
   * -
     - bias core current (uA)
     -
     - 22.8 / 22.8
     - 15.3 / 15.3
     - 22.2 / 22.2
     - 23.5 / 23.5
     - 32.8 / 32.8
     - startup
   * - ``powerup``
     - whole-stage power-up, settled after the ramp (us)
     - at most 2
     - 0.0955 / 0.0955
     - 0.0955 / 0.0955
     - 0.0955 / 0.0955
     - 0.0955 / 0.0955
     - 0.0955 / 0.0955
     - powerup
   * - ``wakeup``
     - wake-up after a power-down pulse, settled after pd falls (us)
     - at most 2
     - 0.672 / 0.672
     - 0.873 / 0.873
     - 0.772 / 0.772
     - 0.672 / 0.672
     - 0.672 / 0.672
     - powerup
   * - ``wake_code``
     - conversions after the first one after pd falls whose code is wrong
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - powerup
   * - ``pd_current_tt``, ``pd_current``
     - current in power-down, pd high from power-up, clocks running, full-scale input, next stage
       idle (uA)
     - at most 2 at tt, and 50
     - 0.126 / 0.129
     - 0.0859 / 0.0869
     - 0.196 / 0.196
     - 0.0972 / 0.0981
     - 5.76 / 5.76
     - powerdown
   * - ``noise``
     - input-referred noise, estimate (mV)
     - at most 0.2 (stretch)
     - 0.164 / 0.159
     - 0.0931 /
     - 0.145 / 0.14
     - 0.173 / 0.171
     - 0.198 / 0.191
     - noise
   * - ``comparator_decision``
     - comparator decision time (ns)
     - at most 2
     - 0.622 / 0.622
     - 1.25 / 1.25
     - 0.839 / 0.839
     - 0.488 / 0.488
     - 0.652 / 0.652
     - comparator
   * - ``reset_release``
     - decisions away from a fall of phi1e, rst_n and pd released at eight phases, RTL and transistors
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - reset_release
   * - ``logic_gates``
     - transistor logic truth-table failures
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - logic_gates
   * - ``switch_stress``
     - switch stress, held (mV)
     - at most 1950
     - 1877 / 1877
     - 1924 / 1924
     - 1876 / 1876
     - 1919 / 1919
     - 1778 / 1778
     - bootstrap
   * - ``switch_forward_bulk``
     - switch forward bulk bias (mV)
     - at most 300
     - 143 / 143
     - 127 / 127
     - 144 / 144
     - 167 / 167
     - 155 / 155
     - bootstrap
   * - ``dnl``
     - DNL of the 10-bit pipeline, model (LSB)
     - at most 0.5
     - 0.0312 / 0.0312
     - 0.0312 / 0
     - 0.0312 / 0.0312
     - 0.0625 / 0.0312
     - 0.0938 / 0.0626
     - model
   * -
     - INL of the 10-bit pipeline, model (LSB)
     -
     - 0.0312 / 0.0312
     - 0.0202 / 0
     - 0.0312 / 0.0312
     - 0.0431 / 0.0312
     - 0.0625 / 0.0494
     - model
   * -
     - missing codes, model
     -
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - model
   * - ``model_agreement``
     - model residue against the transistors, 32 levels (mV)
     - at most 0.4 at tt
     - 0.00658 / 0.0188
     -
     -
     -
     -
     - agreement
   * - ``logic_bench``
     - RTL truth-table failures
     - 0 at tt
     - 0
     -
     -
     -
     -
     - logic
   * - ``reset_test``
     - unknown outputs after reset
     - 0 at tt
     - 0
     -
     -
     -
     -
     - logic
   * - ``logic_match``
     - RTL outputs that differ from the transistor logic
     - 0 at tt
     - 0
     -
     -
     -
     -
     - logic_match
   * - ``setup_slack``
     - worst setup slack of the routed logic (ns)
     - at least 0
     - 0.0523
     -
     -
     -
     -
     - flow
   * - ``hold_slack``
     - worst hold slack of the routed logic (ns)
     - at least 0
     - 0.102
     -
     -
     -
     -
     - flow
   * - ``route_violations``
     - violations after detailed routing
     - 0
     - 0
     -
     -
     -
     -
     - flow

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis
and its devices are silent in a transient. It adds the sampled kT/C noise of phi1 and the
amplification phase's noise read across the next stage's sampling capacitors.

Mismatch, 40 samples at tt with fixed seeds:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - extracted
     - schematic
   * - ``gain_sigma``, ``gain_sigma_budget``
     - sigma of stage gain / gain
     - at most 0.08 %, and 0.0125 %
     - 0.0095 %
     - 0.0083 %
     - ``offset_sigma``
     - input-referred offset sigma (mV)
     - at most 2.5
     - 1.41
     - 1.4
   * - ``first_stage_range``
     - first-stage differential at the end of phi1, worst sample (mV)
     - at most 300
     - 0.528
     - 0.571
     - ``output_cm_mismatch``
     - output common mode from vcm, worst level of the worst sample (mV)
     - at most 20
     - 11.0
     - 8.32

The schematic mismatch figures come from ``signoff sim signoff/mazstage.toml mismatch --corner tt
--schematic --samples 40`` on a scratch copy of the mismatch deck whose two first-stage probes
name the schematic's hierarchical nodes (``xdut.xcore.xota.o1p`` for the extracted net
``xota_o1p``), because the deck probes the flat extracted netlist.

.. image:: residue_error.png
   :alt: residue error against vin at the five corners

The residue error is read 0.5 ns before phi2 falls at 40 levels over +-1 V, less the error at
mid-scale, against 2 vin - D Vref with the stage's own D. Two more levels at +-1.2 V overload
the stage, and the residue and output common-mode rows leave them out. Each is followed by a
level 5 mV inside a threshold, which the ``overload_recovery`` row judges on its own as well. The
plot is drawn by ``make plots`` from the residue bench's samples of the same CI run, the overload
levels left out.

.. image:: loop_gain.png
   :alt: loop gain and phase of the amplification phase at the five corners

The loop is broken at both outputs by Middlebrook's double injection, with the switches held in
the amplification phase and the operating point taken from a transient to the end of phi2. The
plot is drawn by ``make plots`` from the loop bench's curves of the same CI run.

Power and area
--------------

The stage draws 3.16 mW at tt (10 MS/s, 1.8 V, 27 C), measured from the supply over the
residue bench, against a limit of 6 mW, and 4.60 mW at most, at ff_hot. In power-down it draws
0.126 uA at tt and 5.76 uA at ff_hot, the most of the five corners, with pd high from power-up and
the next stage idle. Asserted during conversion, pd can leave the stage drawing more, and the
current is higher at the top of the supply range on fast silicon when hot (see Modes). The drawn
core is 253.6 x 263.3 um (66757 um2). The bias, comparators, ladder, logic, clock buffers and
switches are not drawn.

Capacitor sizing
----------------

The unit mismatch of ``cap_mim_m3_1`` is measured on the PDK's mismatch models by the direct
mismatch method of "Matching Properties of Femtofarad and Sub-Femtofarad MOM Capacitors" (IEEE
Transactions on Circuits and Systems I, 2016, Sections II and III), and fitted to Pelgrom's law on
the actual capacitor area (Section IV-D). Each matched pair is switched in alone and its charge is
read. The readings are averaged and corrected for the instrument noise, and sigma(dC/C) = K_pair /
sqrt(A) is fitted over three unit sizes. The budget allows sigma(eps) = 0.0222 % for a 0.5 mV
3-sigma ratio share at 0.75 V, and sigma(eps) = K_pair / sqrt(2 N A) sets the unit count.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - fitted K_pair
     - 0.6717 +- 0.0197 % um (PDK: sqrt(2) x 0.47 = 0.6647 % um)
   * - unit
     - 11 x 11 um, 6 units for each of Cs+, Cf+, Cs- and Cf-
   * - Cs = Cf
     - 1.492 pF per side
   * - sigma(eps)
     - 0.0174 % (target 0.0181 %, budget 0.0222 %)
   * - 3-sigma ratio error at 0.75 V
     - 0.391 mV
   * - kT/C noise of the sample
     - 53 uV

The figures were printed by ``python3 -m mazstage.pelgrom run --section tt_mm --seed 1``. The
target is the budget divided by 1 + 2 / sqrt(78), so that a 40-sample estimate of the gain sigma
stays under the budget two standard errors out. With the plain ``tt`` section, which carries no
mismatch, the fit stops with an error that names the cause.

Stage model
-----------

``model/mdac_stage.sv`` is a real-number SystemVerilog model of the stage. It samples vin as phi1e
falls, decides D with two comparators at their measured thresholds, and drives the residue
G vin - Gd D Vref + Vos, limited to +-swing, toward its value as 1 - exp(-t/tau) from the rise of
phi2, held until phi1 rises. G is 1 + Cs/Cf and Gd is Cs/Cf, each with the loop's error. The logic around it is
``rtl/mdac_logic.sv``. The model also carries the clock drivers' power-down: pd sets a held level
that the next rise of phi2 or a low rst_n releases, its phases and the logic's pd follow that
level, and in power-down the residue is zero (both outputs at VDD) and the sampled charge is lost.
The model wakes at once. Its known-answer test in ``tests/test_model.py`` runs it through a pulse
that rises in phi2 and falls in phi1 (``benches/model_power_down_tb.sv``).

The command bench ``model`` takes the parameters from block simulations at the same corner, on
the extracted core. The whole stage is simulated at seven levels (-0.6 to +0.6 V). G and Vos are
fitted to the five D = 0 levels, Gd to the two outer ones, and tau is the time from 10 % to 1 % of
the residue's step in phi2, over ln 10, the slowest of the levels that step by 0.2 V or more. Two
overload levels at +-1.2 V follow, which no fit uses. A residue that falls more than 1 mV short
of its line there would be the swing. It never does, so the run ends with four saturation levels
(+-1.0 and +-1.2 V) with both references moved to vcm, where the residue asks for 2 vin, and the
swing is the smaller magnitude reached at +-1.2 V. The input never goes beyond +-1.2 V. The
thresholds come from the two comparators with the ladder on 1 mV staircases. The bench then runs the 10-bit
pipeline in Icarus (``benches/pipeline_tb.sv``): the modelled first stage and its logic, an ideal
back end of seven 1.5-bit stages and a 2-bit flash, and the digital correction. A ramp of 33424
samples from -1.02 to +1.02 V gives 32 hits a code, and the DNL and INL come from the code
density with the two end codes left out.

The parameters that the model bench measured on the extracted core, in the CI run of commit
4844fb1:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - G
     - 1.99986
     - 2.00018
     - 1.99987
     - 1.99989
     - 1.99973
   * - Gd
     - 0.99980
     - 1.00001
     - 0.99983
     - 0.99979
     - 0.99972
   * - Vos (mV, at the output)
     - 0.015
     - 0.018
     - 0.011
     - 0.019
     - 0.017
   * - tau (ns)
     - 2.02
     - 2.16
     - 2.35
     - 1.93
     - 1.63
   * - upper threshold (mV)
     - 241.5
     - 242.5
     - 244.5
     - 237.5
     - 240.5
   * - lower threshold (mV)
     - -241.5
     - -242.5
     - -244.5
     - -237.5
     - -240.5
   * - swing (mV)
     - 1785
     - 1700
     - 1690
     - 1879
     - 1683
   * - residue short of its line at +-1.2 V (mV)
     - 0.010
     - 0.190
     - 0.025
     - 0.011
     - 0.298
   * - model against the transistors at +-1.2 V (mV)
     - 0.010
     - 0.190
     - 0.025
     - 0.011
     - 0.298

The DNL resolution of the code density is 1/32 LSB, so the DNL figures of 0.031, 0.062 and
0.094 LSB are one, two and three hits in 32, and 0 means that every inner code had exactly 32
hits. G exceeds Gd by slightly more than one, because Gd is referred to the nominal 1 V reference
and the ladder's current drops about 0.1 mV of it in the reference lines.

The planted fault ``tests/faults/cf_unit_dropped.patch`` turns the sixth Cf+ unit into a dummy in
the schematic and the layout, and its build redraws and extracts the core. In the same CI run the
DNL row failed on it at every corner (0.937 LSB). A single run of the model bench on a patched
copy at tt measured G = 2.0935 and Gd = 1.094, and an INL of 17.1 LSB.

.. image:: pipeline_dnl.png
   :alt: DNL of the 10-bit pipeline with the stage model

The plot is drawn by ``make plots`` from the model bench's code histogram at tt in the same CI
run, where the DNL is 0.031 LSB. The largest DNL, 0.094 LSB, is at ff_hot.

The pipeline bench also converts a list of inputs (``+inputs=FILE +count=N``). Its known-answer
tests in ``tests/test_model.py`` run an ideal stage and one that clips at 1.01 V. Inputs of
+-1.001 to +-1.2 V give codes 1023 and 0, and a sweep from -1.2 to +1.2 V in 0.5 mV steps gives
codes that never decrease, with every code hit. The code saturates and never wraps.

The ``agreement`` bench repeats the block simulations at tt, simulates the stage on transistors
at 32 levels evenly spread over the input range, runs the model at the same levels
(``benches/agreement_tb.sv``), and gives the largest difference of the residues.

Logic
-----

``rtl/mdac_logic.sv`` has the function and ports of the transistor logic in ``cells/logic.spice``.
Its one register, run, is set on the rise of phi1e while rst_n is high and pd low, and cleared at
once while rst_n is low or pd high, and it stands for rst_n in every gate of the logic. pd also
closes the vcm select whatever phi2 does. Each select and each complement
is a module of its own (``mdac_select`` and ``mdac_zero_select``), kept through synthesis, so that
each output is a separate cone of gates ending in its own driver. The transistor register is a
static master-slave flip-flop with its data tied high. A release close to the rise of phi1e can
leave it metastable, but phi1e holds cclk low for the following 45 ns, far longer than it needs
to settle.

Because the logic holds a state, its vectors run as sequences from a reset. ``benches/logic_truth_tb.sv``
drives 1536 steps through the RTL in Icarus, in twelve segments of 128 input states that take the
register through reset, power-down, release and set, so that every input state appears in each
state of the register that can hold with it, and each of rst_n and pd clears a set register. It includes the states in which a comparator's complement outputs
are not complementary, and counts the outputs that differ from the truth table of
``benches/logic_gates.sp``, which drives the transistor logic through 384 steps of the same
segments with complementary comparator outputs at every corner. ``benches/logic_reset_tb.sv``
runs the phases with rst_n low and the comparator outputs and decided flags unknown, from
power-up and from a running stage, and counts every output that is X or Z in reset and for more
than three periods after the comparators' first decision. The window from the release to that
decision is not checked, because d1 and d0 then follow the comparators' unknown state.
The bench ``logic`` runs the truth table and the reset test in Icarus alone. The bench
``logic_match`` (``python3 -m mazstage.logic --transistors``) takes the same 1536 steps from the
RTL, drives the transistor logic through them in one ngspice run and counts the outputs that
differ from the RTL.

The command bench ``reset_release`` (``mazstage/release.py``) asserts and releases rst_n, and then
pd, at eight phases of the period each, 12.5 ns apart, in the RTL (``benches/reset_release_tb.sv``) and in the
transistor logic loaded by two comparators, at each corner. It counts the rises of cclk and of the
comparators' decided flags that come more than 2 ns after a fall of phi1e, and fails unless every
release is followed by decisions on time.

``flow/run.sh`` takes the RTL through the PDK's stock OpenROAD flow on sky130hd (``flow/config.mk``,
``flow/constraint.sdc``) with the flow's slow and fast corners at ss, -40 C, 1.60 V and ff,
-40 C, 1.95 V. The constraints put a clock of the sample period on phi1e, which clocks the
register, time the releases of rst_n and pd against its rise, and hold every path from an input
to an output to 1 ns, the stage's select target (the paths from pd to the vcm select to the
period, because pd falls in the stage only as phi2 rises), with the switch gates' 100 fF on each select and on
cclk and a 5 % derate. The flow builds no clock tree, because its buffers would stand in the path
from phi1e to cclk, and its hold repair delays rst_n to meet the register's removal time. OpenSTA
then times the routed netlist with its parasitics at each slow library (-40 C and 100 C) and the
fast one, one at a time. The flow maps to NAND gates of two and three inputs and inverters, and
ABC sizes each cone for an 8x buffer's drive and a 60 fF load. The figures below were printed by
the flow bench of the CI run named under Performance.

.. list-table::
   :header-rows: 1

   * - library
     - setup slack (ns)
     - hold slack (ns)
     - removal slack of run (ns)
   * - ss, -40 C, 1.60 V
     - 0.047
     - 0.236
     - 0.260
   * - ss, 100 C, 1.60 V
     - 0.047
     - 0.201
     - 0.365
   * - ff, -40 C, 1.95 V
     - 0.649
     - 0.089
     - 0.174

The detailed router left no violation. The slow libraries lie 110 mV below the stage's lowest
supply (the PDK has none between 1.60 and 1.76 V), so the setup slack there is a conservative
bound. The worst path runs from qlob into selzb (0.95 ns with the derate). The recovery of run's
clear has the whole period, 99.3 ns of slack and more.

Layout
------

.. image:: core_layout.png
   :alt: layout of the core

The core is drawn by ``layout/core.tcl``, a Magic script that places the amplifier (the OTA and
its CMFB, ``layout/amplifier.tcl``) and above it the flip-around array from the PDK's
``cap_mim_m3_1`` generator. The array holds 48 units of 11 x 11 um on a pitch of 14.0 x 12.6 um.
The 24 active units form a 4 x 6 core inside a complete ring of 24 dummies, whose plates both sit
on VSS. The map below is seen from above with north at the top (A is Cs+, B is Cf+, C is Cs-, D is
Cf-, d is a dummy). It is point-symmetric about the centre, so each capacitor's centroid is the
array's centre.

.. list-table::
   :header-rows: 1

   * - row
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - 6
     - d
     - d
     - d
     - d
     - d
     - d
     - d
     - d
   * - 5
     - d
     - C
     - A
     - D
     - B
     - C
     - A
     - d
   * - 4
     - d
     - D
     - B
     - C
     - A
     - D
     - B
     - d
   * - 3
     - d
     - B
     - D
     - A
     - C
     - B
     - D
     - d
   * - 2
     - d
     - A
     - C
     - B
     - D
     - A
     - C
     - d
   * - 1
     - d
     - d
     - d
     - d
     - d
     - d
     - d
     - d

``signoff run signoff/core.toml`` checks the core with KLayout's and Magic's full DRC rules,
matches it against ``cells/core.spice`` with its three subcircuits, and runs ``benches/core_loop.sp``
on Magic's finger-level extraction at the five corners. In the CI run named under Performance it
ended SIGNOFF PASS, with a loop phase margin of 72.0, 80.0, 79.5, 64.9 and 64.0 deg at tt, ss_cold, ss_hot, ff_cold and
ff_hot (at least 60). The core is 253.6 x 263.3 um (66757 um2). Magic counts the metal4 top
plate over the metal3 bottom plate of each MIM unit as wiring capacitance, about 4.6 % on every
unit alike, so Cs/Cf keeps its ratio. The planted fault ``tests/faults/layout_cf_on_cs_bus.patch``
moves one Cf+ unit's bottom-plate tap onto the Cs+ bus, and LVS fails on it.

Magic extracts 530 MOS fingers (6 of them shorted dummies), 59 MIM units and 620 wiring
capacitances. ``make extract`` merges each group of parallel fingers into one device with nf = N
and the total width (``python3 -m mazstage.merge_extracted``), which gives the schematic's 90 MOS
devices, and the stage's benches simulate that netlist. Signoff checks it against the schematic
and against Magic's capacitance. ``tests/test_extracted_core.py`` checks that Magic's netlist
keeps every MIM unit and every finger as an instance of its own, and
``tests/test_merge_extracted.py`` checks the merge on small netlists with known answers and on
the core itself.

The CMFB's sense capacitors, its two refresh pairs and their switches are routed with track
orders mirrored about the sense node cmc, so that it couples nearly alike to both outputs. In
Magic's extraction cmc couples 9.9 fF to outp and sensep together and 11.4 fF to outn and
sensen (9.8 and 11.0 fF before the second refresh pair). The load replica's fingers stand in the rows of the fingers that they copy. The eight power-down
devices sit at the ends of existing rows, the pair on o1p and o1n and the pair on the outputs each
side by side within their nets' tracks, and pd and pdb enter through two columns of the routing
channel.

Unmet figures
-------------

Every row is met at the five corners, on the extracted core and on the schematics, except that
the schematic run of the noise bench at ss_cold finds no operating point for its held analysis
(the design notes say more), so that cell gives the extracted figure alone. The output
common mode at ff_hot (17.5 mV against 20 mV) and the switch stress at ss_cold (1924.4 mV against
1950 mV) hold with the least margin. The DC loop gain at ff_hot is 79.6 dB, below the 80 dB that its stretch row asks at ss_hot only (91.1 dB
there). ``signoff/pending`` holds the CI time (``ci_time``, whose CPU time is above the third of
the old commit's asked for, as the README's CI section says) and the planted faults of the bias,
which must patch its layout script once the bias is drawn (``bias_faults_on_layout``). The
crossing corners that no sign-off corner covers are in ``doc/design_notes.rst``.
