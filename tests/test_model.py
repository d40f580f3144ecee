"""Stage model: fits, code density, and the model's own benches with known parameters."""

import dataclasses
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from mazstage import model
from mazstage.icarus import IcarusError
from mazstage.tables import TableError

ROOT = model.ROOT
CASES = ROOT / "tests" / "cases"

# an ideal stage swings to the supply, beyond any residue that an input within 1.2 V asks for
IDEAL = model.StageParameters(gain=2.0, dac_gain=1.0, offset=0.0, tau_ns=3.0,
                              threshold_hi=0.25, threshold_lo=-0.25, swing=1.8)


def ideal_decision(vin):
    return 1 if vin > 0.25 else (-1 if vin < -0.25 else 0)


def stage_levels(gain, dac_gain, offset):
    levels = []
    for vin in model.PARAMETER_LEVELS:
        d = ideal_decision(vin)
        levels.append((vin, gain * vin - dac_gain * d * model.VREF + offset, d))
    return levels


def needs_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


# ---- fits -------------------------------------------------------------------------------------

def test_fit_recovers_gain_reference_gain_and_offset():
    print("fitting a stage with gain 1.998, reference gain 1.003 and 2 mV of offset")
    gain, dac_gain, offset = model.fit_stage(stage_levels(1.998, 1.003, 2e-3))
    assert gain == pytest.approx(1.998, abs=1e-9)
    assert dac_gain == pytest.approx(1.003, abs=1e-9)
    assert offset == pytest.approx(2e-3, abs=1e-12)


def test_fit_catches_a_swapped_decision():
    levels = [(vin, vres, -d) for vin, vres, d in stage_levels(2.0, 1.0, 0.0)]
    gain, dac_gain, _ = model.fit_stage(levels)
    assert gain == pytest.approx(2.0)
    assert dac_gain == pytest.approx(-1.0)


def test_fit_needs_both_outer_decisions():
    levels = [level for level in stage_levels(2.0, 1.0, 0.0) if level[2] != -1]
    with pytest.raises(model.ModelError, match="D = -1"):
        model.fit_stage(levels)


def exponential(tau_ns, final, start_ns=50.0, step_ns=0.05, length_ns=46.0):
    times = [start_ns - 1 + step_ns * index for index in range(int((length_ns + 1) / step_ns))]
    values = [0.0 if time < start_ns else final * (1 - math.exp(-(time - start_ns) / tau_ns)) for time in times]
    return times, values


def test_settling_tau_of_an_exponential():
    print("fitting exponentials of 3 ns and 6 ns, rising and falling")
    for tau, final in ((3.0, 0.4), (6.0, -0.4)):
        times, values = exponential(tau, final)
        assert model.settling_tau_ns(times, values, 50.0, final) == pytest.approx(tau, rel=0.01)


def test_settling_tau_takes_the_last_exit_of_a_ringing_step():
    times, values = exponential(3.0, 0.4)
    ringing = [value + (0.03 * 0.4 if 60 <= time <= 70 else 0.0) for time, value in zip(times, values)]
    assert model.settling_tau_ns(times, ringing, 50.0, 0.4) > 3.5


def test_settling_tau_fails_on_a_step_that_never_settles():
    times, values = exponential(30.0, 0.4)
    with pytest.raises(model.ModelError, match="does not settle"):
        model.settling_tau_ns(times, values, 50.0, 0.4 * 1.5)


def test_threshold_is_midway_across_the_flip():
    steps = [0.240 + 0.001 * index for index in range(21)]
    decisions = [0.0 if step < 0.2525 else 1.8 for step in steps]
    assert model.threshold(steps, decisions, 1.8) == pytest.approx(0.2525, abs=1e-9)


def test_threshold_fails_on_a_downward_or_double_flip():
    steps = [0.001 * index for index in range(10)]
    with pytest.raises(model.ModelError):
        model.threshold(steps, [1.8] * 5 + [0.0] * 5, 1.8)
    with pytest.raises(model.ModelError):
        model.threshold(steps, [0.0, 1.8, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8], 1.8)


