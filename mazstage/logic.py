"""Stage logic checks in Icarus and on the transistors."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from mazstage.icarus import IcarusError
from mazstage.icarus import run as run_bench
from mazstage.ngspice import SpiceError, simulation_files
from mazstage.ngspice import run as run_deck
from mazstage.tables import TableError, read_columns, require

INPUTS = ("qhi", "qhib", "qlo", "qlob", "dhi", "dlo", "phi1e", "phi2", "rst_n", "pd")
OUTPUTS = ("cclk", "d1", "d0", "selp", "selpb", "selz", "selzb", "seln", "selnb")
STATES = 1536
REACHABLE = 1280
STATE_NS = 4.0
EDGE_NS = 0.1
SAMPLE_NS = 3.5
HIGH = 0.8
LOW = 0.2

RTL = "rtl/mdac_logic.sv"
TRUTH_BENCH = "benches/logic_truth_tb.sv"
RESET_BENCH = "benches/logic_reset_tb.sv"
TABLE = "logic_outputs.txt"


class LogicError(RuntimeError):
    """A logic bench could not run, or its output could not be read."""


def simulate_rtl(bench, rtl, folder, name):
    """Output of one Icarus testbench around the RTL."""
    return run_bench([bench, rtl], folder, name)


def read_truth(text):
    """Vectors (inputs, register, outputs) in step order and the failure count of the truth-table bench."""
    vectors = {}
    failures = None
    listed = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"vector (\d+) ([01]{10}) ([01]) ([01xz]{9})", line)
        if match:
            step = int(match.group(1))
            if step >= STATES or step in vectors:
                raise LogicError(f"line {number}: step {step} out of range or repeated")
            vectors[step] = match.group(2, 3, 4)
            continue
        match = re.fullmatch(r"state \d+: (\d+) wrong outputs", line)
        if match:
            listed += int(match.group(1))
            continue
        match = re.fullmatch(r"failures = (\d+)", line)
        if match and failures is None:
            failures = int(match.group(1))
            continue
        raise LogicError(f"line {number}: not a line of the truth-table bench: {line!r}")

    # check the count and the coverage
    # The register is set only while rst_n is high and pd low, so 1024 input states with it clear
    # and 256 with it set are all the states that can be reached, and each must appear.
    if failures is None:
        raise LogicError("the truth-table bench printed no failure count")
    if failures != listed:
        raise LogicError(f"the truth-table bench counts {failures} failures but lists {listed}")
    if len(vectors) != STATES:
        raise LogicError(f"the truth-table bench printed {len(vectors)} of {STATES} steps")
    ordered = [vectors[step] for step in range(STATES)]
    rst_n = INPUTS.index("rst_n")
    pd = INPUTS.index("pd")
    for step, (inputs, register, _) in enumerate(ordered):
        if register == "1" and (inputs[rst_n] == "0" or inputs[pd] == "1"):
            raise LogicError(f"step {step}: the register is set while rst_n is low or pd high")
    missed = REACHABLE - len({(inputs, register) for inputs, register, _ in ordered})
    if missed:
        raise LogicError(f"the truth-table bench misses {missed} of the {REACHABLE} reachable states")
    return ordered, failures


def read_reset(text):
    """Unknown output count of the reset test, which must have checked all three windows."""
    unknown = None
    listed = 0
    checked = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"checked (\d+) samples (in reset|in power-down|after the first decision)", line)
        if match and match.group(2) not in checked:
            checked[match.group(2)] = int(match.group(1))
            continue
        match = re.fullmatch(r"[\d.]+ ns: (\d+) unknown outputs, [01xz]{9}", line)
        if match:
            listed += int(match.group(1))
            continue
        match = re.fullmatch(r"unknown_outputs = (\d+)", line)
        if match and unknown is None:
            unknown = int(match.group(1))
            continue
        raise LogicError(f"line {number}: not a line of the reset test: {line!r}")

    # check the count and every window
    if unknown is None:
        raise LogicError("the reset test printed no unknown count")
    if unknown != listed:
        raise LogicError(f"the reset test counts {unknown} unknown outputs but lists {listed}")
    for window in ("in reset", "in power-down", "after the first decision"):
        if not checked.get(window):
            raise LogicError(f"the reset test checked no sample {window}")
    return unknown


def pwl(levels):
    """PWL points of one input, one level a state, with the bench's edges."""
    points = [(0.0, levels[0])]
    for state in range(1, len(levels)):
        if levels[state] != levels[state - 1]:
            start = state * STATE_NS
            points += [(start, levels[state - 1]), (start + EDGE_NS, levels[state])]
    words = [f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def transistor_deck(vectors, header, netlist):
    """ngspice deck that drives the transistor logic through the given input vectors."""
    lines = ["stage logic on transistors through the RTL vectors", "",
             f".include {header}", f".include {netlist}", "",
             "* supply", "vsupply vdd_in 0 {vdd}", "rsupply vdd_in vdd 0.5", "",
             "* inputs through 100 ohm with 0.1 ns edges"]
    for position, name in enumerate(INPUTS):
        levels = [inputs[position] == "1" for inputs, _, _ in vectors]
        lines.append(f"v{name} {name}_src 0 {pwl(levels)}")
        lines.append(f"r{name} {name}_src {name} 100")
    end = len(vectors) * STATE_NS
    saved = " ".join(f"v({name})" for name in ("vdd_in",) + OUTPUTS)
    ports = INPUTS[:-1] + OUTPUTS + INPUTS[-1:]
    lines += ["", "* logic under test, pd last as in the cell",
              f"xlogic vdd 0 {' '.join(ports)} logic", "",
              "* loads: two comparator clocks, the reference switch gates and the code outputs",
              "vcm_load cm_load 0 {vcm}",
              "xload_hi vdd 0 cm_load cm_load cm_load cm_load cclk hi_q hi_qb hi_dec comparator",
              "xload_lo vdd 0 cm_load cm_load cm_load cm_load cclk lo_q lo_qb lo_dec comparator"]
    lines += [f"c{name} {name} 0 100f" for name in OUTPUTS[3:]]
    lines += ["cd1 d1 0 10f", "cd0 d0 0 10f", "",
              f".save {saved}", "",
              "* Loosen reltol for this run alone, which halves its time. Only logic levels are read,",
              "* 3.4 ns after each edge, where the sign-off tolerance gives the same levels within 0.1 mV.",
              ".option reltol=1e-3",
              f".tran 0.5n {end:g}n", "",
              ".control", "run", "linearize",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {TABLE} {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveforms(path):
    """Time and named columns of the table that wrdata wrote."""
    return require(read_columns(path, what="the transistor outputs"), ("time", "vdd_in") + OUTPUTS, path)


def digitise(waveforms, states):
    """Output levels of each state read 3.5 ns into it: 1 above 80% of the supply, 0 below 20%, else x."""
    time = waveforms["time"]
    sample = (np.arange(states) * STATE_NS + SAMPLE_NS) * 1e-9
    if time[-1] < sample[-1]:
        raise LogicError(f"the transistor run ends at {time[-1] * 1e9:.1f} ns, before its last state")
    supply = waveforms["vdd_in"][0]
    columns = []
    for name in OUTPUTS:
        level = np.interp(sample, time, waveforms[name])
        columns.append(np.where(level > HIGH * supply, "1", np.where(level < LOW * supply, "0", "x")))
    return ["".join(bits) for bits in zip(*columns)]


def mismatches(rtl, transistors):
    """Outputs that differ between the RTL and the transistors, state by state; x never matches."""
    if len(rtl) != len(transistors):
        raise LogicError(f"{len(rtl)} RTL states against {len(transistors)} transistor states")
    differing = []
    for state, (expected, observed) in enumerate(zip(rtl, transistors)):
        count = sum(a != b or a not in "01" for a, b in zip(expected, observed))
        if count:
            differing.append((state, count))
    return differing


def simulate_transistors(vectors, folder, header, netlist):
    """Digitised transistor outputs for the vectors, from one ngspice run in folder."""
    folder = Path(folder)
    table = folder / TABLE
    table.unlink(missing_ok=True)
    run_deck(folder, "logic_vectors", transistor_deck(vectors, header, netlist))
    return digitise(read_waveforms(table), len(vectors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help=f"logic under test (default: {RTL})")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--transistors", action="store_true",
                        help="compare the transistor logic with the RTL instead of running the RTL's own tests")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        header, netlist = simulation_files() if arguments.transistors else (None, None)

        # run the truth table in Icarus
        print(f"logic: truth table of {arguments.rtl} in Icarus, {STATES} steps from a reset", flush=True)
        vectors, failures = read_truth(simulate_rtl(TRUTH_BENCH, arguments.rtl, folder, "truth"))

        # run the reset test in Icarus
        if not arguments.transistors:
            print(f"logic: reset test of {arguments.rtl} in Icarus", flush=True)
            unknown = read_reset(simulate_rtl(RESET_BENCH, arguments.rtl, folder, "reset"))
            print(f"failures = {failures}")
            print(f"unknown_outputs = {unknown}")
            return 0

        # drive the transistors through the same vectors
        print(f"logic: transistor logic in ngspice through the same {STATES} steps", flush=True)
        transistors = simulate_transistors(vectors, folder, header, netlist)
        differing = mismatches([outputs for _, _, outputs in vectors], transistors)
    except (LogicError, IcarusError, TableError, SpiceError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for step, count in differing:
        inputs, register, outputs = vectors[step]
        print(f"step {step}: inputs {inputs}, register {register}, RTL {outputs}, "
              f"transistors {transistors[step]}, {count} differ")
    print(f"transistor_mismatches = {sum(count for _, count in differing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
