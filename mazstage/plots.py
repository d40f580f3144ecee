"""Datasheet plots of the MDAC from the benches' outputs."""

import argparse
import sys
import tomllib
from pathlib import Path

from mazstage.model import ModelError, code_density, read_hits
from mazstage.residue import errors_mv, in_range, read_samples
from mazstage.tables import TableError, read_columns

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "mazstage.limits.toml"


def corner_supplies(path=LIMITS):
    """Supply of each corner of the sign-off limits, by corner name."""
    with open(path, "rb") as limits:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(limits)["corner"]}


def residue_error_curve(levels):
    """Levels within the input range in order of vin, with the residue error less the mid-scale
    error, in mV. Overload levels are left out, as the residue rows leave them out."""
    ordered = sorted((level for level in levels if in_range(level)), key=lambda level: level.vin)
    return [level.vin for level in ordered], errors_mv(ordered, lambda level: level.vres)


def plot_residue_error(runs, output, supplies, netlist):
    """One curve a corner; runs maps a corner name to its samples file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, path in runs.items():
        print(f"reading {corner} from {path}")
        vin, error = residue_error_curve(read_samples(path, supplies[corner]))
        axes.plot(vin, error, marker=".", linewidth=1, label=corner)

    # limit lines
    for limit in (1.5, -1.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("residue error (mV)")
    axes.set_title(f"Residue error, {netlist}, mid-scale error removed", fontsize=10)
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def read_loop(path):
    """Frequency, loop gain in dB and loop phase in degrees, from the loop bench's loop_gain.txt."""
    columns = read_columns(path, ("frequency", "gain", "phase"), "the loop curves")
    return [list(columns[name]) for name in ("frequency", "gain", "phase")]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_loop(runs, output, netlist):
    """Loop gain and phase of the amplification phase, one curve a corner."""
    plt = pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for corner, path in runs.items():
        print(f"reading {corner} from {path}")
        frequency, gain, phase = read_loop(path)
        gain_axes.semilogx(frequency, gain, linewidth=1, label=corner)
        phase_axes.semilogx(frequency, phase, linewidth=1, label=corner)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title(f"Differential loop in phi2, {netlist}", fontsize=10)
    gain_axes.legend(fontsize=8, ncol=4)
    phase_axes.axhline(-120, color="grey", linestyle="--", linewidth=0.8)
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def plot_dnl(path, corner, output):
    """DNL of each code of the 10-bit pipeline from the model bench's histogram."""
    plt = pyplot()
    print(f"reading {corner} from {path}")
    hits = read_hits(path)
    figures = code_density(hits)
    average = figures["hits_per_code"]
    codes = list(range(1, len(hits) - 1))
    dnl = [hits[code] / average - 1 for code in codes]
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.plot(codes, dnl, linewidth=0.6)
    for limit in (0.5, -0.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("output code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_ylim(-0.6, 0.6)
    axes.set_title(f"10-bit pipeline, stage model at {corner}, worst DNL {figures['dnl_lsb']:.3f} LSB", fontsize=10)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


# phase edges in ns within one 100 ns period: (rise, fall)
PHASES = {"phi1": (0.0, 46.0), "phi1e": (0.0, 45.0), "phi2": (50.0, 96.0)}


def plot_timing(output, periods=2, period_ns=100.0):
    """The bench's phases and rst_n over the first periods after reset."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 2.6), dpi=100)
    names = ["phi1", "phi1e", "phi2", "rst_n"]
    for row, name in enumerate(names):
        base = (len(names) - 1 - row) * 1.5
        times, levels = [0.0], [0.0]
        for period in range(periods):
            start = period * period_ns
            if name == "rst_n":
                edges = [(98.0, None)] if period == 0 else []
            else:
                edges = [(start + PHASES[name][0], start + PHASES[name][1])]
            for rise, fall in edges:
                times += [rise, rise]
                levels += [levels[-1], 1.0]
                if fall is not None:
                    times += [fall, fall]
                    levels += [1.0, 0.0]
        times.append(periods * period_ns)
        levels.append(levels[-1])
        axes.plot(times, [base + level for level in levels], color="black", linewidth=1)
        axes.text(-4, base + 0.4, name, ha="right", va="center", fontsize=9)

    # mark the edges that the stage uses
    for period in range(periods):
        start = period * period_ns
        axes.axvline(start + 45.0, color="tab:blue", linestyle=":", linewidth=0.8)
        axes.axvline(start + 96.0, color="tab:red", linestyle=":", linewidth=0.8)
    axes.text(145.0, 6.1, "comparators latch", color="tab:blue", fontsize=8, ha="right")
    axes.text(196.0, 6.1, "d1 d0 read", color="tab:red", fontsize=8, ha="right")
    axes.set_xlim(-30, periods * period_ns)
    axes.set_ylim(-0.3, 6.6)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def corner_runs(parser, runs, supplies):
    parsed = {}
    for run in runs:
        corner, _, path = run.partition("=")
        if corner not in supplies or not path:
            parser.error(f"{run!r} is not CORNER=FILE with a corner of {', '.join(supplies)}")
        parsed[corner] = path
    return parsed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    residue = commands.add_parser("residue", help="residue error against vin")
    residue.add_argument("runs", nargs="+", metavar="CORNER=FILE", help="residue_samples.txt of each corner")
    residue.add_argument("--output", default="doc/residue_error.png")
    residue.add_argument("--netlist", choices=("extracted core", "schematic"), required=True)
    loop = commands.add_parser("loop", help="loop gain and phase")
    loop.add_argument("runs", nargs="+", metavar="CORNER=FILE", help="loop_gain.txt of each corner")
    loop.add_argument("--output", default="doc/loop_gain.png")
    loop.add_argument("--netlist", choices=("extracted core", "schematic"), required=True)
    dnl = commands.add_parser("dnl", help="DNL of the model's pipeline")
    dnl.add_argument("run", metavar="CORNER=FILE", help="code_hits.txt of the model bench")
    dnl.add_argument("--output", default="doc/pipeline_dnl.png")
    timing = commands.add_parser("timing", help="phases and reset")
    timing.add_argument("--output", default="doc/timing.png")
    arguments = parser.parse_args(argv)

    supplies = corner_supplies()
    try:
        if arguments.plot == "residue":
            plot_residue_error(corner_runs(parser, arguments.runs, supplies), arguments.output, supplies,
                               arguments.netlist)
        elif arguments.plot == "loop":
            plot_loop(corner_runs(parser, arguments.runs, supplies), arguments.output, arguments.netlist)
        elif arguments.plot == "dnl":
            (corner, path), = corner_runs(parser, [arguments.run], supplies).items()
            plot_dnl(path, corner, arguments.output)
        else:
            plot_timing(arguments.output)
    except (TableError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