# ---- swing ------------------------------------------------------------------------------------

# saturated residues as the tt corner gives them
SATURATED = [(1.0, 1.778, 1), (-1.0, -1.779, -1), (1.2, 1.784, 1), (-1.2, -1.7835, -1)]


def test_overload_shortfall_from_the_line():
    print("shortfall of overload residues from 1.998 vin - 1.003 D + 2 mV")
    levels = [(1.2, 1.3, 1), (-1.2, -1.4, -1)]
    shortfalls = model.overload_shortfalls(levels, 1.998, 1.003, 2e-3)
    assert shortfalls[0] == pytest.approx(1.998 * 1.2 - 1.003 + 2e-3 - 1.3, abs=1e-12)
    assert shortfalls[1] == pytest.approx(1.998 * 1.2 - 1.003 - 2e-3 - 1.4, abs=1e-12)


def test_overload_shortfall_fails_on_a_wrong_decision_or_sign():
    with pytest.raises(model.ModelError, match="decided D = 0"):
        model.overload_shortfalls([(1.2, 1.4, 0)], 2.0, 1.0, 0.0)
    with pytest.raises(model.ModelError, match="against"):
        model.overload_shortfalls([(-1.2, 0.3, -1)], 2.0, 1.0, 0.0)


def test_saturated_swing_is_the_smaller_polarity():
    assert model.saturated_swing(SATURATED) == pytest.approx(1.7835)


def test_saturated_swing_fails_while_the_residue_still_grows():
    levels = [(1.0, 1.6, 1), (-1.0, -1.75, -1), (1.2, 1.7, 1), (-1.2, -1.76, -1)]
    with pytest.raises(model.ModelError, match="grows by 100.0 mV from 1.0 V"):
        model.saturated_swing(levels)
    with pytest.raises(model.ModelError, match="saturation levels"):
        model.saturated_swing(levels[:3])


def test_clipped_overload_levels_give_the_swing():
    overload = [(1.2, 1.351, 1), (-1.2, -1.349, -1)]
    assert model.stage_swing(overload, SATURATED, 2.0, 1.0, 0.0) == pytest.approx(1.349)


def test_unclipped_overload_levels_take_the_saturated_swing():
    print("overload residues on their line: the swing comes from the saturation levels")
    overload = [(1.2, 1.3998, 1), (-1.2, -1.4001, -1)]
    assert model.stage_swing(overload, SATURATED, 2.0, 1.0, 0.0) == pytest.approx(1.7835)
    low = [(vin, vres * 0.7, d) for vin, vres, d in SATURATED]
    with pytest.raises(model.ModelError, match="below the unclipped overload residue"):
        model.stage_swing(overload, low, 2.0, 1.0, 0.0)


# ---- code density -----------------------------------------------------------------------------

