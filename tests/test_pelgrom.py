"""Pelgrom fit and sizing tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from mazstage import direct_mismatch_deck, pelgrom

CASES = Path(__file__).resolve().parent / "cases"
KIT_K_PAIR = math.sqrt(2) * 0.0047
SIDES_UM = (5, 10, 20)
UNITS = 4
PAIRS = 200


def synthetic_sizes(k_pair, seed, pairs=PAIRS, step_v=1.0):
    rng = np.random.default_rng(seed)
    sizes = []
    for side in SIDES_UM:
        area = pelgrom.actual_area_um2(side, side)
        unit_f = pelgrom.CAP_DENSITY_F_PER_UM2 * area
        sigma_unit = k_pair / math.sqrt(2 * area)
        units = unit_f * (1 + sigma_unit * rng.standard_normal((pairs, 2, UNITS)))
        charge = units.sum(axis=2) * step_v
        sizes.append(pelgrom.SizeReadings(side, side, UNITS, charge[:, 0], charge[:, 1]))
    return sizes


def expected_k_se(k_pair, noise_af, navg, pairs=PAIRS):
    """Standard error of K_pair from the chi-square spread of each size's sample variance."""
    information = 0.0
    for side in SIDES_UM:
        area = pelgrom.actual_area_um2(side, side)
        side_f = UNITS * pelgrom.CAP_DENSITY_F_PER_UM2 * area
        noise = 2 * UNITS * (noise_af * 1e-18 / side_f) ** 2 / navg
        variance_se = (k_pair ** 2 / area + noise) * math.sqrt(2 / (pairs - 1))
        information += (1 / area / variance_se) ** 2
    return 1 / math.sqrt(information) / (2 * k_pair)


def fit_through_file(tmp_path, sizes, noise_af, navg, seed):
    path = tmp_path / "readings.log"
    pelgrom.write_readings(path, 1.0, sizes)
    step_v, read_back = pelgrom.read_readings(path)
    return pelgrom.analyse(step_v, read_back, noise_af, navg, seed)


# Synthetic known answers

def test_recovers_known_k(tmp_path, say):
    k_true = 0.009
    fit = fit_through_file(tmp_path, synthetic_sizes(k_true, seed=11), noise_af=50, navg=10, seed=3)
    se = expected_k_se(k_true, 50, 10)
    say(f"K_pair {100 * fit.k_pair:.4f} +- {100 * fit.k_pair_se:.4f} % um, true {100 * k_true:.4f} "
        f"+- {100 * se:.4f}")
    assert abs(fit.k_pair - k_true) < 3 * se
    assert fit.k_pair_se == pytest.approx(se, rel=0.25)
    assert fit.k_unit == pytest.approx(fit.k_pair / math.sqrt(2))


def test_noise_correction_recovers_k(tmp_path, say):
    k_true = 0.009
    noise_af, navg = 1000, 4
    fit = fit_through_file(tmp_path, synthetic_sizes(k_true, seed=12), noise_af, navg, seed=4)
    se = expected_k_se(k_true, noise_af, navg)
    largest = fit.sizes[-1]
    say(f"K_pair {100 * fit.k_pair:.4f} % um under noise, true {100 * k_true:.4f} +- {100 * se:.4f}")

    # The noise must dominate somewhere, else this test proves nothing
    assert largest.sigma_noisy > 1.3 * k_true / math.sqrt(largest.area_um2)
    assert abs(fit.k_pair - k_true) < 3 * se


def test_pure_noise_corrects_to_zero(say):
    noise_af, navg = 200, 5
    rng = np.random.default_rng(21)
    statistics = []
    for size in synthetic_sizes(0.0, seed=13):
        capacitance_a = pelgrom.average_noisy_readings(size.side_a, noise_af, navg, rng)
        capacitance_b = pelgrom.average_noisy_readings(size.side_b, noise_af, navg, rng)
        statistics.append(pelgrom.size_statistics(size, capacitance_a, capacitance_b, noise_af, navg))
    fit = pelgrom.fit_pelgrom(statistics)
    say(f"K_pair^2 {fit.k_squared:.3e} +- {fit.k_squared_se:.3e} from noise alone")

    for size in statistics:
        assert size.sigma_noisy == pytest.approx(size.sigma_noise / math.sqrt(navg), rel=0.2)
    assert fit.k_squared_se > 0
    assert abs(fit.k_squared) < 3 * fit.k_squared_se


