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
      bias            clkbuf: phi1 phi1e phi2 -> p1 p1e p2 and complements
```

The [datasheet](doc/datasheet.rst) gives the pins, timing, operating conditions, every figure on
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
CORNER --schematic --samples 0`, one bench at one corner, and the schematic mismatch figures from
`signoff sim signoff/mazstage.toml mismatch --corner tt --schematic --samples 40` on a scratch
copy of the mismatch deck whose two first-stage probes name the schematic's hierarchical nodes,
all on the circuits of that commit. The cells' figures are the worst over the levels and samples, as
`python3 -m mazstage.results` prints them from the runs' `spec/values.csv`. Where a row is judged
at fewer corners (power, loop gain), the other corners give the figure that its bench printed.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|---|
| `function_tt`, `function`, `residue_error` | residue error (mV) | at most 1.95, and 1.5 | 0.173 / 0.139 | 0.108 / 0.0847 | 0.154 / 0.121 | 0.196 / 0.162 | 0.23 / 0.194 | residue |
| `residue_error_pos` | residue error at D = +1 levels (mV) | at most 1.5 | 0.173 / 0.139 | 0.108 / 0.0789 | 0.154 / 0.116 | 0.196 / 0.162 | 0.23 / 0.194 | residue |
| `residue_error_neg` | residue error at D = -1 levels (mV) | at most 1.5 | 0.164 / 0.137 | 0.1 / 0.0847 | 0.144 / 0.121 | 0.185 / 0.161 | 0.222 / 0.191 | residue |
| `held_residue` | residue held on the next stage (mV) | at most 1.5 | 0.142 / 0.13 | 0.205 / 0.192 | 0.137 / 0.13 | 0.189 / 0.136 | 0.172 / 0.147 | residue |
| `late_decision` | late decision after phi2 rises (ns) | at least 1 | 2.2 / 2.2 | 2.38 / 2.38 | 2.42 / 2.42 | 2.03 / 2.03 | 2.16 / 2.16 | select_timing |
| `stale_select` | stale select time (ns) | at most 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | select_timing |
| `select_margin` | select margin (ns) | at least 0.1 | 0.21 / 0.21 | 0.283 / 0.283 | 0.27 / 0.27 | 0.17 / 0.169 | 0.2 / 0.201 | select_timing |
| `overload_recovery` | residue error at the levels after a +-1.2 V overload (mV) | at most 1.5 |  |  |  |  |  | residue |
| `power` | power at 10 MS/s (mW) | at most 6 at tt | 3.16 / 3.16 | 1.67 / 1.67 | 2.86 / 2.86 | 3.47 / 3.48 | 4.61 / 4.63 | residue |
| `tracking` | tracking error, 4.7 MHz sine (mV) | at most 1.5 | 0.247 / 0.237 | 0.301 / 0.297 | 0.652 / 0.588 | 0.112 / 0.0853 | 0.346 / 0.321 | tracking |
| `gain_sigma`, `gain_sigma_budget` | sigma of stage gain / gain, 40 samples | at most 0.08 %, and 0.0125 % | 0.008 % / 0.0099 % |  |  |  |  | mismatch |
| `offset_sigma` | input-referred offset sigma, 40 samples (mV) | at most 2.5 | 1.54 / 1.73 |  |  |  |  | mismatch |
| `first_stage_range` | first-stage differential at the end of phi1, worst of 40 samples (mV) | at most 300 | 0.831 / 0.723 |  |  |  |  | mismatch |
| `phase_margin` | loop phase margin (deg) | at least 60 | 73.5 / 81.6 | 79.7 / 90.1 | 80.7 / 89.5 | 66.3 / 73.9 | 68.8 / 76.7 | loop |
| `cm_phase_margin` | CM loop phase margin (deg) | at least 45 | 102 / 102 | 96.7 / 96.9 | 99.3 / 99.1 | 105 / 104 | 107 / 106 | loop |
| `output_cm` | output common mode from vcm at the read instants, worst level (mV) | at most 20 | 6.12 / 3.48 | 10.1 / 6.65 | 5.53 / 5.36 | 6.49 / 4.06 | 13.6 / 14.2 | residue |
| `output_cm_mismatch` | output common mode from vcm, worst level and worst of 40 samples (mV) | at most 20 | 11.1 / 12.1 |  |  |  |  | mismatch |
| `vbcm_phase_margin` | vbcm follower phase margin (deg) | at least 60 | 84.9 / 84.0 | 83.8 / 82.7 | 84.2 / 83.3 | 86.0 / 85.4 | 86.7 / 86.4 | loop |
| `loop_gain` | DC loop gain (dB) | at least 80 at ss_hot (stretch) | 93.1 / 93.5 | 97.0 / 97.4 | 91.1 / 91.5 | 93.3 / 93.9 | 79.6 / 80.1 | loop |
| `startup` | bias start-up after the ramp (us) | at most 2 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | startup |
| `powerup` | whole-stage power-up, settled after the ramp (us) | at most 2 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | 0.0955 / 0.0955 | powerup |
| `noise` | input-referred noise, estimate (mV) | at most 0.2 (stretch) | 0.164 / 0.159 | 0.0928 / 0.0903 | 0.144 / 0.14 | 0.173 / 0.171 | 0.197 / 0.191 | noise |
| `comparator_decision` | comparator decision time (ns) | at most 2 | 0.623 / 0.623 | 1.04 / 1.04 | 0.948 / 0.948 | 0.522 / 0.522 | 0.59 / 0.59 | comparator |
| `reset_release` | decisions away from a fall of phi1e, rst_n released at eight phases, RTL and transistors | 0 |  |  |  |  |  | reset_release |
| `logic_gates` | transistor logic truth-table failures | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | logic_gates |
| `switch_stress` | switch stress, held (mV) | at most 1950 | 1844 / 1844 | 1833 / 1833 | 1809 / 1809 | 1917 / 1917 | 1746 / 1746 | bootstrap |
| `switch_forward_bulk` | switch forward bulk bias (mV) | at most 300 | 141 / 141 | 126 / 126 | 134 / 134 | 165 / 165 | 152 / 152 | bootstrap |
| `dnl` | DNL of the 10-bit pipeline, model (LSB) | at most 0.5 | 0.0312 / 0.0312 | 0.0312 / 0 | 0.0312 / 0.0312 | 0.0625 / 0.0312 | 0.0938 / 0.0626 | model |
| `model_agreement` | model residue against the transistors, 32 levels (mV) | at most 0.4 at tt | 0.00627 / 0.0183 |  |  |  |  | agreement |
| `logic_bench` | RTL truth-table failures | 0 at tt | 0 |  |  |  |  | logic |
| `reset_test` | unknown outputs after reset | 0 at tt | 0 |  |  |  |  | logic |
| `logic_match` | RTL outputs that differ from the transistor logic | 0 at tt | 0 |  |  |  |  | logic |
| `setup_slack` | worst setup slack of the routed logic (ns) | at least 0 | 0.098 |  |  |  |  | flow |
| `hold_slack` | worst hold slack of the routed logic (ns) | at least 0 | 0.033 |  |  |  |  | flow |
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
| `make extract` | extracts the drawn core to `build/extracted/core.spice`, matches it against the schematic, and writes the merged copy `build/extracted/core_merged.spice` that the stage's benches simulate |
| `make layout-plot` | redraws `doc/core_layout.png` from the written GDS |
| `make model` | runs the model's block simulations and its 10-bit pipeline at the typical corner |
| `make agreement` | compares the model's residue with the transistors' at 32 levels at the typical corner |
| `make logic` | runs the logic's truth table and reset test in Icarus and compares the RTL with the transistor logic |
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
`make test`, which prints the wall and CPU time of each part and `.ci/run` those of the whole. The
last whole CI run on a fresh clone with an empty HOME, of commit d333eae on this 8-core machine,
ended SIGNOFF PASS on the core and on the stage at the five corners.