def test_code_density_of_known_histograms():
    print("code density of a histogram with one wide and one narrow code, in both orders")
    for wide, narrow in ((300, 700), (700, 300)):
        hits = [32] * model.CODES
        hits[wide] = 48
        hits[narrow] = 16
        figures = model.code_density(hits)
        assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
        assert figures["missing_codes"] == 0
        assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_code_density_counts_missing_codes():
    hits = [32] * model.CODES
    hits[400] = 0
    hits[401] = 64
    figures = model.code_density(hits)
    assert figures["missing_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0)


def test_code_density_refuses_too_few_hits():
    with pytest.raises(model.ModelError, match="resolve"):
        model.code_density([10] * model.CODES)


def test_read_hits_fails_on_a_garbled_or_short_histogram(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{code} 32\n" for code in range(model.CODES)).replace("17 32", "17 3x2"))
    with pytest.raises(TableError, match="not a row of numbers"):
        model.read_hits(garbled)
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{code} 32\n" for code in range(model.CODES - 1)))
    with pytest.raises(TableError, match="each code"):
        model.read_hits(short)
    with pytest.raises(TableError, match="cannot read"):
        model.read_hits(tmp_path / "missing.txt")


# ---- agreement --------------------------------------------------------------------------------

def test_agreement_error_is_the_worst_level_in_either_order():
    transistor = [(0.1, 0.2001, 0), (0.5, 0.0, 1), (-0.5, -0.0003, -1)]
    model_levels = [(0.1, 0.2), (0.5, 0.0), (-0.5, 0.0)]
    assert model.agreement_error_mv(transistor, model_levels) == pytest.approx(0.3)
    assert model.agreement_error_mv(transistor[::-1], model_levels[::-1]) == pytest.approx(0.3)


def test_agreement_fails_on_unlike_levels():
    with pytest.raises(model.ModelError, match="against the model"):
        model.agreement_error_mv([(0.1, 0.2, 0)], [(0.2, 0.2)])
    with pytest.raises(model.ModelError, match="printed 1 levels of 2"):
        model.read_model_levels("level 0 vin 0.1 vres 0.2\n", 2)


def test_staircase_steps_in_phi2_before_each_level():
    assert model.staircase((-0.15, 0.0)) == "0n 0 270n 0 271n -0.15 370n -0.15 371n 0"


def test_references_move_between_the_last_read_and_the_next_sample():
    # The next stage holds level 8 once its bottom plates open at 1196.5 ns, and phi1 rises for
    # level 9 at 1200 ns. The run stops at most one 2 ns step after the instant asked for.
    start = model.saturation_start_ns(9)
    assert 1196.5 < start < start + 2.0 < 1200.0


# ---- the model's benches in Icarus ------------------------------------------------------------

def model_residues(tmp_path, parameters, levels):
    needs_icarus()
    (tmp_path / "stage_params.svh").write_text(parameters.svh("a test"))
    (tmp_path / "levels.txt").write_text("".join(f"{level!r}\n" for level in levels))
    output = model.run_icarus(tmp_path, model.AGREEMENT_SOURCES,
                              [f"+levels={tmp_path / 'levels.txt'}", f"+count={len(levels)}"])
    return model.read_model_levels(output, len(levels))


def test_model_residue_is_twice_vin_less_d_vref(tmp_path):
    print("running the model at seven levels with ideal parameters")
    levels = (-0.9, -0.4, -0.1, 0.0, 0.2, 0.3, 0.8)
    for (vin, vres), level in zip(model_residues(tmp_path, IDEAL, levels), levels):
        assert vin == pytest.approx(level)
        assert vres == pytest.approx(2 * level - ideal_decision(level), abs=1e-5)


def test_model_residue_carries_gain_reference_gain_and_offset(tmp_path):
    parameters = dataclasses.replace(IDEAL, gain=1.99, dac_gain=1.02, offset=3e-3)
    levels = (-0.7, 0.1, 0.7)
    for (vin, vres), level in zip(model_residues(tmp_path, parameters, levels), levels):
        expected = 1.99 * level - 1.02 * ideal_decision(level) + 3e-3
        assert vres == pytest.approx(expected, abs=1e-5)


def test_model_residue_clips_at_the_swing(tmp_path):
    print("running the model with a swing of 1.1 V at two overload and two inner levels")
    clipped = dataclasses.replace(IDEAL, swing=1.1)
    levels = (1.2, -1.2, 0.9, 0.55)
    residues = [vres for _, vres in model_residues(tmp_path, clipped, levels)]
    assert residues == pytest.approx([1.1, -1.1, 0.8, 0.1], abs=1e-5)


def test_model_residue_settles_with_tau(tmp_path):
    slow = dataclasses.replace(IDEAL, tau_ns=15.0)
    (_, vres), = model_residues(tmp_path, slow, (0.2,))
    assert vres == pytest.approx(0.4 * (1 - math.exp(-45.5 / 15.0)), abs=2e-4)


def test_pipeline_of_an_ideal_stage_has_no_dnl(tmp_path):
    needs_icarus()
    print("running the 10-bit pipeline with an ideal first stage")
    figures = model.pipeline(tmp_path, IDEAL, "a test")
    assert figures["dnl_lsb"] < 0.05
    assert figures["missing_codes"] == 0


def test_pipeline_dnl_of_a_known_reference_gain_error(tmp_path):
    # A reference gain of 1.002 steps the code back by 256 x 0.002 = 0.51 LSB at each decision,
    # so the code there is hit over 1.51 LSB.
    needs_icarus()
    print("running the pipeline with a reference gain error of 0.2 %")
    parameters = dataclasses.replace(IDEAL, dac_gain=1.002)
    figures = model.pipeline(tmp_path, parameters, "a test")
    assert figures["dnl_lsb"] == pytest.approx(0.512, abs=0.04)


def test_parameter_file_holds_plain_numbers_from_numpy_values():
    # The table reader gives numpy floats, whose repr is not a SystemVerilog number.
    parameters = model.StageParameters(*(np.float64(value) for value in (2.0, 1.0, 0.0, 2.01, 0.25, -0.25, 1.8)))
    text = parameters.svh("a test")
    assert "localparam real STAGE_TAU_NS = 2.01;\n" in text
    assert "localparam real STAGE_SWING = 1.8;\n" in text
    assert "np." not in text


def test_pipeline_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    needs_icarus()
    with pytest.raises(IcarusError, match="iverilog"):
        model.run_icarus(tmp_path, model.MODEL_SOURCES, [f"+hits={tmp_path / 'hits.txt'}"])
    (tmp_path / "stage_params.svh").write_text(IDEAL.svh("a test").replace("2.0;", "two;"))
    with pytest.raises(IcarusError, match="iverilog"):
        model.run_icarus(tmp_path, model.MODEL_SOURCES, [f"+hits={tmp_path / 'hits.txt'}"])


# ---- overload and wrapping --------------------------------------------------------------------

# swings from the supply down to just beyond the full-scale residue of 1 V
FULL_SCALE_SWINGS = (1.8, 1.01)

SWEEP = [round(-1.2 + 0.0005 * index, 4) for index in range(4801)]


def first_decrease(codes):
    """Index of the first code below the one before it, or None."""
    return next((index for index in range(1, len(codes)) if codes[index] < codes[index - 1]), None)


@pytest.mark.parametrize("swing", FULL_SCALE_SWINGS)
def test_inputs_beyond_full_scale_give_the_end_codes(tmp_path, swing, say):
    needs_icarus()
    say(f"converting inputs beyond +-1 V with a swing of {swing} V")
    inputs = [1.001, 1.05, 1.1, 1.2, -1.001, -1.05, -1.1, -1.2]
    codes = model.convert(tmp_path, dataclasses.replace(IDEAL, swing=swing), "a test", inputs)
    assert codes == [1023] * 4 + [0] * 4


@pytest.mark.parametrize("swing", FULL_SCALE_SWINGS)
def test_code_never_wraps_over_the_overload_range(tmp_path, swing, say):
    needs_icarus()
    say(f"sweeping -1.2 V to +1.2 V in 0.5 mV steps with a swing of {swing} V")
    codes = model.convert(tmp_path, dataclasses.replace(IDEAL, swing=swing), "a test", SWEEP)
    assert first_decrease(codes) is None
    assert (codes[0], codes[-1]) == (0, model.CODES - 1)
    assert sorted(set(codes)) == list(range(model.CODES))


def test_swing_below_full_scale_costs_the_end_codes_and_never_wraps(tmp_path, say):
    # A residue held at 0.9 V reads as 768 + 256 x 0.9 at the top and 256 - 256 x 0.9 at the bottom.
    needs_icarus()
    say("sweeping -1.2 V to +1.2 V with a swing of 0.9 V")
    codes = model.convert(tmp_path, dataclasses.replace(IDEAL, swing=0.9), "a test", SWEEP)
    assert first_decrease(codes) is None
    assert (codes[0], codes[-1]) == (25, 998)


def test_clip_to_the_wrong_rail_is_caught(tmp_path, say):
    # Beyond 1.005 V either way the residue lands on the opposite rail, which reads 511 at the
    # bottom and 512 at the top.
    needs_icarus()
    say("a clip that returns the opposite rail shows as a falling code")
    (tmp_path / "model").mkdir()
    shutil.copy(ROOT / "model" / "mdac_stage.sv", tmp_path / "model" / "mdac_stage.sv")
    subprocess.run(["patch", "-p1", "-i", str(CASES / "model_clip_wraps.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    sources = tuple(tmp_path / source if source.startswith("model/") else source for source in model.MODEL_SOURCES)
    codes = model.convert(tmp_path, dataclasses.replace(IDEAL, swing=1.01), "a test", SWEEP, sources)
    assert SWEEP[first_decrease(codes)] == pytest.approx(-1.005, abs=0.001)
    assert (codes[0], codes[-1]) == (511, 512)


def test_converted_codes_are_read_and_checked(tmp_path):
    text = "sample 0 of 2\ninput 0 vin 0.1 code 563\ninput 1 vin -0.2 code 409\n"
    assert model.read_codes(text, 2) == [(0.1, 563), (-0.2, 409)]
    with pytest.raises(model.ModelError, match="2 codes for 3 inputs"):
        model.read_codes(text, 3)
    with pytest.raises(model.ModelError, match="not an input line"):
        model.read_codes(text + "input 2 vin 0.3 code x\n", 3)
    with pytest.raises(model.ModelError, match="at most"):
        model.convert(tmp_path, IDEAL, "a test", [0.0] * (model.MOST_INPUTS + 1))


def model_power_down(tmp_path, level, pd_rise, pd_fall):
    """Period reads of the model through one power-down pulse: (held pd, residue, code) a period."""
    needs_icarus()
    (tmp_path / "stage_params.svh").write_text(IDEAL.svh("a test"))
    sources = ("benches/model_power_down_tb.sv", "model/mdac_stage.sv", "rtl/mdac_logic.sv")
    output = model.run_icarus(tmp_path, sources, [f"+pd_rise={pd_rise}", f"+pd_fall={pd_fall}", f"+level={level}"])
    reads = []
    for line in output.splitlines():
        match = re.fullmatch(r"period (\d+) pd (\d) vres (\S+) code (\d\d)", line.strip())
        if match:
            assert int(match.group(1)) == len(reads)
            reads.append((int(match.group(2)), float(match.group(3)), match.group(4)))
    assert len(reads) == 12
    return reads


def test_model_power_down_holds_zero_and_wakes_after_a_reset_conversion(tmp_path):
    print("level 0.6 V, pd rising in the phi2 of period 3 and falling in the phi1 of period 6")
    reads = model_power_down(tmp_path, 0.6, 373.0, 623.0)
    assert [held for held, _, _ in reads] == [0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0]
    for held, vres, code in reads[3:6]:
        assert (vres, code) == (0.0, "01")

    # the first conversion after the release runs with the register clear and reads D = 0
    _, vres, code = reads[6]
    assert code == "01"
    for _, vres, code in reads[7:]:
        assert code == "10"
        assert vres == pytest.approx(2 * 0.6 - 1.0, abs=1e-5)


def test_comparator_staircase_holds_its_first_step_through_the_lead():
    print("staircase of three steps across 0.25 V after two lead periods")
    points = model.comparator_staircase(0.25, 3, lead=2).split()
    pairs = [(float(points[k].rstrip("n")), float(points[k + 1])) for k in range(0, len(points), 2)]
    first = 0.25 - model.THRESHOLD_SPAN
    assert pairs[0] == (0.0, pytest.approx(first))
    assert pairs[1] == (pytest.approx(210.0), pytest.approx(first))
    assert pairs[3] == (pytest.approx(310.0), pytest.approx(first + model.THRESHOLD_STEP))
