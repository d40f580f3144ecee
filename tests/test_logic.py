"""Known answers for the logic benches and the transistor comparison."""


import numpy as np
import pytest

from mazstage.logic import (OUTPUTS, RESET_BENCH, RTL, STATE_NS, TRUTH_BENCH, LogicError, digitise, main,
                            mismatches, pwl, read_reset, read_truth, read_waveforms, simulate_rtl)
from mazstage.icarus import IcarusError
from mazstage.tables import TableError
from spice import ROOT, patched_rtl

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def truth(folder, rtl):
    return read_truth(simulate_rtl(ROOT / TRUTH_BENCH, rtl, folder, "truth"))


def reset(folder, rtl):
    return read_reset(simulate_rtl(ROOT / RESET_BENCH, rtl, folder, "reset"))


def test_rtl_meets_the_truth_table(tmp_path):
    print("RTL through 1536 steps from a reset: no failure, D = +1 and D = -1 selected the right way, "
          "run cleared as pd rises, vcm selected in power-down with phi2 low, and neither clock nor "
          "select between the release of pd and the next rise of phi1e")
    vectors, failures = truth(tmp_path, ROOT / RTL)
    assert failures == 0
    assert vectors[415] == ("1010110110", "1", "110100101")
    assert vectors[391] == ("0101110110", "1", "100010110")
    assert vectors[543] == ("1010110111", "0", "001011001")
    assert vectors[542] == ("1010110011", "0", "001011001")
    assert vectors[927] == ("1010110110", "0", "001011001")
    assert vectors[1055] == ("1010111110", "1", "010100101")


def test_unsynchronised_release_fails_898_outputs(tmp_path):
    print("release not synchronised: every output that the register holds back in the 384 steps "
          "after the releases of rst_n and pd")
    rtl = patched_rtl(tmp_path, CASES / "release_unsynchronised.patch")
    vectors, failures = truth(tmp_path, rtl)
    assert failures == 898
    assert vectors[927][2] == "110100101"
    assert vectors[543][2] == "001011001"
    assert reset(tmp_path, rtl) == 0


def test_swapped_encoder_fails_216_outputs(tmp_path):
    print("planted fault: up and down swapped, 6 comparator states x 36 outputs in the three running "
          "segments")
    rtl = patched_rtl(tmp_path, ROOT / "tests" / "faults" / "logic_up_down_swapped.patch")
    vectors, failures = truth(tmp_path, rtl)
    assert failures == 216
    assert vectors[415][2] == "100010110"
    assert reset(tmp_path, rtl) == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    print("RTL reset test: no unknown output")
    assert reset(tmp_path, ROOT / RTL) == 0


def test_d1_out_of_reset_is_unknown_at_every_reset_sample(tmp_path):
    print("d1 not cleared in reset: unknown at all 590 samples in reset and 302 in power-down, "
          "288 truth-table failures")
    rtl = patched_rtl(tmp_path, CASES / "logic_d1_without_reset.patch")
    assert reset(tmp_path, rtl) == 892
    assert truth(tmp_path, rtl)[1] == 288


def test_compile_error_and_missing_tool_fail(tmp_path, monkeypatch):
    print("broken RTL and a missing Icarus both fail")
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / RTL).read_text().replace("endmodule", ""))
    with pytest.raises(IcarusError, match="iverilog"):
        simulate_rtl(ROOT / TRUTH_BENCH, broken, tmp_path, "truth")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="not installed"):
        simulate_rtl(ROOT / TRUTH_BENCH, ROOT / RTL, tmp_path, "truth")


def truth_text(steps=1536, failures=0, extra=()):
    """Every input state with the register clear, then every one with rst_n high, pd low and the
    register set, twice."""
    lines = []
    for step in range(steps):
        inputs, register = (step, 0) if step < 1024 else (4 * ((step - 1024) % 256) + 2, 1)
        lines.append(f"vector {step} {inputs:010b} {register} 001010101")
    return "\n".join(lines + list(extra) + [f"failures = {failures}"]) + "\n"


def test_truth_output_is_read_and_checked():
    print("truth-table output: counts read, a missing step, a stray line, an unlisted count, a missed "
          "state or a register set in reset or power-down fail")
    vectors, failures = read_truth(truth_text(failures=3, extra=["state 4: 3 wrong outputs"]))
    assert failures == 3
    assert vectors[1025] == ("0000000110", "1", "001010101")
    with pytest.raises(LogicError, match="1535 of 1536"):
        read_truth(truth_text(steps=1535))
    with pytest.raises(LogicError, match="not a line"):
        read_truth(truth_text(extra=["vvp: out of memory"]))
    with pytest.raises(LogicError, match="lists 0"):
        read_truth(truth_text(failures=2))
    with pytest.raises(LogicError, match="no failure count"):
        read_truth(truth_text().replace("failures = 0", ""))
    missed = truth_text().replace("vector 7 0000000111 0", "vector 7 0000000110 0")
    with pytest.raises(LogicError, match="misses 1 of the 1280 reachable states"):
        read_truth(missed)
    in_reset = truth_text().replace("vector 5 0000000101 0", "vector 5 0000000101 1")
    with pytest.raises(LogicError, match="step 5: the register is set while rst_n is low or pd high"):
        read_truth(in_reset)
    in_power_down = truth_text().replace("vector 7 0000000111 0", "vector 7 0000000111 1")
    with pytest.raises(LogicError, match="step 7: the register is set while rst_n is low or pd high"):
        read_truth(in_power_down)


