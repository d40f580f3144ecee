# mazstage

mazstage is the first stage of a 10-bit pipelined ADC on SKY130: a fully differential 1.5-bit
multiplying DAC (MDAC) that samples a +-1 V differential input at 10 MS/s, resolves a three-level
decision with two StrongARM comparators, and amplifies the residue 2 vin - D Vref by two with a
two-stage OTA in a flip-around capacitor array. It runs from 1.71 to 1.89 V and -40 to 95 C with
vcm = 0.9 V and references of 1.4 and 0.4 V. The Cs/Cf array of `cap_mim_m3_1` units is sized by
Pelgrom's law from an error budget, with the unit mismatch measured on the PDK's statistical
models by the direct mismatch method.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice on the PDK's
devices with junction areas and estimated wire loads. The core (the OTA with its common-mode
feedback and the capacitor array) is drawn in Magic from the PDK's device generators, and every
bench of the stage simulates its extracted netlist.

## Block diagram

```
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
  |     cmfb <--+                 |               |
  +------^------------------------+     reference switches: Cs bottom
         | ib                           plates to vrefp, vcm or vrefn
       bias            clkbuf: phi1 phi1e phi2 -> p1 p1e p2 and complements
```

The stage samples on the bottom plates of Cs and Cf while phi1 is high, with the summing nodes
held at vcm until phi1e falls 1 ns before phi1. The comparators latch as phi1e falls. While phi2 is
high, Cf closes the loop from each output and Cs is switched to vrefp, vcm or vrefn once both
comparators have decided.

## Blocks

| cell | content |
|---|---|
| `bias` | beta multiplier with a res_high_po resistor and a start-up leg that turns off, one 20 uA sink |
| `ota` | folded-cascode first stage on an nfet_01v8_lvt pair with local CM control, common-source second stage, Miller compensation with a nulling resistor, phi1 shorts on both stages |
| `cmfb` | switched-capacitor CMFB, 50 fF sense and 150 fF refresh capacitors a side |
| `caparray` | Cs+, Cf+, Cs- and Cf-, each six 11 x 11 um `cap_mim_m3_1` units, and a ring of 24 dummies |
| `core` | ota, cmfb and caparray, drawn as one block; its CMFB sense inputs are pins of their own |
| `switches` | input and summing-node switches (bootstrapped), feedback and reference switches |
| `bootstrap` | NMOS sampling switch whose gate is held about 0.9 VDD above its input by a 0.42 pF MIM boost capacitor, used for the input and summing-node switches |
| `tgate`, `tgate_lvt` | CMOS transmission gates sized by parameters |
| `comparator` | StrongARM with a signal pair and a threshold pair, SR latch and a decided output that rises once the latch agrees with the StrongARM |
| `ladder` | res_high_po string of about 0.7 Mohm with taps at 1.025 and 0.775 V |
| `logic` | static gates for the encoder, the gated reference selects and the comparator clock |
| `clkbuf` | inverter chains for the true and complement phase drives |
| `mdac` | the whole stage |

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input, each side 0.9 +- 0.5 V |
| vrefp, vrefn, vcm | input | references 1.4 V and 0.4 V, common mode 0.9 V |
| phi1, phi1e, phi2 | input | sample, early sample and amplify phases |
| rst_n | input | active low, holds the comparators in reset and forces D = 0 |
| voutp, voutn | output | residue, valid from the end of phi2 until phi1 rises |
| d1, d0 | output | decision code, read at the falling edge of phi2 |

| D | d1 d0 | Cs+ bottom plate in phi2 | Cs- bottom plate in phi2 |
|---|---|---|---|
| -1 | 00 | vrefn | vrefp |
| 0 | 01 (also while rst_n is low) | vcm | vcm |
| +1 | 10 | vrefp | vrefn |

## Results

