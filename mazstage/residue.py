"""Residue figures of the MDAC from the samples that a bench prints."""

import argparse
import os
import sys
from dataclasses import dataclass

from mazstage.tables import TableError, read_print

VREF = 1.0

# inputs beyond full scale by more than this are overload levels
FULL_SCALE_TOLERANCE = 1e-3
COLUMNS = ("vin_sample", "vres_sample", "d1_sample", "d0_sample", "held_sample")


@dataclass
class Level:
    vin: float
    vres: float
    decision: int
    held: float

    @property
    def ideal(self):
        return 2 * self.vin - self.decision * VREF


def decision(d1, d0, threshold):
    """Stage decision D from the output code (00 is -1, 01 is 0, 10 is +1)."""
    bits = (d1 > threshold, d0 > threshold)
    codes = {(False, False): -1, (False, True): 0, (True, False): 1}
    if bits not in codes:
        raise TableError(f"output code 11 (d1 = {d1:.3f} V, d0 = {d0:.3f} V) is not a decision")
    return codes[bits]


def read_samples(path, vdd):
    """Levels from the table that ngspice's print wrote, one row a level."""
    _, rows = read_print(path, COLUMNS)
    threshold = vdd / 2
    return [Level(row["vin_sample"], row["vres_sample"],
                  decision(row["d1_sample"], row["d0_sample"], threshold), row["held_sample"])
            for row in rows]


def mid_scale(levels):
    """The first level at vin = 0, whose error is the offset that is removed."""
    for level in levels:
        if abs(level.vin) < 1e-9:
            return level
    raise TableError("no level at vin = 0 to take the mid-scale offset from")


def errors_mv(levels, value):
    """Error of value against 2 vin - D Vref at each level, less the error at mid-scale, in mV."""
    zero = mid_scale(levels)
    offset = value(zero) - zero.ideal
    return [(value(level) - level.ideal - offset) * 1e3 for level in levels]


def worst_error_mv(levels, value, select=lambda level: True):
    """Largest error magnitude of value over the selected levels, in mV."""
    errors = [abs(error) for level, error in zip(levels, errors_mv(levels, value)) if select(level)]
    if not errors:
        raise TableError("no level of that decision")
    return max(errors)


def in_range(level):
    return abs(level.vin) <= VREF + FULL_SCALE_TOLERANCE


def residue_figures(levels):
    """Residue error over the levels within the input range, at D = +1 and D = -1 apart, held on the
    load, and after each overload level."""
    def residue(level):
        return level.vres

    positions = [index for index, level in enumerate(levels) if in_range(level)]
    inside = [levels[index] for index in positions]
    figures = {
        "error_mv": worst_error_mv(inside, residue),
        "error_pos_mv": worst_error_mv(inside, residue, lambda level: level.decision == 1),
        "error_neg_mv": worst_error_mv(inside, residue, lambda level: level.decision == -1),
        "held_error_mv": worst_error_mv(inside, lambda level: level.held),
    }

    # levels that follow an overload, judged with the same mid-scale offset
    overloads = [index for index, level in enumerate(levels) if not in_range(level)]
    if overloads:
        after = [index + 1 for index in overloads if index + 1 < len(levels) and in_range(levels[index + 1])]
        if len(after) != len(overloads):
            raise TableError("an overload level is the last level or is followed by another overload")
        errors = dict(zip(positions, errors_mv(inside, residue)))
        figures["overload_recovery_mv"] = max(abs(errors[index]) for index in after)
    return figures


def level_at(levels, vin):
    matches = [level for level in levels if abs(level.vin - vin) < 1e-6]
    if not matches:
        raise TableError(f"no level at vin = {vin} V")
    return matches[0]


def gain_figures(levels, span=0.15):
    """Stage gain between vin = -span and +span, and the input-referred offset."""
    low, zero, high = level_at(levels, -span), level_at(levels, 0.0), level_at(levels, span)
    if {low.decision, zero.decision, high.decision} != {0}:
        raise TableError("the gain levels must all decide D = 0")
    return {
        "gain": (high.vres - low.vres) / (2 * span),
        "offset_mv": zero.vres / 2 * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("residue", "gain"))
    parser.add_argument("samples", nargs="?", help="samples file (default: residue_samples.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply, for the logic threshold (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    path = arguments.samples or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "residue_samples.txt")
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        parser.error("no supply given: pass --vdd or set SIGNOFF_VDD")

    try:
        levels = read_samples(path, float(vdd))
        figures = residue_figures(levels) if arguments.mode == "residue" else gain_figures(levels)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read {len(levels)} levels from {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
