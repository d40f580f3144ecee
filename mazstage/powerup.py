"""Settling of the MDAC after a supply ramp and after a power-down pulse."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from mazstage.residue import VREF, decision
from mazstage.tables import TableError, read_print

PARAMETERS = ("ramp_end", "vcm_level", "vdd_level", "pd_rise", "pd_fall")
COLUMNS = ("read_time", "vin_sample", "vres_sample", "cm_sample", "d1_sample", "d0_sample")
CM_TOLERANCE_V = 20e-3
LEVEL_TOLERANCE_V = 1.5e-3
LEVEL_V = 0.6
MIN_IN_WINDOW = 10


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
    pd_rise: float
    pd_fall: float
    samples: list

    def window(self, start, stop):
        """Indices of the samples read after start and before stop."""
        return [index for index, sample in enumerate(self.samples) if start < sample.time < stop]


def read_record(path):
    """Ramp and power-down times and the period samples from the file that the bench wrote."""
    parameters, rows = read_print(path, COLUMNS, PARAMETERS)
    threshold = parameters["vdd_level"] / 2
    samples = [Sample(row["read_time"], row["vin_sample"], row["vres_sample"], row["cm_sample"],
                      decision(row["d1_sample"], row["d0_sample"], threshold)) for row in rows]
    record = Record(parameters["ramp_end"], parameters["vcm_level"], parameters["pd_rise"],
                    parameters["pd_fall"], samples)
    if not record.ramp_end < record.pd_rise < record.pd_fall:
        raise TableError(f"{path}: the ramp must end before pd rises, and pd must rise before it falls")

    # check that each window holds enough samples and the known level
    for name, start, stop in (("after the ramp", record.ramp_end, record.pd_rise),
                              ("after power-down", record.pd_fall, math.inf)):
        indices = record.window(start, stop)
        if len(indices) < MIN_IN_WINDOW:
            raise TableError(f"{path}: {len(indices)} samples {name}, at least {MIN_IN_WINDOW} needed")
        if not any(abs(samples[index].vin - LEVEL_V) < 1e-3 for index in indices):
            raise TableError(f"{path}: no sample at the known level of {LEVEL_V} V {name}")
    return record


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


def settling_us(record, start, stop=math.inf):
    """Time after start from which every sample up to stop is good, or the window's length."""
    indices = record.window(start, stop)
    flags = [good(record, index) for index in indices]
    if not flags[-1]:
        return (record.samples[indices[-1]].time - start) * 1e6
    first = len(flags) - 1
    while first > 0 and flags[first - 1]:
        first -= 1
    return max(0.0, record.samples[indices[first]].time - start) * 1e6


def settled_us(record):
    """Settling after the supply ramp, judged up to the power-down pulse."""
    return settling_us(record, record.ramp_end, record.pd_rise)


def wakeup_us(record):
    """Settling after pd falls, judged to the end of the run."""
    return settling_us(record, record.pd_fall)


def wake_code_errors(record):
    """Conversions after the first one that follows pd's fall whose code is not their input's decision.

    The first conversion after pd falls runs with the logic's register still clear and reads D = 0.
    """
    indices = record.window(record.pd_fall, math.inf)[1:]
    return sum(record.samples[index].decision != record.samples[index].expected_decision for index in indices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", nargs="?", help="samples file (default: powerup_samples.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = arguments.samples or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup_samples.txt")

    try:
        record = read_record(path)
        print(f"read {len(record.samples)} periods from {path}")
        figures = {"settled_us": settled_us(record), "wakeup_us": wakeup_us(record),
                   "wake_code_errors": wake_code_errors(record)}
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
