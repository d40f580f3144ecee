"""Reset and power-down release at eight phases of the period, in Icarus and on the transistors."""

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

RTL = "rtl/mdac_logic.sv"
BENCH = "benches/reset_release_tb.sv"
TABLE = "release_edges.txt"

RELEASES = 8
PERIOD_NS = 100.0
PHASE_EDGES_NS = (0.0, 45.0, 50.0, 96.0)
CLEARANCE_NS = 1.0
WINDOW_NS = 2.0
EDGE_NS = 0.1
DECISIONS = ("cclk", "dhi", "dlo")
EDGES = {"phi1e falls": ("phi1e", False), "cclk rises": ("cclk", True), "dhi rises": ("dhi", True),
         "dlo rises": ("dlo", True), "rst_n falls": ("rst_n", False), "rst_n rises": ("rst_n", True),
         "pd rises": ("pd", True), "pd falls": ("pd", False)}
CLEARS = {"rst_n": ("rst_n falls", "rst_n rises"), "pd": ("pd rises", "pd falls")}


class ReleaseError(RuntimeError):
    """The release bench could not run, or its output could not be read."""


def read_events(text):
    """Edge times in ns by name, and the end of the run, from the Icarus bench's output."""
    events = {name: [] for name in EDGES}
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+ (?:rises|falls)) at (\d+\.\d+)", line)
        if match and match.group(1) in EDGES:
            events[match.group(1)].append(float(match.group(2)))
            continue
        match = re.fullmatch(r"end at (\d+\.\d+)", line)
        if match and end is None:
            end = float(match.group(1))
            continue
        raise ReleaseError(f"line {number}: not a line of the release bench: {line!r}")
    if end is None:
        raise ReleaseError("the release bench printed no end time")
    return events, end


def pairs_of(events, signal):
    """Pairs (assertion, release) of one clear input in ns, checked to alternate."""
    asserted, released = (events[name] for name in CLEARS[signal])
    if len(asserted) != RELEASES or len(released) != RELEASES:
        raise ReleaseError(f"{len(asserted)} assertions and {len(released)} releases of {signal}, "
                           f"{RELEASES} of each expected")
    pairs = list(zip(asserted, released))
    times = [time for pair in pairs for time in pair]
    if times != sorted(times) or len(set(times)) != len(times):
        raise ReleaseError(f"the assertions and releases of {signal} do not alternate")
    return pairs


def schedule(events):
    """Releases (signal, assertion, release) in ns, rst_n from power-up and then pd, in time order.

    Each input must be released at the same eight phases, clear of the phase edges, and the two
    must never be asserted together, so that every release lets the register go.
    """
    pairs = {signal: pairs_of(events, signal) for signal in CLEARS}
    if pairs["rst_n"][0][0] != 0.0:
        raise ReleaseError(f"the run starts out of reset, rst_n first falls at {pairs['rst_n'][0][0]:.3f} ns")
    releases = sorted(((signal, *pair) for signal in CLEARS for pair in pairs[signal]), key=lambda row: row[1])
    for before, after in zip(releases, releases[1:]):
        if after[1] <= before[2]:
            raise ReleaseError(f"{after[0]} is asserted at {after[1]:.3f} ns while {before[0]} is still "
                               "asserted")

    # keep every release clear of the phase edges and at a phase of its own
    phases = {signal: sorted(release % PERIOD_NS for _, release in pairs[signal]) for signal in CLEARS}
    for phase in phases["rst_n"]:
        distance = min(abs((phase - edge + PERIOD_NS / 2) % PERIOD_NS - PERIOD_NS / 2) for edge in PHASE_EDGES_NS)
        if distance < CLEARANCE_NS:
            raise ReleaseError(f"a release at {phase:.3f} ns into the period is within {CLEARANCE_NS} ns "
                               "of a phase edge")
    if len(set(phases["rst_n"])) != RELEASES:
        raise ReleaseError("two releases fall at the same phase of the period")
    if not np.allclose(phases["pd"], phases["rst_n"], rtol=0, atol=1e-6):
        raise ReleaseError("pd is not released at the phases of rst_n")
    return releases