Each cell of the table gives the figure on the extracted core first and on the schematics second.
The extracted figures come from the CI run recorded below (`signoff run signoff/mazstage.toml`,
which simulates every bench on the core's extracted netlist), and the schematic figures from
`signoff sim signoff/mazstage.toml BENCH --schematic --samples 0` at the four corners on the same
design. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 95 C) and
ff_cold (1.89 V, -40 C), with the passives at their matching corner. No figure here comes from the
real-number model, which is not built yet.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| residue error (mV) | at most 1.5 | 0.181 / 0.140 | 0.114 / 0.079 | 0.165 / 0.121 | 0.201 / 0.164 | residue |
| residue error at D = +1 levels (mV) | at most 1.5 | 0.181 / 0.140 | 0.114 / 0.073 | 0.165 / 0.116 | 0.201 / 0.164 | residue |
| residue error at D = -1 levels (mV) | at most 1.5 | 0.171 / 0.138 | 0.101 / 0.079 | 0.149 / 0.121 | 0.193 / 0.163 | residue |
| residue held on the next stage (mV) | at most 1.5 | 0.157 / 0.136 | 0.220 / 0.200 | 0.146 / 0.131 | 0.165 / 0.137 | residue |
| late decision after phi2 rises (ns) | at least 1 | 2.20 / 2.20 | 2.38 / 2.38 | 2.42 / 2.42 | 2.03 / 2.03 | residue |
| stale select time (ns) | 0 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | residue |
| select margin (ns) | at least 0.1 | 0.21 / 0.21 | 0.28 / 0.28 | 0.27 / 0.27 | 0.17 / 0.17 | residue |
| power (mW) | at most 6 at tt | 3.02 / 3.03 | 1.60 / 1.59 | 2.74 / 2.74 | 3.29 / 3.32 | residue |
| tracking error, 4.7 MHz sine (mV) | at most 1.5 | 0.245 / 0.236 | 0.304 / 0.298 | 0.652 / 0.586 | 0.113 / 0.088 | tracking |
| loop phase margin (deg) | at least 60 | 73.1 / 80.9 | 79.5 / 88.9 | 80.6 / 88.8 | 65.5* / 73.2 | loop |
| CM loop phase margin (deg) | at least 45 | 103.0 / 102.6 | 96.9 / 97.9 | 99.8 / 99.9 | 105.7* / 104.9 | loop |
| DC loop gain (dB) | at least 80 at ss_hot (stretch) | 93.2 / 93.5 | 96.8 / 97.3 | 91.1 / 91.6 | 93.7* / 93.9 | loop |
| loop unity-gain frequency (MHz) |  | 96.6 / 109.5 | 74.4 / 84.1 | 77.3 / 87.2 | 128.1* / 147.7 | loop |
| bias start-up after the ramp (us) | at most 2 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | startup |
| bias core current (uA) |  | 22.8 / 22.8 | 15.3 / 15.3 | 22.2 / 22.2 | 23.5 / 23.5 | startup |
| whole-stage power-up, settled after the ramp (us) | at most 2 | 0.10* / 0.10 | - / 0.10 | - / 0.10 | - / 0.10 | powerup |
| input-referred noise, estimate (mV) | at most 0.2 (stretch) | 0.164 / 0.159 | 0.093 / 0.090 | 0.145 / 0.140 | 0.173 / 0.171 | noise |
| comparator decision time (ns) | at most 2 | 0.62 / 0.62 | 1.04 / 1.04 | 0.95 / 0.95 | 0.52 / 0.52 | comparator |
| logic truth-table failures | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | logic_gates |
| switch stress, held (mV) | at most 1950 | 1844 / 1844 | 1833 / 1833 | 1809 / 1809 | 1917 / 1917 | bootstrap |
| switch forward bulk bias (mV) | at most 300 | 141 / 141 | 126 / 126 | 134 / 134 | 165 / 165 | bootstrap |


