"""Stage model parameters from block simulations, and the model's pipeline and agreement runs."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mazstage.icarus import IcarusError, run
from mazstage.ngspice import SpiceError, simulation_files
from mazstage.ngspice import run as run_deck
from mazstage.residue import decision
from mazstage.tables import TableError, read_columns, read_print

ROOT = Path(__file__).resolve().parent.parent
VREF = 1.0
PERIOD_NS = 100.0
CODES = 1024

# the first level is sampled in period 3, as benches/sample_levels.control reads it
FIRST_PERIOD = 3

# stage levels for gain, offset, reference gain and settling
PARAMETER_LEVELS = (-0.6, -0.2, -0.1, 0.0, 0.1, 0.2, 0.6)

# overload levels at the input switch's rating, which ask 1.4 V of the residue
# They follow the parameter levels in the same staircase and stay out of every fit.
OVERLOAD_LEVELS = (1.2, -1.2)

# an overload residue more than 1 mV short of its line is clipped, as unclipped ones come within 0.3 mV
CLIPPED_SHORTFALL = 1e-3

# saturation levels, which end the same staircase with both references at vcm, so that the residue
# asks for 2 vin
SATURATION_LEVELS = (1.0, -1.0, 1.2, -1.2)

# the references move to vcm just after the next stage has taken the last residue before them
SATURATION_FROM_NS = 96.6

# an output that gains less than a tenth of the last 0.4 V asked of it is saturated
SATURATED_GAIN = 0.1

# longest step of the stage runs; the settling fit reads the parameter run's waveform point by point,
# and the charge floor of the decks leaves its tail to the step limit
FIT_STEP_NS = 0.5
LEVEL_STEP_NS = 2.0

# agreement levels, evenly spread over the input range and 31 mV clear of the thresholds
AGREEMENT_LEVELS = tuple((2 * k - 31) / 32 for k in range(32))

# comparator staircases, 1 mV a period across each nominal threshold
THRESHOLD_SPAN = 0.025
THRESHOLD_STEP = 0.001

# The first decision from the operating point comes without the kick that each precharge leaves on
# the ladder's taps, so the staircase holds its first step for this many periods before it is read.
THRESHOLD_LEAD = 2

# code density: 32 hits a code resolve 1/32 LSB, and fewer than 20 would not resolve 0.05 LSB
LEAST_HITS_PER_CODE = 20

MODEL_SOURCES = ("benches/pipeline_tb.sv", "model/mdac_stage.sv", "rtl/mdac_logic.sv")
AGREEMENT_SOURCES = ("benches/agreement_tb.sv", "model/mdac_stage.sv", "rtl/mdac_logic.sv")

# longest list of inputs that the pipeline bench converts in one run
MOST_INPUTS = 8192

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ModelError(RuntimeError):
    """A block simulation, a fit or a model run that can't give its figure."""


@dataclass
class StageParameters:
    gain: float
    dac_gain: float
    offset: float
    tau_ns: float
    threshold_hi: float
    threshold_lo: float
    swing: float

    def svh(self, origin):
        values = {
            "STAGE_GAIN": self.gain,
            "STAGE_DAC_GAIN": self.dac_gain,
            "STAGE_OFFSET": self.offset,
            "STAGE_TAU_NS": self.tau_ns,
            "STAGE_THRESHOLD_HI": self.threshold_hi,
            "STAGE_THRESHOLD_LO": self.threshold_lo,
            "STAGE_SWING": self.swing,
        }
        lines = [f"// Stage model parameters, written by mazstage.model from {origin}\n"]
        lines += [f"localparam real {name} = {float(value)!r};\n" for name, value in values.items()]
        return "".join(lines)

    def figures(self):
        return {
            "gain": self.gain,
            "dac_gain": self.dac_gain,
            "residue_offset_mv": self.offset * 1e3,
            "tau_ns": self.tau_ns,
            "threshold_hi_mv": self.threshold_hi * 1e3,
            "threshold_lo_mv": self.threshold_lo * 1e3,
            "swing_mv": self.swing * 1e3,
        }


# ---- fits -------------------------------------------------------------------------------------

