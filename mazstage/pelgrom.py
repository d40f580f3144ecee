"""Pelgrom sizing of the flip-around capacitors"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "direct_mismatch.sp"

# MIM model of the kit (sky130_fd_pr__cap_mim_m3_1)
CAP_DW_UM = 0.15
CAP_DENSITY_F_PER_UM2 = 2e-15
KIT_K_UNIT = 0.0047

# Error budget at the output, where a ratio error eps gives eps (vin - D Vref), at most eps x 0.75 V
RATIO_SHARE_MV = 0.5
ERROR_SCALE_V = 0.75
SIGMA_EPS_BUDGET = RATIO_SHARE_MV * 1e-3 / (3 * ERROR_SCALE_V)

# Margin for the sign-off estimate of the gain sigma
# A sigma from 40 mismatch samples has a standard error of sigma / sqrt(2 (40 - 1)), so the
# predicted sigma is kept two standard errors under the budget.
MISMATCH_SAMPLES = 40
ESTIMATE_MARGIN = 1 + 2 / math.sqrt(2 * (MISMATCH_SAMPLES - 1))

# Instrument
NOISE_AF = 50.0
NAVG = 10
MIN_PAIRS = 3

# Pair spread below which the readings carry no mismatch, far under the kit's smallest (3e-4)
SPREAD_FLOOR = 1e-5
KTC_TEMPERATURE_K = 300.0

READING = re.compile(
    r"^q_w(?P<width>\d+(?:d\d+)?)l(?P<length>\d+(?:d\d+)?)n(?P<units>\d+)_p(?P<pair>\d+)_(?P<side>[ab])"
    r"\s*=\s*(?P<value>\S+)", re.IGNORECASE)
STEP = re.compile(r"^vstep\s*=\s*(?P<value>\S+)", re.IGNORECASE)


class ReadingsError(Exception):
    pass


class NoSpreadError(Exception):
    pass


def progress(message):
    print(f"pelgrom: {message}", file=sys.stderr, flush=True)


def actual_area_um2(width_um, length_um):
    return (width_um + CAP_DW_UM) * (length_um + CAP_DW_UM)


def size_tag(width_um, length_um, units):
    return f"w{width_um:g}l{length_um:g}n{units}".replace(".", "d")


@dataclass
class SizeReadings:
    width_um: float
    length_um: float
    units: int
    side_a: np.ndarray
    side_b: np.ndarray

    @property
    def name(self):
        return f"w{self.width_um:g}l{self.length_um:g}".replace(".", "d")

    @property
    def tag(self):
        return size_tag(self.width_um, self.length_um, self.units)

    @property
    def area_um2(self):
        return actual_area_um2(self.width_um, self.length_um)

    @property
    def pairs(self):
        return len(self.side_a)


@dataclass
class SizeStatistics:
    name: str
    area_um2: float
    pairs: int
    sigma_noisy: float
    sigma_noise: float
    navg: int

    @property
    def variance_noise(self):
        return self.sigma_noise ** 2 / self.navg

    @property
    def variance_corrected(self):
        # Remove the averaged instrument noise as in eq. (2), Section III of "Matching Properties
        # of Femtofarad and Sub-Femtofarad MOM Capacitors".
        return self.sigma_noisy ** 2 - self.variance_noise


@dataclass
class PelgromFit:
    k_squared: float
    k_squared_se: float
    sizes: list

    @property
    def k_pair(self):
        return math.sqrt(max(self.k_squared, 0.0))

    @property
    def k_pair_se(self):
        if self.k_squared <= 0:
            return math.sqrt(self.k_squared_se)
        return self.k_squared_se / (2 * self.k_pair)

    @property
    def k_unit(self):
        return self.k_pair / math.sqrt(2)


@dataclass
class Sizing:
    k_pair: float
    unit_um: float
    n_units: int
    budget: float = SIGMA_EPS_BUDGET
    margin: float = ESTIMATE_MARGIN

    @property
    def target(self):
        return self.budget / self.margin

    @property
    def unit_area_um2(self):
        return actual_area_um2(self.unit_um, self.unit_um)

    @property
    def capacitance_f(self):
        return self.n_units * CAP_DENSITY_F_PER_UM2 * self.unit_area_um2

    @property
    def sigma_eps(self):
        # The differential residue averages the independent ratio errors of its two halves,
        # so sigma(eps) = K_unit / sqrt(N A) = K_pair / sqrt(2 N A).
        return self.k_pair / math.sqrt(2 * self.n_units * self.unit_area_um2)

    @property
    def ratio_error_3sigma_v(self):
        return 3 * self.sigma_eps * ERROR_SCALE_V

    @property
    def ktc_noise_v(self):
        # Differential input-referred noise of the phi1 sample: each half holds kT/(Cs + Cf)
        # on its summing node, and the two halves are independent.
        sampled_f = 2 * self.capacitance_f
        return math.sqrt(2 * constants.Boltzmann * KTC_TEMPERATURE_K / sampled_f)


# Readings

def parse_number(text, path, number, line):
    try:
        value = float(text)
    except ValueError:
        raise ReadingsError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not math.isfinite(value) or value <= 0:
        raise ReadingsError(f"{path}:{number}: reading must be a positive number in '{line.strip()}'")
    return value


def size_from_name(text):
    return float(text.replace("d", "."))


def read_readings(path):
    """Return the step voltage and the pair readings of each size, from ngspice output."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise ReadingsError(f"{path}: readings file not found") from None
    except OSError as error:
        raise ReadingsError(f"{path}: cannot read readings file ({error.strerror})") from None

    step_v = None
    charges = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        step = STEP.match(text)
        if step:
            step_v = parse_number(step["value"], path, number, line)
            continue
        if not text.lower().startswith("q_"):
            continue

        # Reject any reading line that does not parse
        match = READING.match(text)
        if not match:
            raise ReadingsError(f"{path}:{number}: garbled reading '{text}'")
        key = (size_from_name(match["width"]), size_from_name(match["length"]), int(match["units"]))
        index = (int(match["pair"]), match["side"].lower())
        sides = charges.setdefault(key, {})
        if index in sides:
            raise ReadingsError(f"{path}:{number}: reading repeated in '{text}'")
        sides[index] = parse_number(match["value"], path, number, line)

    if step_v is None:
        raise ReadingsError(f"{path}: no 'vstep = ' line with the step of the reference")
    if not charges:
        raise ReadingsError(f"{path}: no charge readings (lines 'q_w..l..n.._p..._a = ...')")

    sizes = []
    for (width, length, units), sides in sorted(charges.items()):
        name = size_tag(width, length, units)
        pairs = 1 + max(pair for pair, _ in sides)
        missing = [f"p{pair:03d}_{side}" for pair in range(pairs) for side in "ab" if (pair, side) not in sides]
        if missing:
            raise ReadingsError(f"{path}: {name} lacks readings {', '.join(missing[:5])}")
        if pairs < MIN_PAIRS:
            raise ReadingsError(f"{path}: {name} has {pairs} pairs, at least {MIN_PAIRS} are needed")
        side_a = np.array([sides[(pair, "a")] for pair in range(pairs)])
        side_b = np.array([sides[(pair, "b")] for pair in range(pairs)])
        sizes.append(SizeReadings(width, length, units, side_a, side_b))
    return step_v, sizes


