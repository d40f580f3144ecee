# mazstage

mazstage is the first stage of a 10-bit pipelined ADC on SKY130: a fully differential 1.5-bit
multiplying DAC (MDAC) that samples a +-1 V differential input at 10 MS/s, resolves a three-level
decision with two StrongARM comparators, and amplifies the residue 2 vin - D Vref by two with a
two-stage OTA in a flip-around capacitor array. It runs from 1.71 to 1.89 V and -40 to 95 C with
vcm = 0.9 V and references of 1.4 and 0.4 V. The Cs/Cf array of `cap_mim_m3_1` units is sized by
Pelgrom's law from an error budget, with the unit mismatch measured on the PDK's statistical
models by the direct mismatch method.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice on the PDK's
devices with junction areas and estimated wire loads.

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
| `bias` | beta multiplier with a res_high_po resistor and a start-up leg that turns off, two 20 uA sinks |
| `ota` | folded-cascode first stage on an nfet_01v8_lvt pair with local CM control, common-source second stage, Miller compensation with a nulling resistor, phi1 shorts on both stages |
| `cmfb` | switched-capacitor CMFB, 50 fF sense and 150 fF refresh capacitors a side |
| `caparray` | Cs+, Cf+, Cs- and Cf-, each six 11 x 11 um `cap_mim_m3_1` units, and a ring of 24 dummies |
| `core` | ota, cmfb and caparray, drawn as one block; its CMFB sense inputs are pins of their own |
| `switches` | input, summing-node, feedback and reference switches |
| `bootstrap` | NMOS sampling switch whose gate is held about 0.9 VDD above its input by a 0.42 pF MIM boost capacitor, used for the input and summing-node switches |
| `tgate`, `tgate_lvt` | CMOS transmission gates sized by parameters |
| `comparator` | StrongARM with a signal pair and a threshold pair, SR latch and a decided output |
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

All figures below come from the schematics as they stood before the core was drawn, simulated
in ngspice by `signoff sim signoff/mazstage.toml BENCH --corner CORNER` on the bench named in the
last column, with `--samples 40` for the mismatch rows. The corners are tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C), ss_hot (1.71 V, 95 C) and ff_cold (1.89 V, -40 C), with the passives at their
matching corner. No figure in this table comes from an extracted layout or from the real-number
model. The stage's configuration now simulates the extracted core, and the figures that have been
run on it are given under Core layout.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| residue error (mV) | at most 1.5 | 0.144 | 0.139 | 0.130 | 0.168 | residue |
| residue error at D = +1 levels (mV) | at most 1.5 | 0.144 | 0.139 | 0.130 | 0.168 | residue |
| residue error at D = -1 levels (mV) | at most 1.5 | 0.143 | 0.139 | 0.130 | 0.168 | residue |
| residue held on the next stage (mV) | at most 1.5 | 0.140 | 0.256 | 0.123 | 0.183 | residue |
| power (mW) | at most 6 at tt | 3.92 | 2.10 | 3.55 | 4.31 | residue |
| loop phase margin (deg) | at least 60 | 81.3 | 86.8 | 85.5 | 77.8 | loop |
| CM loop phase margin (deg) | at least 45 | 101.8 | 97.3 | 99.4 | 104.1 | loop |
| DC loop gain (dB) | at least 80 at ss_hot (stretch) | 91.9 | 96.4 | 89.6 | 92.4 | loop |
| loop unity-gain frequency (MHz) | | 93.1 | 73.7 | 72.9 | 124.8 | loop |
| bias start-up after the ramp (us) | at most 2 | 0 | 0 | 0 | 0 | startup |
| bias core current (uA) | | 22.8 | 15.3 | 22.2 | 23.5 | startup |
| input-referred noise, estimate from .noise (mV) | at most 0.2 (stretch) | 0.243 | 0.213 | 0.280 | 0.212 | noise |
| comparator decision time (ns) | at most 2 | 0.50 | 0.97 | 0.69 | 0.34 | comparator |
| logic truth-table failures | 0 | 0 | 0 | 0 | 0 | logic_gates |

| mismatch figure, 40 samples at tt | limit | value | bench |
|---|---|---|---|
| sigma of stage gain / gain | at most 0.08 % | 0.01247 % | mismatch |
| sigma of stage gain / gain, capacitor-ratio budget | at most 0.0125 % | 0.01247 % | mismatch |
| input-referred offset sigma (mV) | at most 2.5 | 1.83 | mismatch |
| first-stage differential at the end of phi1 (mV) | at most 300 | 0.61 worst | mismatch |

![Residue error against vin at the four corners](doc/residue_error.png)

The plot is drawn by `mazstage/plots.py` (`make plots`) from the residue bench's samples at the
four corners, on the same schematics as the table. The step of about 0.13 mV at +-0.25 V is the part
of the error that changes with D. The reference lines carry 1.5 uA of ladder current, which
accounts for about 0.04 mV of it; the rest is not traced yet.

The residue error is read 0.5 ns before phi2 falls, the mid-scale error is removed, and the largest
magnitude over 36 levels is taken. The held residue is the charge on the next stage's sampling
capacitors, read back in the following phi1. The noise figure is an estimate from `.noise`,
because ngspice has no periodic noise analysis and its devices are silent in a transient. The
noise stretch row is not met at any corner; the OTA's thermal noise above 100 MHz dominates it.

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
| unit | 10 x 10 um, 5 units for each of Cs+, Cf+, Cs- and Cf- |
| Cs = Cf | 1.030 pF per side |
| sigma(eps) | 0.0209 % (budget 0.0222 %) |
| 3-sigma ratio error at 0.75 V | 0.471 mV |
| kT/C noise of the sample | 63 uV |