| part | wall (s) | CPU, user + system (s) |
|---|---|---|
| `make layout` | 1.4 | 1.4 |
| `make extract` | 5.0 | 5.6 |
| `make pytest` (160 tests) | 81 | 82 |
| `signoff run signoff/core.toml` | 30 | 88 |
| `signoff run signoff/mazstage.toml` (rows 833 s, three planted faults 239 s) | 1073 | 6812 |
| whole `.ci/run` | 1191 | 6989 |

The whole run took 19.9 minutes and 116.5 CPU minutes, so a 2-core machine needs about an hour,
within CI's 120 minutes. The design notes give the time of each bench at each corner. The commits
after d333eae change the documents, the number format of `mazstage/results.py` with its test,
`signoff/pending`, the order of the Makefile's file names (so that `make` draws and extracts the
core on a fresh clone, which CI's explicit `make layout extract` did not need), and shared names
in the merge script and the tests. They were checked with pytest and `make extract`, not with a
second whole CI run.

## Pending

Every row or part that is not met stands in `signoff/pending`, which CI prints. Every row of the
specification and of the design is met at the five corners. One tool item stands there:
`signoff extract signoff/mazstage.toml core` writes the merged netlist over
`build/extracted/core.spice`, the finger-level netlist that the core's own configuration reads,
although signoff's help says that it only checks the project's file. `make extract` never runs it,
and `tests/test_merge_extracted.py` fails on a merged `core.spice`.