def fit_stage(levels):
    """Gain and offset from the D = 0 levels, reference gain from the D = +1 and D = -1 levels.

    levels: (vin, vres, D) triples.
    """
    middle = [(vin, vres) for vin, vres, d in levels if d == 0]
    outer = [(vin, vres, d) for vin, vres, d in levels if d != 0]
    if len(middle) < 3:
        raise ModelError(f"{len(middle)} levels decide D = 0, and the gain fit needs three")
    if not any(d == 1 for _, _, d in outer) or not any(d == -1 for _, _, d in outer):
        raise ModelError("the reference gain needs a level at D = +1 and one at D = -1")

    count = len(middle)
    mean_vin = sum(vin for vin, _ in middle) / count
    mean_vres = sum(vres for _, vres in middle) / count
    spread = sum((vin - mean_vin) ** 2 for vin, _ in middle)
    if spread == 0:
        raise ModelError("the D = 0 levels all sit at one input")
    gain = sum((vin - mean_vin) * (vres - mean_vres) for vin, vres in middle) / spread
    offset = mean_vres - gain * mean_vin

    dac_gains = [(gain * vin + offset - vres) / (d * VREF) for vin, vres, d in outer]
    return gain, sum(dac_gains) / len(dac_gains), offset


def settling_tau_ns(times_ns, values, start_ns, final):
    """Time constant of the settling tail: the time from 10 % to 1 % of the step left, over ln 10.

    Each bound is taken where the error last leaves it, so ringing counts against the fit.
    """
    if abs(final) < 1e-3:
        raise ModelError(f"a step of {final * 1e3:.3f} mV is too small to fit")

    def last_exit(share):
        bound = share * abs(final)
        last = None
        for index in range(1, len(times_ns)):
            if times_ns[index] <= start_ns:
                continue
            before = abs(final - values[index - 1])
            after = abs(final - values[index])
            if before > bound >= after:
                fraction = (before - bound) / (before - after)
                last = times_ns[index - 1] + fraction * (times_ns[index] - times_ns[index - 1])
            elif after > bound:
                last = None
        if last is None:
            raise ModelError(f"the residue does not settle within {share:.0%} of its step")
        return last

    return (last_exit(0.01) - last_exit(0.10)) / math.log(10)


def threshold(steps, decisions, vdd):
    """Input midway between the last step that decides low and the first that decides high."""
    bits = [value > vdd / 2 for value in decisions]
    flips = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(flips) != 1 or bits[flips[0]] is not True:
        raise ModelError(f"the comparator flips {len(flips)} times over its staircase, not once upward")
    index = flips[0]
    return (steps[index - 1] + steps[index]) / 2


def overload_shortfalls(levels, gain, dac_gain, offset):
    """How far each overload residue falls short of G vin - Gd D Vref + Vos, in volts.

    levels: (vin, vres, D) triples, each beyond the thresholds on the side of its sign.
    """
    shortfalls = []
    for vin, vres, d in levels:
        if d != (1 if vin > 0 else -1):
            raise ModelError(f"the overload level {vin} V decided D = {d}")
        line = gain * vin - dac_gain * d * VREF + offset
        if vres * line <= 0:
            raise ModelError(f"the residue at {vin} V is {vres * 1e3:.1f} mV, "
                             f"against {line * 1e3:.1f} mV on its line")
        shortfalls.append(abs(line) - abs(vres))
    return shortfalls


def saturated_swing(levels):
    """Smaller of the two saturated residues at the deepest levels, each checked against the level
    before it.

    levels: (vin, vres, D) triples of SATURATION_LEVELS, run with both references at vcm.
    """
    residues = {vin: vres for vin, vres, _ in levels}
    if sorted(residues) != sorted(SATURATION_LEVELS):
        raise ModelError(f"saturation levels {sorted(residues)}, not {sorted(SATURATION_LEVELS)}")
    deepest = max(SATURATION_LEVELS)
    before = max(level for level in SATURATION_LEVELS if level < deepest)
    swings = []
    for sign in (1, -1):
        high, low = residues[sign * deepest], residues[sign * before]
        if high * sign <= 0 or low * sign <= 0:
            raise ModelError(f"the saturated residue at {sign * deepest} V has the wrong sign")
        growth = abs(high) - abs(low)
        if growth > SATURATED_GAIN * 2 * (deepest - before):
            raise ModelError(f"the residue still grows by {growth * 1e3:.1f} mV from {sign * before} V "
                             f"to {sign * deepest} V, so the amplifier is not saturated")
        swings.append(abs(high))
    return min(swings)


# ---- code density -----------------------------------------------------------------------------