With the plain `tt` section, which carries no mismatch, the fit stops with an error that names the
cause.

## Core layout

The core is drawn by `layout/core.tcl`, a Magic script that places the amplifier cell `amp`
(`layout/amplifier.tcl`, the OTA and its CMFB) and, above it, the flip-around array built from
the PDK's `cap_mim_m3_1` generator. Every wire is drawn by the script. `make layout` writes
`build/layout/core.gds`, which is 224.7 x 248.8 um. The array with its buses is 139.1 x 97.0 um.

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
run printed:

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| loop phase margin, extracted (deg) | at least 60 | 73.9 | 82.6 | 78.7 | 69.6 |
| loop phase margin, schematic (deg) | at least 60 | 80.0 | 91.8 | 85.1 | 75.9 |
| loop unity-gain frequency, extracted (MHz) | | 80.3 | 90.5 | 64.4 | 105.0 |
| loop unity-gain frequency, schematic (MHz) | | 88.9 | 101.3 | 70.8 | 117.4 |
| loop gain at 100 Hz, extracted (dB) | | 92.5 | 96.3 | 90.3 | 93.0 |
| loop gain at 100 Hz, schematic (dB) | | 92.9 | 96.7 | 90.8 | 93.2 |

The same run found no DRC error in either rule deck, matched 122 devices and 18 ports in LVS, and
extracted 3469 fF of wiring capacitance. The schematic figures come from `signoff sim
signoff/core.toml core_loop --schematic` at each corner. The bench's fixed 20 uA is the bias
cell's design current, so its ss_cold figures differ from those of the stage's loop bench, where
the bias cell gives about 15 uA.

The stage's own benches run on the extracted core through `signoff/mazstage.toml`, where the core
is a leaf cell with its layout. So far they have been run at tt only, by `signoff sim
signoff/mazstage.toml BENCH --corner tt --samples 0`:

| figure | limit | extracted core | schematic | bench |
|---|---|---|---|---|
| residue error (mV) | at most 1.5 | 0.194 | 0.144 | residue |
| residue error at D = +1 levels (mV) | at most 1.5 | 0.194 | 0.144 | residue |
| residue error at D = -1 levels (mV) | at most 1.5 | 0.185 | 0.143 | residue |
| residue held on the next stage (mV) | at most 1.5 | 0.183 | 0.140 | residue |
| power (mW) | at most 6 | 3.92 | 3.92 | residue |
| loop phase margin (deg) | at least 60 | 75.0 | 81.3 | loop |
| CM loop phase margin (deg) | at least 45 | 102.2 | 101.8 | loop |
| DC loop gain (dB) | at least 80 at ss_hot (stretch) | 92.3 | 91.9 | loop |
| loop unity-gain frequency (MHz) | | 87.8 | 93.1 | loop |

The schematic column repeats the Results table. The residue bench took 8 to 14 minutes at tt
on the extracted core on this shared machine, against about 2 minutes on the schematics. The
extracted core holds 468 transistor instances, one a finger, and 403 wiring capacitors, where the
schematic has 63 transistors. The other corners of these two benches, and the noise, start-up and mismatch
benches, have not been run on the extracted core yet.

The planted fault `tests/faults/layout_cf_on_cs_bus.patch` moves one Cf+ unit's bottom-plate
tap onto the Cs+ bus, and LVS fails on it. `tests/test_extracted_core.py` checks that the
extracted netlist keeps all 57 MIM units (48 in the array, 9 in the amplifier) and every
transistor finger as an instance of its own, with no `m` or `mult` above 1, because a merged
instance would share one mismatch draw.

![Layout of the core](doc/core_layout.png)

## Use

You need ngspice, Python 3 with numpy, scipy and matplotlib, pytest, and `signoff`, the project's sign-off
tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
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

The measurements that the benches make in ngspice's control language sit in `benches/*.control`
(level sampling, supply power, start-up time, loop gains, comparator threshold and decision time,
noise), and each has a known-answer test in `tests/` that runs it on a small circuit with an exact
answer. `mazstage/residue.py` turns the sampled levels into the residue, gain and offset figures.

CI runs `.ci/run`, which installs numpy, scipy, matplotlib and pytest (and ngspice, Magic, Netgen
and KLayout where they are missing) and then runs `make test`. A whole CI run on a fresh clone took
344 s on an 8-core machine before the core was drawn: 60 s of pytest (mostly two ngspice runs of
the direct-mismatch bench) and about 4.7 minutes of `signoff run`, which runs the benches side by
side. On 2 cores, expect about four times the sign-off part. The stage's benches now run on the
extracted core, where the residue bench alone takes about seven times as long, and no whole CI
run has been timed since.

## Pending

Every row or part that is not met or not built stands in `signoff/pending`, which CI prints.
Not built yet: the real-number SystemVerilog model with its 10-bit pipeline bench (the DNL and
model-agreement rows), the SystemVerilog logic with its Icarus bench, reset test and OpenROAD flow
(the logic and slack rows), and two of the four planted faults. The input-referred noise stretch row is printed and not met. The list also
holds one case found by reading and not yet simulated: a comparator decision that comes later
than phi2's rise may show the last cycle's D on the selects for about 0.1 ns.