def test_reset_output_is_read_and_checked():
    print("reset output: two listed unknowns, a stray line or an empty window fail")
    two_unknown = (CASES / "logic_reset_two_unknown.log").read_text()
    assert read_reset(two_unknown) == 2
    with pytest.raises(LogicError, match="not a line"):
        read_reset((CASES / "logic_reset_garbled.log").read_text())
    with pytest.raises(LogicError, match="after the first decision"):
        read_reset((CASES / "logic_reset_no_decision.log").read_text())
    with pytest.raises(LogicError, match="no sample in power-down"):
        read_reset(two_unknown.replace("checked 302 samples in power-down\n", ""))
    with pytest.raises(LogicError, match="no unknown count"):
        read_reset("checked 590 samples in reset\n")


def waveforms(levels, supply=VDD):
    """Piecewise-constant outputs, one row of levels (volts) a state, sampled every 0.5 ns."""
    time = np.arange(0, len(levels) * STATE_NS + 0.25, 0.5) * 1e-9
    state = np.minimum((time * 1e9 // STATE_NS).astype(int), len(levels) - 1)
    table = {"time": time, "vdd_in": np.full(time.size, supply)}
    for index, name in enumerate(OUTPUTS):
        table[name] = np.array([levels[s][index] for s in state])
    return table


def test_digitise_reads_each_state_at_its_own_levels():
    print("two states read as 0, 1 and x by the 20% and 80% thresholds")
    first = [0.0, 1.8, 0.3, 1.5, 0.35, 1.45, 0.9, 0.0, 1.8]
    second = [1.8, 0.0, 1.8, 0.0, 1.8, 0.0, 1.8, 0.0, 1.8]
    assert digitise(waveforms([first, second]), 2) == ["010101x01", "101010101"]
    assert digitise(waveforms([second, first]), 2) == ["101010101", "010101x01"]
    assert digitise(waveforms([first], supply=1.2), 1) == ["01x1x1x01"]


def test_digitise_fails_on_a_short_run():
    print("a run that ends before its last state fails")
    table = waveforms([[0.0] * 9] * 4)
    table = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(LogicError, match="before its last state"):
        digitise(table, 4)


def test_mismatches_count_both_ways_and_swapped_outputs():
    print("one output high for low, one low for high, a swapped pair and an x")
    rtl = ["001010101", "110100101", "100010110"]
    assert mismatches(rtl, rtl) == []
    assert mismatches(rtl, ["101010101", "100100101", "100010110"]) == [(0, 1), (1, 1)]
    assert mismatches(rtl, ["001010101", "110100101", "100001110"]) == [(2, 2)]
    assert mismatches(rtl, ["001010101", "1x0100101", "100010110"]) == [(1, 1)]
    assert mismatches(["x01010101"], ["x01010101"]) == [(0, 1)]
    with pytest.raises(LogicError, match="3 RTL states against 2"):
        mismatches(rtl, rtl[:2])


def test_waveform_table_is_read_and_checked(tmp_path):
    print("wrdata table: a short row, a nan, a missing column and a missing file fail")
    with pytest.raises(TableError, match="10 values for the 11 columns"):
        read_waveforms(CASES / "logic_outputs_garbled.txt")
    good = (CASES / "logic_outputs_garbled.txt").read_text().splitlines()[:2]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(good) + "\n")
    assert read_waveforms(path)["d0"][0] == pytest.approx(1.79996885)
    path.write_text("\n".join([good[0], good[1].replace("1.79996885e+00", "nan", 1)]) + "\n")
    with pytest.raises(TableError, match="not finite"):
        read_waveforms(path)
    path.write_text("\n".join([good[0].replace("v(selnb)", "v(other)"), good[1]]) + "\n")
    with pytest.raises(TableError, match="missing columns selnb"):
        read_waveforms(path)
    with pytest.raises(TableError, match="cannot read"):
        read_waveforms(tmp_path / "absent.txt")


def test_pwl_places_edges_at_state_starts():
    print("a level that rises at state 1 and falls at state 3")
    assert pwl([False, True, True, False]) == "pwl(0n 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0)"


def test_command_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    print("outside signoff the transistor comparison exits 1 and prints no figure")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--folder", str(tmp_path), "--transistors"]) == 1
    assert " = " not in capsys.readouterr().out