The CI run did not finish two benches. Its loop bench at ff_cold stalled in gmin stepping at the
held copy's operating point for 30 minutes, and its power-up bench ran past the 30-minute run limit
at every corner, so both rows failed there and the run ended in SIGNOFF FAIL. The loop bench now
starts the held copy from a `.nodeset` and the power-up bench may run for 90 minutes. The figures
marked * come from single runs after that (`signoff sim signoff/mazstage.toml loop --corner
ff_cold --samples 0` on the fix, and `signoff sim signoff/mazstage.toml powerup --corner tt
--samples 0`, 27 minutes on the extracted core). The extracted power-up figure at ss_cold, ss_hot
and ff_cold has not been measured, and no whole CI run has passed since those two changes.

| mismatch figure, 40 samples at tt | limit | extracted | schematic | bench |
|---|---|---|---|---|
| sigma of stage gain / gain | at most 0.08 % | 0.0094 % | 0.0109 % | mismatch |
| sigma of stage gain / gain, capacitor-ratio budget | at most 0.0125 % | 0.0094 % | 0.0109 % | mismatch |
| input-referred offset sigma (mV) | at most 2.5 | 1.60 | 1.79 | mismatch |
| first-stage differential at the end of phi1 (mV) | at most 300 | 0.62 worst | 0.70 worst | mismatch |

The schematic mismatch figures come from `signoff sim signoff/mazstage.toml mismatch --corner tt`
on the stage before the bootstrapped switches were added (the commit that enlarged the OTA's
sense devices), and were not repeated after that.

![Residue error against vin at the four corners](doc/residue_error.png)

The plot is drawn by `mazstage/plots.py` from the residue bench's samples at the four corners of
the CI run, on the extracted core. `make plots` runs the residue bench again and redraws it.

The residue error is read 0.5 ns before phi2 falls, the mid-scale error is removed, and the largest
magnitude over 38 levels is taken. The last level is decided after phi2 has risen (rst_n is held
low until 1.5 ns into that phi2), and the late-decision, stale-select and select-margin figures
come from it. The held residue is the charge on the next stage's sampling capacitors, read back in
the following phi1. The tracking bench samples a 0.98 V sine at 15/32 of the sample rate over 32
periods and compares each residue with 2 vin(t_s) - D Vref at one fitted sampling instant. The
power-up bench ramps the supply, references and common mode from zero over 10 us with the clocks
running, and reads the time after the ramp from which the output common mode stays within 20 mV of
vcm and a known level's residue within 1.5 mV. The noise figure is an estimate from `.noise`,
because ngspice has no periodic noise analysis and its devices are silent in a transient. The
amplification phase's noise is read across the next stage's sampling capacitors, which includes
that stage's own switch noise. In the held sampling phase the bootstrapped switches sit at their DC
gate voltage, not boosted, which changes the sampled noise's bandwidth but not its kT/C.

`make crossing` runs the residue, loop, startup and power-up benches at four crossing corners
outside CI. Their figures, and the one miss there (the output common mode at ff, 95 C and 1.71 V),
are in `doc/design_notes.rst`.

## Logic

`rtl/mdac_logic.sv` is the stage logic in SystemVerilog, with the function and ports of the
transistor logic in `cells/logic.spice`. The command bench `logic` (`make logic`) checks it three
ways. `benches/logic_truth_tb.sv` drives all 512 input states through it in Icarus, including the
384 states in which a comparator's complement outputs are not complementary, and counts the
outputs that differ from the equations of `benches/logic_gates.sp`. `benches/logic_reset_tb.sv`
runs the phases at 10 MS/s with rst_n low and the comparator outputs and decided flags unknown,
first from power-up and then from a running stage, and counts every output that is X or Z at
1 ns intervals in reset and for more than three periods after the comparators' first decision.
The window from the release to that decision is not checked, because d1 and d0 then follow the
comparators' unknown state. Finally `mazstage/logic.py` drives the transistor logic at tt in one
ngspice run through the same 512 states, with the loads and source resistance of
`benches/logic_gates.sp`, reads each output 3.5 ns into its state (1 above 80% of the supply, 0
below 20%, otherwise unknown) and counts the outputs that differ from the RTL.

