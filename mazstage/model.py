"""Stage model parameters from block simulations, and the model's pipeline and agreement runs."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from mazstage.icarus import IcarusError, run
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

# agreement levels, evenly spread over the input range and 31 mV clear of the thresholds
AGREEMENT_LEVELS = tuple((2 * k - 31) / 32 for k in range(32))

# comparator staircases, 1 mV a period across each nominal threshold
THRESHOLD_SPAN = 0.025
THRESHOLD_STEP = 0.001

# code density: 32 hits a code resolve 1/32 LSB, and fewer than 20 would not resolve 0.05 LSB
LEAST_HITS_PER_CODE = 20

MODEL_SOURCES = ("benches/pipeline_tb.sv", "model/mdac_stage.sv", "rtl/mdac_logic.sv")
AGREEMENT_SOURCES = ("benches/agreement_tb.sv", "model/mdac_stage.sv", "rtl/mdac_logic.sv")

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

    def svh(self, origin):
        return (
            f"// Stage model parameters, written by mazstage.model from {origin}\n"
            f"localparam real STAGE_GAIN = {self.gain!r};\n"
            f"localparam real STAGE_DAC_GAIN = {self.dac_gain!r};\n"
            f"localparam real STAGE_OFFSET = {self.offset!r};\n"
            f"localparam real STAGE_TAU_NS = {self.tau_ns!r};\n"
            f"localparam real STAGE_THRESHOLD_HI = {self.threshold_hi!r};\n"
            f"localparam real STAGE_THRESHOLD_LO = {self.threshold_lo!r};\n"
        )

    def figures(self):
        return {
            "gain": self.gain,
            "dac_gain": self.dac_gain,
            "residue_offset_mv": self.offset * 1e3,
            "tau_ns": self.tau_ns,
            "threshold_hi_mv": self.threshold_hi * 1e3,
            "threshold_lo_mv": self.threshold_lo * 1e3,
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


def comparator_staircase(centre, count, step_at_ns=10.0, edge_ns=0.1):
    """PWL points for a staircase of count steps of THRESHOLD_STEP across centre, one a period."""
    points = []
    for index in range(count):
        value = centre - THRESHOLD_SPAN + index * THRESHOLD_STEP
        at = index * PERIOD_NS + step_at_ns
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
    (directory / ".spiceinit").write_text(SPICE_INIT)
    (directory / f"{name}.sp").write_text(deck)
    print(f"running ngspice on {name}.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (directory / f"{name}.log").write_text(result.stdout)
    errors = [line for line in result.stdout.splitlines()
              if re.search(r"\berror\b|not found|could not|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise ModelError(f"ngspice on {name}.sp: {detail} (log in {directory / (name + '.log')})")


def simulation_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    return header, netlist


def stage_levels(directory, name, levels, vdd):
    """Residue of the stage on transistors at each level, and its waveform."""
    header, netlist = simulation_files()
    stop_ns = (len(levels) + FIRST_PERIOD) * PERIOD_NS + 50
    deck = fill("benches/model_levels.cir", HEADER=header, NETLIST=netlist, ROOT=ROOT,
                LEVELS=staircase(levels), STOP=f"{stop_ns:g}n", COUNT=len(levels))
    run_ngspice(directory, name, deck)
    _, rows = read_print(directory / "residue_samples.txt", ("vin_sample", "vres_sample", "d1_sample", "d0_sample"))
    if len(rows) != len(levels):
        raise ModelError(f"{len(rows)} samples for {len(levels)} levels")
    samples = []
    for row, level in zip(rows, levels):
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
                STOP=f"{count * PERIOD_NS:g}n", COUNT=count)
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


def block_parameters(directory, vdd):
    """The model's parameters from the stage and comparator simulations at this corner."""
    samples = stage_levels(directory, "levels", PARAMETER_LEVELS, vdd)
    gain, dac_gain, offset = fit_stage(samples)
    tau = stage_tau_ns(directory, samples)
    high, low = comparator_thresholds(directory, vdd)
    return StageParameters(gain, dac_gain, offset, tau, high, low)


def run_icarus(directory, sources, arguments):
    """Runs a model bench with the parameter file in directory."""
    return run([ROOT / source for source in sources], directory, "bench", arguments,
               include=(directory, ROOT / "benches"))


def pipeline(directory, parameters, origin):
    (directory / "stage_params.svh").write_text(parameters.svh(origin))
    run_icarus(directory, MODEL_SOURCES, [f"+hits={directory / 'code_hits.txt'}"])
    return code_density(read_hits(directory / "code_hits.txt"))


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


def agreement(directory, parameters, origin, vdd):
    transistor = stage_levels(directory, "agreement", AGREEMENT_LEVELS, vdd)
    (directory / "stage_params.svh").write_text(parameters.svh(origin))
    (directory / "agreement_levels.txt").write_text("".join(f"{level!r}\n" for level in AGREEMENT_LEVELS))
    output = run_icarus(directory, AGREEMENT_SOURCES,
                        [f"+levels={directory / 'agreement_levels.txt'}", f"+count={len(AGREEMENT_LEVELS)}"])
    model = read_model_levels(output, len(AGREEMENT_LEVELS))
    return agreement_error_mv(transistor, model)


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
        parameters = block_parameters(directory, vdd)
        origin = f"the block simulations at {corner}"
        for name, value in parameters.figures().items():
            print(f"{name} = {value:.6g}")
        if arguments.mode == "pipeline":
            figures = pipeline(directory, parameters, origin)
        else:
            figures = {"error_mv": agreement(directory, parameters, origin, vdd)}
    except (ModelError, TableError, IcarusError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
