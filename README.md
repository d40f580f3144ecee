# mazstage

mazstage is the first stage of a 10-bit pipelined ADC on SKY130: a fully differential 1.5-bit
multiplying DAC (MDAC) that samples a +-1 V differential input at 10 MS/s, resolves a three-level
decision with two StrongARM comparators, and amplifies the residue 2 vin - D Vref by two with a
two-stage OTA in a flip-around capacitor array. It runs from 1.71 to 1.89 V and -40 to 95 C with
vcm = 0.9 V and references of 1.4 and 0.4 V. A power-down pin (`pd`) turns off the bias, the
amplifier, the ladder's current and the clock drivers, opens every switch of the signal path but
the vcm selects, and leaves the stage drawing 0.126 uA at tt when pd is high from power-up and
the next stage is idle. Asserted during conversion, pd can leave the stage drawing more. The stage
wakes in 0.873 us at most. The Cs/Cf array of `cap_mim_m3_1` units is sized by
Pelgrom's law from an error budget, with the unit mismatch measured on the PDK's statistical
models by the direct mismatch method.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice on the PDK's
devices with junction areas and estimated wire loads. The core (the OTA with its common-mode
feedback and the capacitor array) is drawn in Magic from the PDK's device generators, and every
bench of the stage simulates its extracted netlist, with each group of parallel fingers merged
into one device. A real-number SystemVerilog model of the stage
(`model/mdac_stage.sv`) takes its parameters from block simulations at each corner and runs in a
10-bit pipeline in Icarus, and the stage logic is also written in SystemVerilog
(`rtl/mdac_logic.sv`) and taken through the PDK's stock OpenROAD flow.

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
 |     cmfb <--+  vbcm follower  |               |
 +------^------------------------+     reference switches: Cs bottom
        | ib                           plates to vrefp, vcm or vrefn
      bias            clkbuf: phi1 phi1e phi2 pd -> p1 p1e p2, complements, held pd