def read_hits(path):
    """Hits per code from the histogram that the pipeline bench writes, one 'code hits' line each."""
    columns = read_columns(path, ("code", "hits"), "the code histogram")
    codes = [int(code) for code in columns["code"]]
    if sorted(codes) != list(range(CODES)) or any(hits != int(hits) for hits in columns["hits"]):
        raise TableError(f"{path}: {len(codes)} lines, not one whole count for each code from 0 to {CODES - 1}")
    hits = dict(zip(codes, columns["hits"]))
    return [int(hits[code]) for code in range(CODES)]


def code_density(hits):
    """DNL and INL in LSB from a ramp's histogram, the two end codes left out, and missing codes."""
    inner = hits[1:-1]
    average = sum(inner) / len(inner)
    if average < LEAST_HITS_PER_CODE:
        raise ModelError(f"{average:.1f} hits a code resolve only {1 / max(average, 1):.3f} LSB")
    dnl = [count / average - 1 for count in inner]
    inl = []
    total = 0.0
    for value in dnl:
        total += value
        inl.append(total)
    return {
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_lsb": max(abs(value) for value in inl),
        "missing_codes": sum(1 for count in inner if count == 0),
        "hits_per_code": average,
    }


# ---- runs -------------------------------------------------------------------------------------

def staircase(levels, step_at_ns=71.0, edge_ns=1.0):
    """PWL points for one level a period from FIRST_PERIOD on, each stepping in the phi2 before it."""
    points = [(0.0, 0.0)]
    value = 0.0
    for index, level in enumerate(levels):
        at = (FIRST_PERIOD + index - 1) * PERIOD_NS + step_at_ns - edge_ns
        points += [(at, value), (at + edge_ns, level)]
        value = level
    return " ".join(f"{time:g}n {volts:.6g}" for time, volts in points)


def comparator_staircase(centre, count, step_at_ns=10.0, edge_ns=0.1, lead=THRESHOLD_LEAD):
    """PWL points for a staircase of count steps of THRESHOLD_STEP across centre, one a period.

    The first step starts lead periods late, and the input holds the first step's value until then.
    """
    points = []
    for index in range(count):
        value = centre - THRESHOLD_SPAN + index * THRESHOLD_STEP
        at = (index + lead) * PERIOD_NS + step_at_ns
        points += [(at, value), (at + PERIOD_NS - edge_ns, value)]
    points = [(0.0, points[0][1])] + points
    return " ".join(f"{time:g}n {volts:.6g}" for time, volts in points)


