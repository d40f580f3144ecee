"""Settling time of the MDAC after a supply ramp."""

import argparse
import os
import sys
from dataclasses import dataclass

from mazstage.residue import VREF, decision
from mazstage.tables import TableError, read_print

PARAMETERS = ("ramp_end", "vcm_level", "vdd_level")
COLUMNS = ("read_time", "vin_sample", "vres_sample", "cm_sample", "d1_sample", "d0_sample")
CM_TOLERANCE_V = 20e-3
LEVEL_TOLERANCE_V = 1.5e-3
LEVEL_V = 0.6
MIN_AFTER_RAMP = 10


@dataclass
class Sample:
    time: float
    vin: float
    vres: float
    cm: float
    decision: int

    @property
    def expected_decision(self):
        """Decision that the level's input asks for, from the thresholds at +-Vref/4."""
        if self.vin > VREF / 4:
            return 1
        if self.vin < -VREF / 4:
            return -1
        return 0

    @property
    def ideal(self):
        return 2 * self.vin - self.expected_decision * VREF


@dataclass
class Record:
    ramp_end: float
    vcm: float
    samples: list


def read_record(path):
    """Ramp parameters and period samples from the file that the bench's control block wrote."""
    parameters, rows = read_print(path, COLUMNS, PARAMETERS)
    threshold = parameters["vdd_level"] / 2
    samples = [Sample(row["read_time"], row["vin_sample"], row["vres_sample"], row["cm_sample"],
                      decision(row["d1_sample"], row["d0_sample"], threshold)) for row in rows]
    after = [sample for sample in samples if sample.time > parameters["ramp_end"]]
    if len(after) < MIN_AFTER_RAMP:
        raise TableError(f"{path}: {len(after)} samples after the ramp, at least {MIN_AFTER_RAMP} needed")
    if not any(abs(sample.vin - LEVEL_V) < 1e-3 for sample in after):
        raise TableError(f"{path}: no sample at the known level of {LEVEL_V} V after the ramp")
    return Record(parameters["ramp_end"], parameters["vcm_level"], samples)


def good(record, index):
    """True where the output common mode holds and, at the known level, its residue and decision do."""
    sample = record.samples[index]
    if abs(sample.cm - record.vcm) > CM_TOLERANCE_V:
        return False
    if abs(sample.vin - LEVEL_V) > 1e-3:
        return True
    if index == 0:
        return False

    # remove the offset with the mid-scale sample just before
    zero = record.samples[index - 1]
    if abs(zero.vin) > 1e-3:
        raise TableError(f"sample {index - 1} at {zero.vin:.4f} V is not the mid-scale level before the known one")
    if sample.decision != sample.expected_decision or zero.decision != zero.expected_decision:
        return False
    error = (sample.vres - sample.ideal) - (zero.vres - zero.ideal)
    return abs(error) <= LEVEL_TOLERANCE_V


def settled_us(record):
    """Time after the ramp's end from which every sample is good, or the run's length after the ramp."""
    flags = [good(record, index) for index in range(len(record.samples))]
    last = record.samples[-1].time - record.ramp_end
    if not flags[-1]:
        return last * 1e6
    first = len(flags) - 1
    while first > 0 and flags[first - 1]:
        first -= 1
    return max(0.0, record.samples[first].time - record.ramp_end) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", nargs="?", help="samples file (default: powerup_samples.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = arguments.samples or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup_samples.txt")

    try:
        record = read_record(path)
        print(f"read {len(record.samples)} periods from {path}")
        figure = settled_us(record)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settled_us = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