def test_no_spread_fails_loudly():
    sizes = synthetic_sizes(0.0, seed=14)
    with pytest.raises(pelgrom.NoSpreadError, match="MC_MM_SWITCH = 0"):
        pelgrom.analyse(1.0, sizes)


# Readings files

def test_missing_file_fails(tmp_path):
    with pytest.raises(pelgrom.ReadingsError, match=r"absent\.log: readings file not found"):
        pelgrom.read_readings(tmp_path / "absent.log")
    assert pelgrom.main(["fit", str(tmp_path / "absent.log")]) == 1


def test_garbled_file_fails():
    with pytest.raises(pelgrom.ReadingsError, match=r"garbled_readings\.log:4: not a number"):
        pelgrom.read_readings(CASES / "garbled_readings.log")


def test_missing_reading_fails():
    with pytest.raises(pelgrom.ReadingsError, match=r"truncated_readings\.log: w5l5n4 lacks readings p002_b"):
        pelgrom.read_readings(CASES / "truncated_readings.log")


def test_file_without_readings_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("vstep = 1.0\nno measurements here\n")
    with pytest.raises(pelgrom.ReadingsError, match="no charge readings"):
        pelgrom.read_readings(path)


# Sizing from the budget

def test_sizing_known_answer():
    sizing = pelgrom.size_array(KIT_K_PAIR, 10, margin=1, even=False)
    assert sizing.n_units == 5
    assert 100 * sizing.sigma_eps == pytest.approx(0.0207, abs=0.00005)
    assert 1e3 * sizing.ratio_error_3sigma_v == pytest.approx(0.466, abs=0.0005)
    assert 1e12 * sizing.capacitance_f == pytest.approx(1.0302, abs=0.0001)
    assert 1e6 * sizing.ktc_noise_v == pytest.approx(63.4, abs=0.1)
    assert 100 * pelgrom.SIGMA_EPS_BUDGET == pytest.approx(0.0222, abs=0.00005)


def test_printed_sizing():
    statistics = [pelgrom.SizeStatistics(f"w{side}l{side}", pelgrom.actual_area_um2(side, side), PAIRS,
                                         KIT_K_PAIR / math.sqrt(pelgrom.actual_area_um2(side, side)), 0.0, 1)
                  for side in SIDES_UM]
    fit = pelgrom.fit_pelgrom(statistics)
    lines = pelgrom.report_lines(fit, pelgrom.size_array(fit.k_pair, 10, margin=1, even=False))
    values = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert float(values["k_pair_pct_um"]) == pytest.approx(0.6647, abs=0.0001)
    assert float(values["k_unit_pct_um"]) == pytest.approx(0.47, abs=0.0001)
    assert values["n_units"] == "5"
    assert float(values["sigma_eps_pct"]) == pytest.approx(0.0207, abs=0.0001)
    assert float(values["ratio_error_3sigma_mv"]) == pytest.approx(0.466, abs=0.001)


@pytest.mark.parametrize("k_values, counts", [((0.0063, 0.00645), (4, 5)), ((0.00645, 0.0063), (5, 4))])
def test_smallest_count_meets_budget(k_values, counts):
    for k_pair, count in zip(k_values, counts):
        sizing = pelgrom.size_array(k_pair, 10, margin=1, even=False)
        assert sizing.n_units == count
        assert sizing.sigma_eps <= pelgrom.SIGMA_EPS_BUDGET
        assert pelgrom.Sizing(k_pair, 10, count - 1).sigma_eps > pelgrom.SIGMA_EPS_BUDGET