```

The [datasheet](doc/datasheet.rst) gives the pins, timing, modes, operating conditions, every figure on
the schematics, the extracted core and the model, the capacitor sizing, the stage model, the logic
and the layout.

## Results

The table gives every row of the specification and every row that the design adds, at each corner
where it is judged. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V,
95 C), ff_cold (1.89 V, -40 C) and ff_hot (1.71 V, 95 C, passives low). Each cell gives the
figure on the extracted core first and on the schematics second. For the DNL and the agreement it
gives the real-number model's figure with its parameters from the extracted core first and from
the schematics second. The extracted and model figures come from the CI run recorded under CI, on
a fresh clone. The schematic figures come from `signoff sim signoff/mazstage.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0`, one bench at a time, and the schematic
mismatch figures from `signoff sim signoff/mazstage.toml mismatch --corner tt --schematic --samples
40` on a scratch copy of the mismatch deck whose two first-stage probes name the schematic's
hierarchical nodes, all on the circuits of commit fc58eb7 (the later commits hold rst_n low in the
held analyses of the loop and noise benches and change no circuit) and with the deck options of
that commit. The extracted figures ran with each deck's own charge tolerance and step limit (see
CI), and each lies within a tenth of its margin to its limit of its figure in the CI run of commit
127de6e, which had the options of the schematic runs. The schematic noise run at
ss_cold found no operating point for its held analysis, so that cell gives the extracted figure
alone (the design notes say more). The benches of the comparators, the ladder, the logic, the
clock drivers and the switch hold no part of the core, so both of their figures come from the same
netlist, with the two sets of options. The cells' figures are the worst over the levels and samples, as `python3 -m
mazstage.results` prints them from the runs' `spec/values.csv`. Where a row is judged at fewer
corners (power, loop gain), the other corners give the figure that its bench printed.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|---|
| `function_tt`, `function`, `residue_error` | residue error (mV) | at most 1.95, and 1.5 | 0.173 / 0.137 | 0.106 / 0.0866 | 0.153 / 0.119 | 0.195 / 0.161 | 0.23 / 0.192 | residue |
| `residue_error_pos` | residue error at D = +1 levels (mV) | at most 1.5 | 0.173 / 0.137 | 0.106 / 0.0866 | 0.153 / 0.115 | 0.195 / 0.161 | 0.23 / 0.192 | residue |
| `residue_error_neg` | residue error at D = -1 levels (mV) | at most 1.5 | 0.172 / 0.135 | 0.101 / 0.0823 | 0.15 / 0.119 | 0.193 / 0.16 | 0.227 / 0.19 | residue |
| `held_residue` | residue held on the next stage (mV) | at most 1.5 | 0.149 / 0.138 | 0.209 / 0.199 | 0.138 / 0.132 | 0.226 / 0.136 | 0.165 / 0.145 | residue |
| `late_decision` | late decision after phi2 rises (ns) | at least 1 | 2.25 / 2.25 | 2.46 / 2.46 | 2.48 / 2.48 | 2.08 / 2.08 | 2.21 / 2.21 | select_timing |
| `stale_select` | stale select time (ns) | at most 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | select_timing |
| `select_margin` | select margin (ns) | at least 0.1 | 0.211 / 0.211 | 0.284 / 0.283 | 0.27 / 0.269 | 0.17 / 0.17 | 0.201 / 0.2 | select_timing |
| `overload_recovery` | residue error at the levels after a +-1.2 V overload (mV) | at most 1.5 | 0.173 / 0.113 | 0.0244 / 0.0683 | 0.0484 / 0.0466 | 0.188 / 0.127 | 0.22 / 0.163 | residue |
| `power` | power at 10 MS/s (mW) | at most 6 at tt | 3.16 / 3.17 | 1.67 / 1.67 | 2.86 / 2.86 | 3.47 / 3.48 | 4.6 / 4.62 | residue |
| `tracking` | tracking error, 4.7 MHz sine (mV) | at most 1.5 | 0.244 / 0.238 | 0.299 / 0.3 | 0.65 / 0.587 | 0.112 / 0.0811 | 0.344 / 0.321 | tracking |
| `gain_sigma`, `gain_sigma_budget` | sigma of stage gain / gain, 40 samples | at most 0.08 %, and 0.0125 % | 0.0095 % / 0.0083 % |  |  |  |  | mismatch |
| `offset_sigma` | input-referred offset sigma, 40 samples (mV) | at most 2.5 | 1.41 / 1.4 |  |  |  |  | mismatch |
| `first_stage_range` | first-stage differential at the end of phi1, worst of 40 samples (mV) | at most 300 | 0.528 / 0.571 |  |  |  |  | mismatch |
| `phase_margin` | loop phase margin (deg) | at least 60 | 73.2 / 81.6 | 79.7 / 90.3 | 80.5 / 89.5 | 66.0 / 73.9 | 68.6 / 76.7 | loop |
| `cm_phase_margin` | CM loop phase margin (deg) | at least 45 | 101 / 101 | 94.7 / 96.2 | 97.7 / 98.6 | 104 / 104 | 106 / 106 | loop |
| `output_cm` | output common mode from vcm at the read instants, worst level (mV) | at most 20 | 5.47 / 4.82 | 10.7 / 7.67 | 6.71 / 7.13 | 7.91 / 6.41 | 17.5 / 17.4 | residue |
| `output_cm_mismatch` | output common mode from vcm, worst level and worst of 40 samples (mV) | at most 20 | 11.0 / 8.32 |  |  |  |  | mismatch |
| `vbcm_phase_margin` | vbcm follower phase margin (deg) | at least 60 | 92.1 / 93.7 | 97.3 / 102 | 97.2 / 99.4 | 88.0 / 88.7 | 90.2 / 91.5 | loop |
| `loop_gain` | DC loop gain (dB) | at least 80 at ss_hot (stretch) | 93.1 / 93.5 | 97.0 / 97.3 | 91.1 / 91.5 | 93.2 / 93.9 | 79.6 / 80.1 | loop |
| `startup` | bias start-up after the ramp (us) | at most 2 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | startup |
| `powerup` | whole-stage power-up, settled after the ramp (us) | at most 2 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | powerup |
| `wakeup` | wake-up after a power-down pulse, settled after pd falls (us) | at most 2 | 0.672 / 0.672 | 0.873 / 0.873 | 0.772 / 0.772 | 0.672 / 0.672 | 0.672 / 0.672 | powerup |
| `wake_code` | conversions after the first one after pd falls whose code is wrong | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | powerup |
| `pd_current_tt`, `pd_current` | current in power-down, pd high from power-up, clocks running, full-scale input, next stage idle (uA) | at most 2 at tt, and 50 | 0.126 / 0.129 | 0.0859 / 0.0869 | 0.196 / 0.196 | 0.0972 / 0.0981 | 5.76 / 5.76 | powerdown |
| `noise` | input-referred noise, estimate (mV) | at most 0.2 (stretch) | 0.164 / 0.159 | 0.0931 /  | 0.145 / 0.14 | 0.173 / 0.171 | 0.198 / 0.191 | noise |
| `comparator_decision` | comparator decision time (ns) | at most 2 | 0.622 / 0.622 | 1.25 / 1.25 | 0.839 / 0.839 | 0.488 / 0.488 | 0.652 / 0.652 | comparator |
| `reset_release` | decisions away from a fall of phi1e, rst_n and pd released at eight phases, RTL and transistors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | reset_release |
| `logic_gates` | transistor logic truth-table failures | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | logic_gates |
| `switch_stress` | switch stress, held (mV) | at most 1950 | 1877 / 1877 | 1924 / 1924 | 1876 / 1876 | 1919 / 1919 | 1778 / 1778 | bootstrap |
| `switch_forward_bulk` | switch forward bulk bias (mV) | at most 300 | 143 / 143 | 127 / 127 | 144 / 144 | 167 / 167 | 155 / 155 | bootstrap |
| `dnl` | DNL of the 10-bit pipeline, model (LSB) | at most 0.5 | 0.0312 / 0.0312 | 0.0312 / 0 | 0.0312 / 0.0312 | 0.0625 / 0.0312 | 0.0938 / 0.0626 | model |
| `model_agreement` | model residue against the transistors, 32 levels (mV) | at most 0.4 at tt | 0.00658 / 0.0188 |  |  |  |  | agreement |
| `logic_bench` | RTL truth-table failures | 0 at tt | 0 |  |  |  |  | logic |
| `reset_test` | unknown outputs after reset | 0 at tt | 0 |  |  |  |  | logic |
| `logic_match` | RTL outputs that differ from the transistor logic | 0 at tt | 0 |  |  |  |  | logic_match |
| `setup_slack` | worst setup slack of the routed logic (ns) | at least 0 | 0.0523 |  |  |  |  | flow |
| `hold_slack` | worst hold slack of the routed logic (ns) | at least 0 | 0.102 |  |  |  |  | flow |
| `route_violations` | violations after detailed routing | 0 | 0 |  |  |  |  | flow |

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and
its devices are silent in a transient. The DNL resolution is 1/32 LSB. The datasheet gives the
figures that no row judges (loop unity-gain frequency, bias current, INL, the model's parameters)
and the slack of the routed logic at each library.

![Residue error against vin at the five corners](doc/residue_error.png)

![Layout of the core](doc/core_layout.png)

## Use

You need ngspice, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy and matplotlib, pytest, and `signoff`, the project's
sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | draws and extracts the core where its scripts or schematics changed, then runs the residue bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the core layout and its extraction, the pytest suite, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core in Magic and writes `build/layout/core.gds` |
| `make extract` | extracts the drawn core to `build/fingers/core.spice`, matches it against the schematic, and writes the merged copy `build/merged/core.spice` that the stage's benches simulate |
| `make layout-plot` | redraws `doc/core_layout.png` from the written GDS |
| `make model` | runs the model's block simulations and its 10-bit pipeline at the typical corner |
| `make agreement` | compares the model's residue with the transistors' at 32 levels at the typical corner |
| `make logic` | runs the logic's truth table and reset test in Icarus, then compares the RTL with the transistor logic in ngspice |
| `make flow` | takes the stage logic through the OpenROAD flow and prints its slack and routing violations |
| `make sizing` | runs the direct-mismatch bench on the PDK's mismatch models and prints the array sizing |
| `make sizing-repeat` | repeats the PDK fit over 20 seeds and counts the misses of the three-standard-error tolerance |
| `make plots` | redraws the datasheet's plots from the folders of a whole `signoff run` (`RUN=`, `DNL_CORNER=`) |
| `make crossing` | runs the residue, loop, startup and power-up benches at the three crossing corners of `crossing/crossing.toml` |

The measurements that the benches make in ngspice's control language sit in `benches/*.control`,
and the ones in Python in `mazstage/`. Each has known-answer tests in `tests/` on inputs with an
exact answer, including the model's fits, its code density and the model's own benches in Icarus.
The design's failures and their fixes are kept in `doc/design_notes.rst`, and the review of the
plan in `doc/design_review.rst`.

## CI

CI runs `.ci/run`, which installs numpy, scipy, matplotlib and pytest (and ngspice, Magic, Netgen,
KLayout and Icarus Verilog where they are missing), checks for OpenROAD-flow-scripts, and then runs
`make test`, which prints the wall and CPU time of each part and `.ci/run` those of the whole.
`make test` draws and extracts the core, then runs the tests and the core's sign-off beside the
stage's sign-off, and prints their logs once all three have ended. The last whole CI run on a fresh
clone with an empty HOME, of commit 4844fb1 on this 8-core machine, ended SIGNOFF PASS on the core
and on the stage at the five corners, with every row and the four planted faults of the stage and
the layout fault of the core.

| part | wall (s) | CPU, user + system (s) |
|---|---|---|
| `make layout` | 1.1 | 1.1 |
| `make extract` | 3.1 | 3.8 |
| `make pytest` (205 tests, beside the stage's sign-off) | 117 | 91 |
| `signoff run signoff/core.toml` (beside the stage's sign-off) | 60 | 128 |
| `signoff run signoff/mazstage.toml` | 602 | 3748 |
| whole `.ci/run` | 606 | 3753 |

The whole run took 10.1 minutes, within the 20 minutes aimed at on 8 cores, and 62.5 CPU
minutes, which a 2-core machine of the slower kind would need about an hour to run. The CI run of
commit 127de6e took 32.0 minutes and 205.7 CPU minutes on this kind of machine on another day, and
its successor 35647a5, which changed documents only, 58.7 minutes and 383 CPU minutes on a slower
machine. Machines here differ twofold, so the ratio to the old commit comes from runs on one
machine. The old commit (127de6e, with ngspice's counts added to scratch copies of its decks) and
the new one ran each long bench at tt in rounds alternating old and new, twice each: eleven
benches at once from 16:25 to 16:55, then the residue, tracking, power-up and mismatch benches
with their final floors, four at once from 17:40 to 18:05. The design notes give the table per
bench. The timepoints fell 1.9 to 4.8 times and the CPU time 1.7 to 4.0 times, bench by bench
(mismatch 2.1, power-up 2.4, residue 2.3, tracking 1.7, model 2.7, agreement 4.0). Scaling
each bench's share of this CI run by its CPU ratio, with the parts that did not change at their
own cost, puts the old commit's CI at about 8350 s of CPU on this machine, so this run takes
about 45 % of it, and not the third asked for. Against the CI record of 127de6e from another day
it takes 30 % of the CPU and 32 % of the wall time, but that compares two machines.

Most of the saving comes from the decks' own ngspice options. Each stage deck sets a floor on the charge tolerance (3e-13 C for
the residue and power-up benches, 1e-13 C for the tracking and mismatch benches, 1e-12 C for the
model, loop, noise and logic decks), so that the femtofarad nodes of the logic, the clock drivers
and the comparators no longer set a picosecond step at every clock edge, and the KLU decks skip
gmin stepping, which failed at most of their operating points. The mismatch run ends at its last
read, the model's comparator deck and the select timing deck take longer steps between edges, and
the logic's planted fault reruns the RTL in Icarus alone. Every figure stays within a tenth of its
margin to its limit of its value in the CI run of 127de6e, and the 40 mismatch samples agree one by
one within 5e-5 of gain, 0.07 mV of offset and 0.03 mV of output common mode. The model's settling
time constant, which no row judges, reads 2.02 ns at tt against 1.99 ns.

## Pending

Every row or part that is not met stands in `signoff/pending`, which CI prints. Every row of the
specification and of the design is met at the five corners. The CI time stands there as `ci_time`,
because the CPU time is about 45 % of the old commit's on one machine, not the third asked for
(see CI). The planted faults of the bias stand there as `bias_faults_on_layout`: they patch
`cells/bias.spice` alone, and once the bias is drawn each must patch its layout script and rebuild
the layout and its extraction, as `cf_unit_dropped` does.