def count(events, releases, end, window_ns=WINDOW_NS):
    """Decisions on time and late after each release, and late decisions before the first one.

    A decision is a rise of cclk or of either comparator's decided flag. It is on time within
    window_ns after a fall of phi1e, and late anywhere else. releases holds (signal, assertion,
    release) in time order.
    """
    falls = np.array(sorted(events["phi1e falls"]))
    rows = [{"signal": signal, "release": release, "on_time": dict.fromkeys(DECISIONS, 0), "late": 0,
             "delay": 0.0} for signal, _, release in releases]
    late_before = 0
    for name in DECISIONS:
        for time in events[f"{name} rises"]:
            earlier = falls[falls <= time + 1e-6]
            delay = time - earlier[-1] if earlier.size else np.inf
            owners = [row for row in rows if row["release"] <= time <= end]
            if not owners:
                late_before += delay > window_ns
            elif delay <= window_ns:
                owners[-1]["on_time"][name] += 1
                owners[-1]["delay"] = max(owners[-1]["delay"], delay)
            else:
                owners[-1]["late"] += 1
    return rows, late_before


def require_decisions(rows, what):
    """Fails unless the clock and both flags rose on time after every release."""
    for row in rows:
        missing = [name for name in DECISIONS if row["on_time"][name] == 0]
        if missing:
            raise ReleaseError(f"{what}: no rise of {', '.join(missing)} on a fall of phi1e after "
                               f"the release of {row['signal']} at {row['release']:.3f} ns")


def report(rows, late_before, what):
    """Prints one line a release and returns the late decisions."""
    for row in rows:
        on_time = " ".join(f"{name} {row['on_time'][name]}" for name in DECISIONS)
        print(f"{what}: {row['signal']:5s} released at {row['release']:8.3f} ns ({row['release'] % PERIOD_NS:6.3f} "
              f"ns into the period), on time {on_time} (latest {row['delay']:.3f} ns after phi1e), "
              f"late {row['late']}")
    if late_before:
        print(f"{what}: {late_before} late decisions before the first release")
    return late_before + sum(row["late"] for row in rows)