| figure | limit | result |
|---|---|---|
| truth-table failures of the RTL | 0 | 0 |
| unknown outputs in the reset test | 0 | 0 |
| outputs that differ between the RTL and the transistors | 0 | 0 |

The figures come from `signoff sim signoff/mazstage.toml logic`, which takes about 35 s. The
planted fault `tests/faults/logic_up_down_swapped.patch` swaps the encoder's up and down. On a
patched copy the same command printed 144 truth-table failures and 144 outputs that differ from
the transistors, with no unknown output.

## Capacitor sizing

The unit mismatch of `cap_mim_m3_1` is measured on the PDK's mismatch models by the direct
mismatch method of "Matching Properties of Femtofarad and Sub-Femtofarad MOM Capacitors" (IEEE
Transactions on Circuits and Systems I, 2016, Sections II and III), and fitted to Pelgrom's law on
the actual capacitor area (Section IV-D). `benches/direct_mismatch.sp` holds 200 pairs of each of
three unit sizes, each side read on its own charge meter. `mazstage/pelgrom.py` adds a seeded
instrument noise, averages, corrects the variance for the noise and fits sigma(dC/C) = K_pair /
sqrt(A). The budget allows sigma(eps) = 0.0222 % for a 0.5 mV 3-sigma ratio share at 0.75 V, and
sigma(eps) = K_pair / sqrt(2 N A) sets the count.

`python3 -m mazstage.pelgrom run --section tt_mm --seed 1` printed:

| figure | value |
|---|---|
| fitted K_pair | 0.6717 +- 0.0197 % um (PDK: sqrt(2) x 0.47 = 0.6647 % um) |
| K_unit | 0.4749 % um |
| unit | 11 x 11 um, 6 units for each of Cs+, Cf+, Cs- and Cf- |
| Cs = Cf | 1.492 pF per side |
| sigma(eps) | 0.0174 % (target 0.0181 %, budget 0.0222 %) |
| 3-sigma ratio error at 0.75 V | 0.391 mV |
| kT/C noise of the sample | 53 uV |

The target is the budget divided by 1 + 2 / sqrt(78), so that a 40-sample estimate of the gain
sigma, whose standard error is about 11 %, stays under the budget row two standard errors out.
The count is rounded up to an even number, so that each capacitor can be placed point-symmetric
about the array's centre.

With the plain `tt` section, which carries no mismatch, the fit stops with an error that names the
cause.

## Core layout

The core is drawn by `layout/core.tcl`, a Magic script that places the amplifier cell `amp`
(`layout/amplifier.tcl`, the OTA and its CMFB) and, above it, the flip-around array built from
the PDK's `cap_mim_m3_1` generator. Every wire is drawn by the script. `make layout` writes
`build/layout/core.gds`, which is 225.9 x 248.8 um. The array with its buses is 139.1 x 97.0 um.

The array holds 48 units of 11 x 11 um on a pitch of 14.0 x 12.6 um. The 24 active units form
a 4 x 6 core inside a complete ring of 24 dummies, whose plates both sit on VSS. The map below is
seen from above with north at the top (A is Cs+, B is Cf+, C is Cs-, D is Cf-, d is a dummy). It
is point-symmetric about the centre, so each capacitor's centroid is the array's centre, and
mirroring it east to west swaps every + capacitor with its - partner.

| row | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 6 | d | d | d | d | d | d | d | d |
| 5 | d | C | A | D | B | C | A | d |
| 4 | d | D | B | C | A | D | B | d |
| 3 | d | B | D | A | C | B | D | d |
| 2 | d | A | C | B | D | A | C | d |
| 1 | d | d | d | d | d | d | d | d |