def fill(template, **values):
    text = (ROOT / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ModelError(f"{template}: nothing given for {', '.join(sorted(set(left)))}")
    return text


def run_ngspice(directory, name, deck):
    """Runs one deck in batch mode, one thread, and fails on any error that ngspice reports."""
    run_deck(directory, name, deck, SPICE_INIT)


def saturation_start_ns(count):
    """Instant at which the references move to vcm, in the gap after the read of level count - 1."""
    return (FIRST_PERIOD + count - 1) * PERIOD_NS + SATURATION_FROM_NS


def stage_levels(directory, name, levels, vdd, saturation=(), step_ns=LEVEL_STEP_NS):
    """Residue of the stage on transistors at each level, then at each saturation level with both
    references at vcm, and its waveform."""
    header, netlist = simulation_files()
    steps = tuple(levels) + tuple(saturation)
    stop_ns = (len(steps) + FIRST_PERIOD) * PERIOD_NS + 50
    saturation_from_ns = saturation_start_ns(len(levels)) if saturation else 0
    deck = fill("benches/model_levels.cir", HEADER=header, NETLIST=netlist, ROOT=ROOT,
                LEVELS=staircase(steps), STOP=f"{stop_ns:g}n", STEP=f"{step_ns:g}n", COUNT=len(steps),
                SATURATION=f"{saturation_from_ns * 1e-9:g}")
    run_ngspice(directory, name, deck)
    _, rows = read_print(directory / "residue_samples.txt", ("vin_sample", "vres_sample", "d1_sample", "d0_sample"))
    if len(rows) != len(steps):
        raise ModelError(f"{len(rows)} samples for {len(steps)} levels")
    samples = []
    for row, level in zip(rows, steps):
        if abs(row["vin_sample"] - level) > 1e-4:
            raise ModelError(f"level {level} V was read as {row['vin_sample']} V")
        samples.append((level, row["vres_sample"], decision(row["d1_sample"], row["d0_sample"], vdd / 2)))
    return samples


def read_wave(path):
    columns = read_columns(path, ("time", "value"), "the residue waveform")
    return list(columns["time"] * 1e9), list(columns["value"])


def stage_tau_ns(directory, samples):
    """Slowest settling time constant over the levels whose residue steps by 0.2 V or more."""
    times, values = read_wave(directory / "residue_wave.txt")
    taus = []
    for index, (_, vres, _) in enumerate(samples):
        if abs(vres) < 0.2:
            continue
        start = (index + FIRST_PERIOD) * PERIOD_NS + 50
        window = [(time, value) for time, value in zip(times, values) if start - 1 <= time <= start + 45.5]
        taus.append(settling_tau_ns([time for time, _ in window], [value for _, value in window], start, vres))
    if not taus:
        raise ModelError("no level steps the residue by 0.2 V for the settling fit")
    return max(taus)


def comparator_thresholds(directory, vdd):
    header, netlist = simulation_files()
    count = int(round(2 * THRESHOLD_SPAN / THRESHOLD_STEP)) + 1
    deck = fill("benches/model_thresholds.cir", HEADER=header, NETLIST=netlist,
                HIGH=comparator_staircase(VREF / 4, count), LOW=comparator_staircase(-VREF / 4, count),
                STOP=f"{(count + THRESHOLD_LEAD) * PERIOD_NS:g}n", COUNT=count, LEAD=THRESHOLD_LEAD)
    run_ngspice(directory, "thresholds", deck)
    _, rows = read_print(directory / "threshold_samples.txt",
                         ("step_hi", "decision_hi", "step_lo", "decision_lo", "decided"))
    if len(rows) != count:
        raise ModelError(f"{len(rows)} comparator periods for {count} steps")
    if any(row["decided"] < vdd / 2 for row in rows):
        raise ModelError("a comparator did not decide in one of its periods")
    high = threshold([row["step_hi"] for row in rows], [row["decision_hi"] for row in rows], vdd)
    low = threshold([row["step_lo"] for row in rows], [row["decision_lo"] for row in rows], vdd)
    return high, low


def stage_swing(overload, saturated, gain, dac_gain, offset):
    """Swing of the residue: the overload residues where they clip, else the saturated residue."""
    shortfalls = overload_shortfalls(overload, gain, dac_gain, offset)
    if max(shortfalls) > CLIPPED_SHORTFALL:
        print("the residue clips at the overload levels, which give the swing", flush=True)
        return min(abs(vres) for _, vres, _ in overload)

    # take the saturated residue where the overload levels stay on their line
    print("the residue does not clip at the overload levels, so the saturation levels give the swing",
          flush=True)
    swing = saturated_swing(saturated)
    unclipped = max(abs(vres) for _, vres, _ in overload)
    if swing < unclipped - CLIPPED_SHORTFALL:
        raise ModelError(f"a saturated swing of {swing * 1e3:.1f} mV is below the unclipped overload "
                         f"residue of {unclipped * 1e3:.1f} mV")
    return swing


def block_parameters(directory, vdd):
    """The model's parameters from the stage and comparator simulations at this corner, and the
    stage's residues at the overload levels."""
    samples = stage_levels(directory, "levels", PARAMETER_LEVELS + OVERLOAD_LEVELS, vdd, SATURATION_LEVELS,
                           step_ns=FIT_STEP_NS)
    overload_from = len(PARAMETER_LEVELS)
    saturation_from = overload_from + len(OVERLOAD_LEVELS)
    fitted = samples[:overload_from]
    overload = samples[overload_from:saturation_from]
    gain, dac_gain, offset = fit_stage(fitted)
    tau = stage_tau_ns(directory, fitted)
    high, low = comparator_thresholds(directory, vdd)
    swing = stage_swing(overload, samples[saturation_from:], gain, dac_gain, offset)
    return StageParameters(gain, dac_gain, offset, tau, high, low, swing), overload


def run_icarus(directory, sources, arguments, name="bench"):
    """Runs a model bench with the parameter file in directory."""
    return run([ROOT / source for source in sources], directory, name, arguments,
               include=(directory, ROOT / "benches"))


def pipeline(directory, parameters, origin):
    (directory / "stage_params.svh").write_text(parameters.svh(origin))
    run_icarus(directory, MODEL_SOURCES, [f"+hits={directory / 'code_hits.txt'}"])
    return code_density(read_hits(directory / "code_hits.txt"))


def read_codes(text, count):
    """Codes that the pipeline bench printed for a list of inputs, one 'input K vin V code C' line each."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("input "):
            continue
        match = re.fullmatch(r"input (\d+) vin (\S+) code (\d+)", line.strip())
        if not match:
            raise ModelError(f"not an input line: {line.strip()!r}")
        try:
            found[int(match.group(1))] = (float(match.group(2)), int(match.group(3)))
        except ValueError:
            raise ModelError(f"not a number in {line.strip()!r}") from None
    if sorted(found) != list(range(count)):
        raise ModelError(f"the pipeline printed {len(found)} codes for {count} inputs")
    return [found[index] for index in range(count)]


def convert(directory, parameters, origin, inputs, sources=MODEL_SOURCES):
    """Output code of the pipeline for each input, in order."""
    if not 1 <= len(inputs) <= MOST_INPUTS:
        raise ModelError(f"{len(inputs)} inputs, at most {MOST_INPUTS}")
    (directory / "stage_params.svh").write_text(parameters.svh(origin))
    (directory / "inputs.txt").write_text("".join(f"{level!r}\n" for level in inputs))
    output = run_icarus(directory, sources, [f"+inputs={directory / 'inputs.txt'}", f"+count={len(inputs)}"],
                        "convert")
    codes = read_codes(output, len(inputs))
    for level, (vin, _) in zip(inputs, codes):
        if abs(vin - level) > 1e-6:
            raise ModelError(f"input {level} V was converted as {vin} V")
    return [code for _, code in codes]


def read_model_levels(text, count):
    """Residues that the agreement bench printed, one 'level K vin V vres R' line each."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"level (\d+) vin (\S+) vres (\S+)", line.strip())
        if match:
            try:
                found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise ModelError(f"not a number in {line.strip()!r}") from None
    if sorted(found) != list(range(count)):
        raise ModelError(f"the model printed {len(found)} levels of {count}")
    return [found[index] for index in range(count)]


def agreement_error_mv(transistor, model):
    """Largest difference of the residues, transistors against model, level by level, in mV."""
    if len(transistor) != len(model):
        raise ModelError(f"{len(transistor)} transistor levels against {len(model)} model levels")
    worst = 0.0
    for (vin, vres, _), (model_vin, model_vres) in zip(transistor, model):
        if abs(vin - model_vin) > 1e-6:
            raise ModelError(f"level {vin} V against the model's {model_vin} V")
        worst = max(worst, abs(vres - model_vres) * 1e3)
    return worst


def model_levels(directory, parameters, origin, name, levels):
    """The model's residue at each level, from the agreement bench."""
    (directory / "stage_params.svh").write_text(parameters.svh(origin))
    (directory / f"{name}_levels.txt").write_text("".join(f"{level!r}\n" for level in levels))
    output = run_icarus(directory, AGREEMENT_SOURCES,
                        [f"+levels={directory / (name + '_levels.txt')}", f"+count={len(levels)}"],
                        f"{name}_model")
    return read_model_levels(output, len(levels))


def agreement(directory, parameters, origin, vdd):
    transistor = stage_levels(directory, "agreement", AGREEMENT_LEVELS, vdd)
    model = model_levels(directory, parameters, origin, "agreement", AGREEMENT_LEVELS)
    return agreement_error_mv(transistor, model)


def overload_figures(directory, parameters, origin, overload):
    """Shortfall of the transistors' overload residues from their line, and the model's error there."""
    shortfalls = overload_shortfalls(overload, parameters.gain, parameters.dac_gain, parameters.offset)
    model = model_levels(directory, parameters, origin, "overload", [vin for vin, _, _ in overload])
    return {
        "overload_shortfall_mv": max(shortfalls) * 1e3,
        "overload_error_mv": agreement_error_mv(overload, model),
    }


def vdd_from_environment():
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise ModelError("SIGNOFF_VDD is not set")
    return float(vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("pipeline", "agreement"))
    arguments = parser.parse_args(argv)

    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    try:
        vdd = vdd_from_environment()
        parameters, overload = block_parameters(directory, vdd)
        origin = f"the block simulations at {corner}"
        for name, value in parameters.figures().items():
            print(f"{name} = {value:.6g}")
        figures = overload_figures(directory, parameters, origin, overload)
        if arguments.mode == "pipeline":
            figures.update(pipeline(directory, parameters, origin))
        else:
            figures["error_mv"] = agreement(directory, parameters, origin, vdd)
    except (ModelError, TableError, IcarusError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
