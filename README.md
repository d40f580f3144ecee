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
`signoff sim signoff/mazstage.toml mismatch --corner tt --schematic --samples 40`, all on the
circuits of that commit. The cells' figures are the worst over the levels and samples, as
`python3 -m mazstage.results` prints them from the runs' `spec/values.csv`.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|---|
| `function_tt`, `function`, `residue_error` | residue error (mV) | at most 1.95, and 1.5 | 0.181 / 0.140 | 0.114 / 0.079 | 0.165 / 0.121 | 0.201 / 0.164 | residue |
| `residue_error_pos` | residue error at D = +1 levels (mV) | at most 1.5 | 0.181 / 0.140 | 0.114 / 0.073 | 0.165 / 0.116 | 0.201 / 0.164 | residue |
| `residue_error_neg` | residue error at D = -1 levels (mV) | at most 1.5 | 0.171 / 0.138 | 0.101 / 0.079 | 0.149 / 0.121 | 0.193 / 0.163 | residue |
| `held_residue` | residue held on the next stage (mV) | at most 1.5 | 0.157 / 0.136 | 0.220 / 0.200 | 0.146 / 0.131 | 0.165 / 0.137 | residue |
| `late_decision` | late decision after phi2 rises (ns) | at least 1 | 2.20 / 2.20 | 2.38 / 2.38 | 2.42 / 2.42 | 2.03 / 2.03 | residue |
| `stale_select` | stale select time (ns) | at most 0 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | residue |
| `select_margin` | select margin (ns) | at least 0.1 | 0.21 / 0.21 | 0.28 / 0.28 | 0.27 / 0.27 | 0.17 / 0.17 | residue |
| `power` | power at 10 MS/s (mW) | at most 6 at tt | 3.02 / 3.03 | 1.60 / 1.59 | 2.74 / 2.74 | 3.29 / 3.32 | residue |
| `tracking` | tracking error, 4.7 MHz sine (mV) | at most 1.5 | 0.245 / 0.236 | 0.304 / 0.298 | 0.652 / 0.586 | 0.113 / 0.088 | tracking |
| `gain_sigma`, `gain_sigma_budget` | sigma of stage gain / gain, 40 samples | at most 0.08 %, and 0.0125 % | 0.0094 % / 0.0109 % | | | | mismatch |
| `offset_sigma` | input-referred offset sigma, 40 samples (mV) | at most 2.5 | 1.60 / 1.79 | | | | mismatch |
| `first_stage_range` | first-stage differential at the end of phi1, worst of 40 samples (mV) | at most 300 | 0.62 / 0.70 | | | | mismatch |
| `phase_margin` | loop phase margin (deg) | at least 60 | 73.1 / 80.9 | 79.5 / 88.9 | 80.6 / 88.8 | 65.5 / 73.2 | loop |
| `cm_phase_margin` | CM loop phase margin (deg) | at least 45 | 103.0 / 102.6 | 96.9 / 97.9 | 99.8 / 99.9 | 105.7 / 104.9 | loop |
| `loop_gain` | DC loop gain (dB) | at least 80 at ss_hot (stretch) | 93.2 / 93.5 | 96.8 / 97.3 | 91.1 / 91.6 | 93.7 / 93.9 | loop |
| `startup` | bias start-up after the ramp (us) | at most 2 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | startup |
| `powerup` | whole-stage power-up, settled after the ramp (us) | at most 2 | 0.10 / 0.10 | 0.10 / 0.10 | 0.10 / 0.10 | 0.10 / 0.10 | powerup |
| `noise` | input-referred noise, estimate (mV) | at most 0.2 (stretch) | 0.164 / 0.159 | 0.093 / 0.090 | 0.145 / 0.140 | 0.173 / 0.171 | noise |
| `comparator_decision` | comparator decision time (ns) | at most 2 | 0.62 / 0.62 | 1.04 / 1.04 | 0.95 / 0.95 | 0.52 / 0.52 | comparator |
| `logic_gates` | transistor logic truth-table failures | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | logic_gates |
| `switch_stress` | switch stress, held (mV) | at most 1950 | 1844 / 1844 | 1833 / 1833 | 1809 / 1809 | 1917 / 1917 | bootstrap |
| `switch_forward_bulk` | switch forward bulk bias (mV) | at most 300 | 141 / 141 | 126 / 126 | 134 / 134 | 165 / 165 | bootstrap |
| `dnl` | DNL of the 10-bit pipeline, model (LSB) | at most 0.5 | 0.062 / 0.031 | 0.031 / 0.000 | 0.031 / 0.031 | 0.062 / 0.031 | model |
| `model_agreement` | model residue against the transistors, 32 levels (mV) | at most 0.4 at tt | 0.0085 / 0.017 |  |  |  | agreement |
| `logic_bench` | RTL truth-table failures | 0 at tt | 0 |  |  |  | logic |
| `reset_test` | unknown outputs after reset | 0 at tt | 0 |  |  |  | logic |
| `logic_match` | RTL outputs that differ from the transistor logic | 0 at tt | 0 |  |  |  | logic |
| `setup_slack` | worst setup slack of the routed logic (ns) | at least 0 | 0.098 |  |  |  | flow |
| `hold_slack` | worst hold slack of the routed logic (ns) | at least 0 | 0.033 |  |  |  | flow |
| `route_violations` | violations after detailed routing | 0 | 0 |  |  |  | flow |

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and
its devices are silent in a transient. The DNL resolution is 1/32 LSB. The datasheet gives the
figures that no row judges (loop unity-gain frequency, bias current, INL, the model's parameters)
and the slack of the routed logic at each library.

![Residue error against vin at the four corners](doc/residue_error.png)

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
after d333eae change only the documents, the number format of `mazstage/results.py` with its
test, and `signoff/pending`.

## Pending

Every row or part that is not met stands in `signoff/pending`, which CI prints. Every row of the
specification and of the design is met at the five corners. One tool item stands there:
`signoff extract signoff/mazstage.toml core` writes the merged netlist over
`build/extracted/core.spice`, the finger-level netlist that the core's own configuration reads,
although signoff's help says that it only checks the project's file. `make extract` never runs it,
and `tests/test_merge_extracted.py` fails on a merged `core.spice`.