The top plates (the first terminal of each unit in `cells/caparray.spice`) carry the summing
nodes. Each column holds two units of one node in its south half and two of the other in its
north half, so each half-column has a metal5 trunk that runs over its own plates and the dummies
alone. The trunks join buses south and north of the array. The north buses come down the west
side (sp) and the east side (sn) to the south buses, which drop to the amplifier's sp and sn pins.
Where a trunk meets the other node's bus it passes under it on metal4. The bottom plates are
tapped on metal2 buses that run under the units, where the plates themselves screen them from the
summing nodes. The + buses end in metal3 trunks on the west side and the - buses on the east
side, so each pair has the same length. The bottom-plate pins bsp, bfp, bsn and bfn are at the top
ends of those trunks, and the summing-node side routes pass outside them.

`signoff run signoff/core.toml` checks the core with KLayout's and Magic's full DRC rules, matches
it against `cells/core.spice` with its three subcircuits, extracts its wiring capacitance and runs
`benches/core_loop.sp` on the extracted netlist at the four corners. That bench holds the core
alone in the amplification phase, with the feedback capacitors closed through the stage's switch
network, the next stage's sampling network as its load and 20 uA of bias current through a
10 Mohm source resistance, and measures the loop with the stage's Middlebrook probes. The last
run (the CI run below) printed:

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| loop phase margin, extracted (deg) | at least 60 | 71.8 | 79.9 | 79.2 | 64.7 |
| loop phase margin, schematic (deg) | at least 60 | 79.4 | 91.1 | 87.2 | 72.3 |
| loop unity-gain frequency, extracted (MHz) | | 86.1 | 107.1 | 69.9 | 110.8 |
| loop unity-gain frequency, schematic (MHz) | | 97.1 | 127.3 | 78.4 | 126.7 |
| DC loop gain, extracted (dB) | | 93.4 | 96.7 | 91.5 | 93.6 |
| DC loop gain, schematic (dB) | | 93.7 | 97.2 | 92.0 | 93.7 |

The same run found no DRC error in either rule deck, matched 122 devices and 18 ports in LVS, and
reported a core area of 56221 um2. The schematic figures come from `signoff sim
signoff/core.toml core_loop --schematic` at each corner. The bench's fixed 20 uA is the bias
cell's design current, so its ss_cold figures differ from those of the stage's loop bench, where
the bias cell gives about 15 uA.

The stage's own benches run on the extracted core through `signoff/mazstage.toml`, where the core
is a leaf cell with its layout, and their figures are in the Results table.

The planted fault `tests/faults/layout_cf_on_cs_bus.patch` moves one Cf+ unit's bottom-plate
tap onto the Cs+ bus, and LVS fails on it. `tests/test_extracted_core.py` checks that the
extracted netlist keeps all 57 MIM units (48 in the array, 9 in the amplifier) and every
transistor finger as an instance of its own, with no `m` or `mult` above 1, because a merged
instance would share one mismatch draw.

![Layout of the core](doc/core_layout.png)

## Stage logic through the OpenROAD flow

The stage logic in `rtl/mdac_logic.sv` is taken through the stock OpenROAD flow for sky130hd by
`flow/run.sh`, which the `flow` bench of `signoff/mazstage.toml` runs. The script runs the flow on
`flow/config.mk` and `flow/constraint.sdc` in a fresh folder, then times the routed netlist with
its extracted parasitics in OpenSTA, one cell library loaded at a time, and prints the worst setup
and hold slack over the libraries and the detailed router's last violation count.

The constraints follow the transistor logic that this block mirrors. Every output must settle
within 1 ns of its inputs (`set_max_delay 1.0`, with `set_min_delay 0` for hold), on a virtual
clock at the 10 MS/s period. Each select drives 100 fF, cclk 100 fF (two comparator clocks) and
d1 and d0 10 fF, and the inputs switch in 0.1 ns. Cell and wire delays are derated by 5 % both
ways.