@pytest.mark.parametrize("unit_um, count", [(5, 17), (20, 2)])
def test_count_follows_unit(unit_um, count):
    assert pelgrom.size_array(KIT_K_PAIR, unit_um, margin=1, even=False).n_units == count


# Margin for the 40-sample estimate

def test_estimate_margin_known_answer():
    assert pelgrom.ESTIMATE_MARGIN == pytest.approx(1 + 2 / math.sqrt(78), rel=1e-12)
    assert pelgrom.ESTIMATE_MARGIN == pytest.approx(1.22646, abs=1e-5)
    assert 100 * pelgrom.Sizing(KIT_K_PAIR, 11, 6).target == pytest.approx(0.01812, abs=0.00001)


def test_sizing_with_margin_known_answer():
    sizing = pelgrom.size_array(KIT_K_PAIR, 11)
    assert sizing.n_units == 6
    assert 100 * sizing.sigma_eps == pytest.approx(0.01721, abs=0.00001)
    assert sizing.sigma_eps <= pelgrom.SIGMA_EPS_BUDGET / pelgrom.ESTIMATE_MARGIN
    assert 1e12 * sizing.capacitance_f == pytest.approx(1.4918, abs=0.0001)
    assert 1e3 * sizing.ratio_error_3sigma_v == pytest.approx(0.387, abs=0.001)
    assert 1e6 * sizing.ktc_noise_v == pytest.approx(52.7, abs=0.1)


@pytest.mark.parametrize("k_values, counts", [((0.0063, 0.0068), (5, 6)), ((0.0068, 0.0063), (6, 5))])
def test_margin_sets_count(k_values, counts):
    for k_pair, count in zip(k_values, counts):
        sizing = pelgrom.size_array(k_pair, 11, even=False)
        assert sizing.n_units == count
        assert sizing.sigma_eps <= sizing.target
        assert pelgrom.Sizing(k_pair, 11, count - 1).sigma_eps > sizing.target


@pytest.mark.parametrize("unit_um, count", [(10, 8), (11, 6), (12, 6)])
def test_count_rounds_up_to_even(unit_um, count):
    sizing = pelgrom.size_array(KIT_K_PAIR, unit_um)
    assert sizing.n_units == count
    assert sizing.sigma_eps <= sizing.target


# Bench and kit

def test_committed_bench_matches_generator():
    text = pelgrom.BENCH.read_text()
    assert text == direct_mismatch_deck.deck()
    assert text.splitlines()[0].startswith("* ") and "generated by" in text.splitlines()[0]
    for side in SIDES_UM:
        assert len(re.findall(rf"^xw{side}l{side}n\d+_p\d+ ", text, re.MULTILINE)) >= 200
    assert not re.search(r"^\s*\.(temp|lib|include)|seed|\bm=|mult=", text, re.MULTILINE | re.IGNORECASE)


def test_kit_mismatch_recovered(tmp_path, say):
    say("simulating the bench with tt_mm (about 35 s)")
    log = pelgrom.run_bench("tt_mm", seed=1, log=tmp_path / "tt_mm.log")
    fit = pelgrom.fit_file(log, pelgrom.NOISE_AF, pelgrom.NAVG, seed=1)
    se = expected_k_se(KIT_K_PAIR, pelgrom.NOISE_AF, pelgrom.NAVG)
    say(f"K_pair {100 * fit.k_pair:.4f} +- {100 * fit.k_pair_se:.4f} % um, kit {100 * KIT_K_PAIR:.4f}")
    assert abs(fit.k_pair - KIT_K_PAIR) < 3 * se


def test_kit_without_mismatch_fails(tmp_path, say):
    say("simulating the bench with tt (about 35 s)")
    log = pelgrom.run_bench("tt", seed=1, log=tmp_path / "tt.log")
    with pytest.raises(pelgrom.NoSpreadError, match="MC_MM_SWITCH = 0"):
        pelgrom.fit_file(log, pelgrom.NOISE_AF, pelgrom.NAVG, seed=1)