def write_readings(path, step_v, sizes):
    lines = [f"vstep = {step_v:.6e}"]
    for size in sizes:
        for pair in range(size.pairs):
            lines.append(f"q_{size.tag}_p{pair:03d}_a = {size.side_a[pair]:.6e}")
            lines.append(f"q_{size.tag}_p{pair:03d}_b = {size.side_b[pair]:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


# Statistics

def unit_pair_mismatch(size, side_a, side_b):
    # Two sides of NE units differ by sqrt(NE) less than one pair of units.
    return (side_a - side_b) / ((side_a + side_b) / 2) * math.sqrt(size.units)


def check_spread(sizes):
    for size in sizes:
        spread = np.std(unit_pair_mismatch(size, size.side_a, size.side_b), ddof=1)
        if spread < SPREAD_FLOOR:
            raise NoSpreadError(
                f"{size.name}: the pair readings show no mismatch (relative spread {spread:.1e}, "
                f"floor {SPREAD_FLOOR:.0e}). The model section carries no capacitor mismatch; the kit's "
                "sections without mismatch (tt, ss, ff) set MC_MM_SWITCH = 0, so use a mismatch "
                "section such as tt_mm.")


def average_noisy_readings(capacitance_f, noise_af, navg, rng):
    noise_f = noise_af * 1e-18
    readings = capacitance_f[:, np.newaxis] + rng.normal(0.0, noise_f, (len(capacitance_f), navg))
    return readings.mean(axis=1)


def size_statistics(size, capacitance_a, capacitance_b, noise_af, navg):
    mismatch = unit_pair_mismatch(size, capacitance_a, capacitance_b)
    nominal_f = np.mean(np.concatenate([capacitance_a, capacitance_b]))

    # Refer one reading's noise to the unit pair mismatch: two readings, NE units
    sigma_noise = math.sqrt(2 * size.units) * noise_af * 1e-18 / nominal_f
    return SizeStatistics(size.name, size.area_um2, size.pairs, float(np.std(mismatch, ddof=1)),
                          sigma_noise, navg)


def fit_pelgrom(statistics, iterations=4):
    """Fit sigma^2(dC/C) = K_pair^2 / A over the sizes by weighted least squares."""
    # A is the actual plate area, as Pelgrom's law is applied in Section IV-D of the same paper.
    # Fit the variance, where the noise correction may leave a small negative value that a
    # fit of sigma could not take.
    inverse_area = np.array([1 / size.area_um2 for size in statistics])
    variance = np.array([size.variance_corrected for size in statistics])
    variance_noise = np.array([size.variance_noise for size in statistics])
    degrees = np.array([size.pairs - 1 for size in statistics], dtype=float)

    # Weight by the sample variance's own error, from the model after the first pass
    noisy = np.array([size.sigma_noisy ** 2 for size in statistics])
    for _ in range(iterations):
        variance_se = noisy * np.sqrt(2 / degrees)
        if np.any(variance_se <= 0):
            raise NoSpreadError("a size has zero spread, so the fit has no weight for it")
        (k_squared,), covariance = curve_fit(lambda x, k2: k2 * x, inverse_area, variance, p0=[variance.mean()],
                                             sigma=variance_se, absolute_sigma=True)
        model = max(k_squared, 0.0) * inverse_area + variance_noise
        noisy = np.where(model > 0, model, noisy)
    return PelgromFit(float(k_squared), float(math.sqrt(covariance[0, 0])), statistics)


def analyse(step_v, sizes, noise_af=NOISE_AF, navg=NAVG, seed=1):
    check_spread(sizes)
    rng = np.random.default_rng(seed)
    statistics = []
    for size in sizes:
        capacitance_a = average_noisy_readings(size.side_a / step_v, noise_af, navg, rng)
        capacitance_b = average_noisy_readings(size.side_b / step_v, noise_af, navg, rng)
        statistics.append(size_statistics(size, capacitance_a, capacitance_b, noise_af, navg))
    fit = fit_pelgrom(statistics)
    if fit.k_squared <= 0:
        raise NoSpreadError(f"no mismatch above the instrument noise ({noise_af:g} aF, {navg} readings)")
    return fit


# Sizing

def size_array(k_pair, unit_um, budget=SIGMA_EPS_BUDGET, margin=ESTIMATE_MARGIN, even=True):
    """Smallest count of square units with K_pair / sqrt(2 N A) within budget / margin."""
    target = budget / margin
    needed_area = k_pair ** 2 / (2 * target ** 2)
    n_units = max(1, math.ceil(needed_area / actual_area_um2(unit_um, unit_um) * (1 - 1e-12)))

    # round up to an even count, so each capacitor splits into pairs placed point-symmetric
    # about the centre of the common-centroid array
    if even:
        n_units += n_units % 2
    return Sizing(k_pair, unit_um, n_units, budget, margin)


def report_lines(fit, sizing):
    lines = []
    for size in fit.sizes:
        sigma = math.copysign(math.sqrt(abs(size.variance_corrected)), size.variance_corrected)
        lines += [f"sigma_noisy_{size.name}_pct = {100 * size.sigma_noisy:.5f}",
                  f"sigma_corr_{size.name}_pct = {100 * sigma:.5f}",
                  f"k_pair_{size.name}_pct_um = {100 * sigma * math.sqrt(size.area_um2):.4f}"]
    lines += [
        f"k_pair_pct_um = {100 * fit.k_pair:.4f}",
        f"k_pair_se_pct_um = {100 * fit.k_pair_se:.4f}",
        f"k_unit_pct_um = {100 * fit.k_unit:.4f}",
        f"n_units = {sizing.n_units}",
        f"unit_w_um = {sizing.unit_um:g}",
        f"unit_l_um = {sizing.unit_um:g}",
        f"cs_pf = {1e12 * sizing.capacitance_f:.4f}",
        f"cf_pf = {1e12 * sizing.capacitance_f:.4f}",
        f"sigma_eps_pct = {100 * sizing.sigma_eps:.5f}",
        f"sigma_eps_budget_pct = {100 * sizing.budget:.5f}",
        f"sigma_eps_target_pct = {100 * sizing.target:.5f}",
        f"ratio_error_3sigma_mv = {1e3 * sizing.ratio_error_3sigma_v:.4f}",
        f"ktc_noise_uv = {1e6 * sizing.ktc_noise_v:.2f}",
    ]
    return lines


# Simulation

def model_header(section, seed, pdk_root=None):
    """Model section of the kit's combined library, loaded by its own includes."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = library.read_text().splitlines()
    except OSError:
        raise ReadingsError(f"{library}: kit library not found (set PDK_ROOT)") from None

    # Copy the section's lines, with its includes made absolute
    body = None
    for line in text:
        words = line.split()
        if body is None:
            if words[:2] == [".lib", section]:
                body = []
            continue
        if words[:1] == [".endl"]:
            break
        if words[:1] == [".include"]:
            line = f".include {library.parent / words[1]}"
        body.append(line)
    if body is None:
        raise ReadingsError(f"{library}: no section '{section}'")

    return "\n".join([f"* {section} models, seed {seed}", *body,
                      f".option seed={seed}", ".temp 27",
                      ".param vdd=1.8 vcm=0.9 vrefp=1.4 vrefn=0.4 fs=10e6", ""])


def run_bench(section="tt_mm", seed=1, bench=BENCH, log=None):
    """Run the bench in ngspice and return the path of its output."""
    bench = Path(bench)
    if not bench.is_file():
        raise ReadingsError(f"{bench}: bench not found")
    if shutil.which("ngspice") is None:
        raise ReadingsError("ngspice not found on PATH")

    with tempfile.TemporaryDirectory(prefix="pelgrom-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        (folder / "deck.sp").write_text(model_header(section, seed) + bench.read_text())

        progress(f"running ngspice on {bench.name} with section {section}, seed {seed}")
        with open(folder / "deck.log", "w") as output:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = (folder / "deck.log").read_text(errors="replace").splitlines()[-15:]
            raise ReadingsError(f"ngspice failed with code {result.returncode}:\n" + "\n".join(tail))

        if log is None:
            handle, log = tempfile.mkstemp(prefix="pelgrom-", suffix=".log")
            os.close(handle)
        else:
            progress(f"ngspice output kept in {log}")
        log = Path(log)
        shutil.copyfile(folder / "deck.log", log)
    return log


def fit_file(path, noise_af, navg, seed):
    step_v, sizes = read_readings(path)
    progress(f"read {sum(2 * size.pairs for size in sizes)} readings of {len(sizes)} sizes from {path}")
    for size in sizes:
        progress(f"{size.name}: {size.pairs} pairs of {size.units} units, A = {size.area_um2:.2f} um2")
    fit = analyse(step_v, sizes, noise_af, navg, seed)
    progress(f"fit K_pair = {100 * fit.k_pair:.4f} +- {100 * fit.k_pair_se:.4f} % um")
    return fit


def print_sizing(fit, unit_um):
    sizing = size_array(fit.k_pair, unit_um)
    progress(f"sizing {sizing.n_units} units of {unit_um:g} x {unit_um:g} um for sigma(eps) "
             f"<= {100 * sizing.target:.4f} % (budget {100 * sizing.budget:.4f} % over {sizing.margin:.4f})")
    for line in report_lines(fit, sizing):
        print(line, flush=True)


def repeat(seeds, section, noise_af, navg, bench):
    expected = math.sqrt(2) * KIT_K_UNIT
    misses = 0
    for seed in range(1, seeds + 1):
        log = run_bench(section, seed, bench)
        try:
            fit = fit_file(log, noise_af, navg, seed)
        finally:
            log.unlink()
        deviation = (fit.k_pair - expected) / fit.k_pair_se
        missed = abs(deviation) > 3
        misses += missed
        progress(f"seed {seed}: K_pair = {100 * fit.k_pair:.4f} +- {100 * fit.k_pair_se:.4f} % um, "
                 f"{deviation:+.2f} standard errors from the kit{', MISS' if missed else ''}")
    print(f"k_pair_kit_pct_um = {100 * expected:.4f}")
    print(f"seeds = {seeds}")
    print(f"misses = {misses}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mazstage.pelgrom",
                                     description="Pelgrom fit of MIM pair mismatch and sizing of Cs and Cf.")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="simulate the direct mismatch bench, fit and size")
    fit_parser = commands.add_parser("fit", help="fit readings from a file and size")
    repeat_parser = commands.add_parser("repeat", help="repeat the kit fit over seeds and count misses")
    fit_parser.add_argument("file", type=Path)
    for command in (run_parser, fit_parser, repeat_parser):
        command.add_argument("--noise", type=float, default=NOISE_AF, help="rms noise of one reading (aF)")
        command.add_argument("--navg", type=int, default=NAVG, help="readings averaged for each capacitor")
    run_parser.add_argument("--seed", type=int, default=1, help="seed of the models and of the instrument noise")
    fit_parser.add_argument("--seed", type=int, default=1, help="seed of the instrument noise")
    for command in (run_parser, fit_parser):
        command.add_argument("--unit", type=float, default=11.0, help="side of the square unit (um)")
    for command in (run_parser, repeat_parser):
        command.add_argument("--section", default="tt_mm", help="model section of the kit")
        command.add_argument("--bench", type=Path, default=BENCH)
    run_parser.add_argument("--log", type=Path, help="keep the ngspice output here")
    repeat_parser.add_argument("--seeds", type=int, default=20)
    options = parser.parse_args(argv)

    if options.navg < 1:
        parser.error("--navg must be at least 1")
    try:
        if options.command == "repeat":
            repeat(options.seeds, options.section, options.noise, options.navg, options.bench)
            return 0
        if options.command == "run":
            log = run_bench(options.section, options.seed, options.bench, options.log)
            try:
                fit = fit_file(log, options.noise, options.navg, options.seed)
            finally:
                if options.log is None:
                    log.unlink()
        else:
            fit = fit_file(options.file, options.noise, options.navg, options.seed)
        print_sizing(fit, options.unit)
    except (ReadingsError, NoSpreadError) as error:
        print(f"pelgrom: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