| library | use | setup slack (ns) | hold slack (ns) |
|---|---|---|---|
| ss, -40 C, 1.60 V | flow's slow corner, timed | -0.039 | 0.273 |
| ss, 100 C, 1.60 V | timed | -0.063 | 0.250 |
| ff, -40 C, 1.95 V | flow's fast corner, timed | 0.620 | 0.117 |

The figures come from `make flow` (`signoff sim signoff/mazstage.toml flow`), which took about
90 s and left no violation after detailed routing. The kit has no slow library between 1.60 V and
1.76 V, so the two 1.60 V libraries, 110 mV below the stage's lowest supply, stand for the slow
end of the range, and at 1.60 V the logic misses the 1 ns limit by 63 ps. The same netlist timed
with the ss, -40 C, 1.76 V library has 0.202 ns of setup slack, a figure outside sign-off.

The flow maps to NAND gates and inverters alone and leaves the ports unbuffered. With the flow's
default mapping and port buffers the setup slack at ss, 100 C and 1.60 V was -0.69 ns.
`tests/test_flow_report.py` checks the parser of the timing reports and the routing log.

## Use

You need ngspice, Python 3 with numpy, scipy and matplotlib, pytest, `signoff`, the project's sign-off
tool, and OpenROAD-flow-scripts under `$FLOW_HOME` for the logic. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the residue bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the core layout and its extraction, the pytest suite, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core in Magic and writes `build/layout/core.gds` |
| `make extract` | extracts the drawn core to `build/extracted/core.spice` and matches it against the schematic |
| `make layout-plot` | redraws `doc/core_layout.png` from the written GDS |
| `make sizing` | runs the direct-mismatch bench on the PDK's mismatch models and prints the array sizing |
| `make sizing-repeat` | repeats the PDK fit over 20 seeds and counts the misses of the three-standard-error tolerance |
| `make plots` | runs the residue bench at the four corners and redraws `doc/residue_error.png` |
| `make crossing` | runs the residue, loop, startup and power-up benches at the four crossing corners of `crossing/crossing.toml` |
| `make logic` | runs the logic's truth table and reset test in Icarus and compares the RTL with the transistor logic |
| `make flow` | takes the stage logic through the OpenROAD flow and prints its slack and routing violations |

The measurements that the benches make in ngspice's control language sit in `benches/*.control`
(level sampling, supply power, start-up time, loop gains, comparator threshold and decision time,
noise), and each has a known-answer test in `tests/` that runs it on a small circuit with an exact
answer. `mazstage/residue.py` turns the sampled levels into the residue, gain and offset figures.

CI runs `.ci/run`, which installs numpy, scipy, matplotlib and pytest (and ngspice, Magic, Netgen
and KLayout where they are missing) and then runs `make test`. The last whole CI run on a fresh clone, on this 8-core
machine, took about 59 minutes (DRC, LVS and the core's sign-off in under a minute, pytest 92 s,
and 56 minutes for `signoff run signoff/mazstage.toml`), and failed as described under Results. The
stage's benches simulate the extracted core, whose 468 finger-level transistors make the residue
bench about five times slower than on the schematics, and the 14 us power-up bench is the longest
run at about 27 minutes a corner. On 2 cores the sign-off part would take several times as long.

## Pending

Every row or part that is not met or not built stands in `signoff/pending`, which CI prints.
Not built yet: the real-number SystemVerilog model with its 10-bit pipeline bench (the DNL and
model-agreement rows and the planted fault that drops a Cf unit), and the logic's OpenROAD flow
(the slack and routing rows). The list
also holds the one miss of the crossing runs: at ff, 95 C and 1.71 V the output common mode sits
27 to 30 mV below vcm, the error of the CMFB's vbcm replica, so the power-up figure reads never
settled there although the residue is right from the first period.
