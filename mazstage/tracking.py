"""Tracking error of the MDAC on a sampled sine."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from scipy.optimize import minimize_scalar

from mazstage.residue import VREF, decision
from mazstage.tables import TableError, read_print

PARAMETERS = ("lead", "period", "fin", "amplitude", "phase", "sampling_edge")
COLUMNS = ("vin_time", "vin_sample", "vres_sample", "d1_sample", "d0_sample")
SEARCH_NS = 20.0
CHECK_V = 1e-3


@dataclass
class Sine:
    amplitude: float
    frequency: float
    phase_degrees: float

    def __call__(self, time):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * time + math.radians(self.phase_degrees))


@dataclass
class Record:
    sine: Sine
    period: float
    edge: float
    lead: int
    vres: list
    decisions: list

    def sample_time(self, index, offset):
        """Sampling instant of counted sample index, offset from the sampling edge."""
        return (self.lead + index) * self.period + self.edge + offset


def read_record(path, vdd):
    """Sine parameters and counted samples from the file that the bench's control block wrote."""
    parameters, rows = read_print(path, COLUMNS, PARAMETERS)
    if len(rows) < 8:
        raise TableError(f"{path}: {len(rows)} samples are too few for a fit")

    sine = Sine(parameters["amplitude"], parameters["fin"], parameters["phase"])
    if parameters["period"] <= 0 or sine.frequency <= 0:
        raise TableError(f"{path}: the period and the sine frequency must be positive")

    # check that the stated sine is the one that was applied
    for index, row in enumerate(rows):
        if abs(sine(row["vin_time"]) - row["vin_sample"]) > CHECK_V:
            raise TableError(f"{path}: sample {index}: the input {row['vin_sample']:.6f} V at "
                              f"{row['vin_time'] * 1e9:.3f} ns is not the stated sine ({sine(row['vin_time']):.6f} V)")

    threshold = vdd / 2
    return Record(sine, parameters["period"], parameters["sampling_edge"], round(parameters["lead"]),
                  [row["vres_sample"] for row in rows],
                  [decision(row["d1_sample"], row["d0_sample"], threshold) for row in rows])


def errors(record, offset):
    """Residue less 2 vin - D Vref at each sample for one sampling offset, less their mean, in V."""
    raw = [vres - (2 * record.sine(record.sample_time(index, offset)) - level * VREF)
           for index, (vres, level) in enumerate(zip(record.vres, record.decisions))]
    mean = sum(raw) / len(raw)
    return [error - mean for error in raw]


def fit(record):
    """Sampling offset from the edge that best explains the residues, and the errors left."""
    def cost(offset_ns):
        return sum(error * error for error in errors(record, offset_ns * 1e-9))

    result = minimize_scalar(cost, bounds=(-SEARCH_NS, SEARCH_NS), method="bounded",
                             options={"xatol": 1e-6})
    if not result.success:
        raise TableError(f"the sampling-instant fit failed: {result.message}")
    if abs(result.x) > 0.99 * SEARCH_NS:
        raise TableError(f"the fitted sampling offset {result.x:.3f} ns lies at the edge of the search")
    return result.x, errors(record, result.x * 1e-9)


def tracking_figures(record):
    offset_ns, residuals = fit(record)
    return {
        "error_mv": max(abs(error) for error in residuals) * 1e3,
        "rms_error_mv": math.sqrt(sum(error * error for error in residuals) / len(residuals)) * 1e3,
        "sampling_offset_ns": offset_ns,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", nargs="?", help="samples file (default: tracking_samples.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply, for the logic threshold (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    path = arguments.samples or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tracking_samples.txt")
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        parser.error("no supply given: pass --vdd or set SIGNOFF_VDD")

    try:
        record = read_record(path, float(vdd))
        print(f"read {len(record.vres)} samples of a {record.sine.frequency / 1e6:.4g} MHz sine from {path}")
        figures = tracking_figures(record)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