def pwl(pairs, asserted="0", idle="{vdd}"):
    """PWL points of a clear input from its (assertion, release) pairs, with the bench's edges."""
    points = [f"0 {asserted if pairs and pairs[0][0] == 0 else idle}"]
    for assertion, release in pairs:
        if assertion > 0:
            points += [f"{assertion:g}n {idle}", f"{assertion + EDGE_NS:g}n {asserted}"]
        points += [f"{release:g}n {asserted}", f"{release + EDGE_NS:g}n {idle}"]
    rows = [" ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def transistor_deck(releases, end, header, netlist):
    """ngspice deck of the logic and its two comparators through the same releases."""
    saved = "v(vdd_in) v(phi1e) v(cclk) v(dhi) v(dlo) v(rst_n) v(pd)"
    pairs = {signal: [(assertion, release) for name, assertion, release in releases if name == signal]
             for signal in CLEARS}
    lines = [
        "reset release on transistors", "",
        f".include {header}", f".include {netlist}", "",
        "* supply", "vsupply vdd_in 0 {vdd}", "rsupply vdd_in vdd 0.5", "",
        "* phases, rst_n and pd, 0.1 ns edges through 100 ohm",
        "vphi1e phi1e_src 0 pulse(0 {vdd} 0 0.1n 0.1n 44.9n 100n)",
        "rphi1e phi1e_src phi1e 100",
        "vphi2 phi2_src 0 pulse(0 {vdd} 50n 0.1n 0.1n 45.9n 100n)",
        "rphi2 phi2_src phi2 100",
        f"vrst rst_src 0 {pwl(pairs['rst_n'])}",
        "rrst rst_src rst_n 100",
        f"vpd pd_src 0 {pwl(pairs['pd'], asserted='{vdd}', idle='0')}",
        "rpd pd_src pd 100", "",
        "* input at mid-scale and the ladder's taps, 250 mV from either threshold",
        "vin in_src 0 {vcm}",
        "rinp in_src inp 50",
        "rinn in_src inn 50",
        "vthhi thhi 0 {vrefn + 0.625 * (vrefp - vrefn)}",
        "vthlo thlo 0 {vrefn + 0.375 * (vrefp - vrefn)}", "",
        "* comparators and logic, connected as in the stage",
        "xcmphi vdd 0 inp inn thhi thlo cclk qhi qhib dhi comparator",
        "xcmplo vdd 0 inp inn thlo thhi cclk qlo qlob dlo comparator",
        "xlogic vdd 0 qhi qhib qlo qlob dhi dlo phi1e phi2 rst_n cclk d1 d0 selp selpb selz selzb seln selnb pd logic",
        "", "* reference switch gates and code outputs",
    ]
    lines += [f"c{name} {name} 0 100f" for name in ("selp", "selpb", "selz", "selzb", "seln", "selnb")]
    lines += ["cd1 d1 0 10f", "cd0 d0 0 10f", "",
              f".save {saved}", "",
              "* Loosen reltol and allow 5 ns steps between edges, which makes the run five times faster.",
              "* The edges moved by less than 10 ps against the sign-off tolerance and 0.1 ns steps.",
              ".option reltol=1e-3",
              f".tran 0.1n {end:g}n 0 5n", "",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {TABLE} {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time, values, level, rising):
    """Times in ns at which values cross level in the given direction, interpolated."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return list((time[index] + fraction * (time[index + 1] - time[index])) * 1e9)


def read_edges(path, end):
    """Edge times in ns by name, from the table that wrdata wrote, crossing half the supply."""
    table = require(read_columns(path, what="the release waveforms"),
                    ("time", "vdd_in", "phi1e", "cclk", "dhi", "dlo", "rst_n", "pd"), path)
    time = table["time"]
    if time[-1] * 1e9 < end - 1e-3:
        raise ReleaseError(f"the transistor run ends at {time[-1] * 1e9:.1f} ns, before {end:.1f} ns")
    half = 0.5 * table["vdd_in"][0]
    return {name: crossings(time, table[node], half, rising) for name, (node, rising) in EDGES.items()}


def run_ngspice(folder, deck):
    """Runs the deck in folder on one thread, failing on any error that ngspice reports."""
    (folder / TABLE).unlink(missing_ok=True)
    run_deck(folder, "release", deck)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help=f"logic under test (default: {RTL})")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/release)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "build/release").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        header, netlist = simulation_files()

        # release the RTL in Icarus
        print(f"release: {RELEASES} releases of rst_n and {RELEASES} of pd in {arguments.rtl}, in Icarus",
              flush=True)
        events, end = read_events(run_bench([BENCH, arguments.rtl], folder, "release"))
        releases = schedule(events)
        rows, before = count(events, releases, end)
        rtl_late = report(rows, before, "RTL")
        require_decisions(rows, "RTL")

        # release the transistors at the same instants
        print("release: the same releases on the transistor logic and two comparators, in ngspice", flush=True)
        run_ngspice(folder, transistor_deck(releases, end, header, netlist))
        edges = read_edges(folder / TABLE, end)
        if len(edges["rst_n falls"]) != RELEASES - 1 or len(edges["rst_n rises"]) != RELEASES:
            raise ReleaseError(f"the transistor run shows {len(edges['rst_n rises'])} releases of rst_n, "
                               f"{RELEASES} expected")
        if len(edges["pd rises"]) != RELEASES or len(edges["pd falls"]) != RELEASES:
            raise ReleaseError(f"the transistor run shows {len(edges['pd falls'])} releases of pd, "
                               f"{RELEASES} expected")
        rows, before = count(edges, releases, end)
        transistor_late = report(rows, before, "transistors")
        require_decisions(rows, "transistors")
    except (ReleaseError, IcarusError, TableError, SpiceError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    print(f"rtl_late_decisions = {rtl_late}")
    print(f"transistor_late_decisions = {transistor_late}")
    print(f"late_decisions = {rtl_late + transistor_late}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
