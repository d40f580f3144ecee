"""Residue figures of the MDAC from the samples that a bench prints."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

VREF = 1.0
COLUMNS = ("vin_sample", "vres_sample", "d1_sample", "d0_sample", "held_sample")


class SampleError(ValueError):
    """The samples file is missing, incomplete or unreadable."""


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
        raise SampleError(f"output code 11 (d1 = {d1:.3f} V, d0 = {d0:.3f} V) is not a decision")
    return codes[bits]


def read_table(path, columns, parameters=()):
    """Named scalars and the rows of the table that ngspice's print wrote, checked for the names given."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SampleError(f"{path}: cannot read the samples ({error.strerror})") from None

    values = {}
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        match = re.fullmatch(r"(?:\w+\.)?(\w+) = (\S+)", line.strip())
        if match and match.group(1) in parameters:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SampleError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            continue
        if words[:1] == ["Index"]:
            header = words[1:]
            continue
        if not words or not re.fullmatch(r"\d+", words[0]):
            continue
        if header is None:
            raise SampleError(f"{path}:{number}: a row comes before the column names")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise SampleError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(header):
            raise SampleError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
        rows.append(dict(zip(header, row)))

    missing = [name for name in parameters if name not in values]
    if missing:
        raise SampleError(f"{path}: missing parameters {', '.join(missing)}")
    if header is None or not rows:
        raise SampleError(f"{path}: no table of samples")
    missing = [name for name in columns if name not in header]
    if missing:
        raise SampleError(f"{path}: missing columns {', '.join(missing)}")
    return values, rows


def read_samples(path, vdd):
    """Levels from the table that ngspice's print wrote, one row a level."""
    _, rows = read_table(path, COLUMNS)
    threshold = vdd / 2
    return [Level(row["vin_sample"], row["vres_sample"],
                  decision(row["d1_sample"], row["d0_sample"], threshold), row["held_sample"])
            for row in rows]


def mid_scale(levels):
    """The first level at vin = 0, whose error is the offset that is removed."""
    for level in levels:
        if abs(level.vin) < 1e-9:
            return level
    raise SampleError("no level at vin = 0 to take the mid-scale offset from")


def errors_mv(levels, value):
    """Error of value against 2 vin - D Vref at each level, less the error at mid-scale, in mV."""
    zero = mid_scale(levels)
    offset = value(zero) - zero.ideal
    return [(value(level) - level.ideal - offset) * 1e3 for level in levels]


def worst_error_mv(levels, value, select=lambda level: True):
    """Largest error magnitude of value over the selected levels, in mV."""
    errors = [abs(error) for level, error in zip(levels, errors_mv(levels, value)) if select(level)]
    if not errors:
        raise SampleError("no level of that decision")
    return max(errors)


def residue_figures(levels):
    """Residue error over all levels, at D = +1 and D = -1 apart, and held on the load."""
    def residue(level):
        return level.vres

    return {
        "error_mv": worst_error_mv(levels, residue),
        "error_pos_mv": worst_error_mv(levels, residue, lambda level: level.decision == 1),
        "error_neg_mv": worst_error_mv(levels, residue, lambda level: level.decision == -1),
        "held_error_mv": worst_error_mv(levels, lambda level: level.held),
    }


def level_at(levels, vin):
    matches = [level for level in levels if abs(level.vin - vin) < 1e-6]
    if not matches:
        raise SampleError(f"no level at vin = {vin} V")
    return matches[0]


def gain_figures(levels, span=0.15):
    """Stage gain between vin = -span and +span, and the input-referred offset."""
    low, zero, high = level_at(levels, -span), level_at(levels, 0.0), level_at(levels, span)
    if {low.decision, zero.decision, high.decision} != {0}:
        raise SampleError("the gain levels must all decide D = 0")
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
    except SampleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read {len(levels)} levels from {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
