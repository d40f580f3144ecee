"""Known answers for the reset release bench."""


import numpy as np
import pytest

from mazstage.icarus import run as run_bench
from mazstage.release import (BENCH, RTL, TABLE, ReleaseError, count, crossings, main, pwl, read_edges,
                              read_events, require_decisions, schedule)
from mazstage.tables import TableError
from spice import ROOT, patched_rtl

CASES = ROOT / "tests" / "cases"
LATE_PHASES = (47.5, 60.0, 72.5, 85.0, 97.5)


def released(folder, rtl):
    """Rows, late decisions before the first release, and the schedule of the Icarus bench."""
    events, end = read_events(run_bench([ROOT / BENCH, rtl], folder, "release"))
    releases = schedule(events)
    rows, before = count(events, releases, end)
    return rows, before, releases


def test_rtl_decides_only_on_a_fall_of_phi1e(tmp_path):
    print("RTL: eight releases of rst_n and eight of pd, one decision after each, 45 ns after the next "
          "rise of phi1e, none late")
    rows, before, releases = released(tmp_path, ROOT / RTL)
    phases = [10 + 12.5 * k for k in range(8)]
    assert [(signal, release % 100) for signal, _, release in releases] == (
        [("rst_n", phase) for phase in phases] + [("pd", phase) for phase in phases])
    assert before == 0
    for row in rows:
        assert row["late"] == 0
        assert row["on_time"] == {"cclk": 1, "dhi": 1, "dlo": 1}
    require_decisions(rows, "RTL")


def test_unsynchronised_release_decides_late(tmp_path):
    print("release not synchronised: 3 late rises at each of the 5 releases of rst_n and of pd while "
          "phi1e is low")
    rtl = patched_rtl(tmp_path, CASES / "release_unsynchronised.patch")
    rows, before, _ = released(tmp_path, rtl)
    assert before == 0
    late = {(row["signal"], row["release"] % 100): row["late"] for row in rows}
    assert len(late) == 16
    assert late == {key: 3 if key[1] in LATE_PHASES else 0 for key in late}
    assert sum(late.values()) == 30


def events(cclk=(), dhi=(), dlo=(), falls=(45.0, 145.0, 245.0)):
    return {"phi1e falls": list(falls), "cclk rises": list(cclk), "dhi rises": list(dhi),
            "dlo rises": list(dlo), "rst_n falls": [0.0], "rst_n rises": [110.0], "pd rises": [],
            "pd falls": []}


def test_count_holds_the_window_after_each_fall():
    print("a rise 1.9 ns after a fall is on time, 2.1 ns after is late, and one before the release counts")
    rows, before = count(events(cclk=[145.2, 247.1], dhi=[146.9], dlo=[40.0]), [("rst_n", 0.0, 110.0)],
                         300.0)
    assert before == 1
    assert rows[0]["on_time"] == {"cclk": 1, "dhi": 1, "dlo": 0}
    assert rows[0]["late"] == 1
    assert rows[0]["delay"] == pytest.approx(1.9)
    with pytest.raises(ReleaseError, match="no rise of dlo"):
        require_decisions(rows, "RTL")


def test_stuck_clock_fails():
    print("no rise at all after a release fails, however few the late ones")
    rows, before = count(events(), [("pd", 70.0, 110.0)], 300.0)
    assert before == 0 and rows[0]["late"] == 0
    with pytest.raises(ReleaseError, match="no rise of cclk, dhi, dlo on a fall of phi1e after the release of pd"):
        require_decisions(rows, "transistors")


def bench_text(releases=8, first_fall=0.0, phases=None, pd_phases=None, pd_first_rise=1670.0, extra=()):
    phases = phases or [10 + 12.5 * k for k in range(releases)]
    pd_phases = pd_phases or phases
    lines = []
    for slot, phase in enumerate(phases[:releases]):
        lines.append(f"rst_n falls at {first_fall if slot == 0 else slot * 200 + 70:.3f}")
        lines.append(f"rst_n rises at {slot * 200 + 100 + phase:.3f}")
    for slot, phase in enumerate(pd_phases[:releases]):
        lines.append(f"pd rises at {pd_first_rise if slot == 0 else 1600 + slot * 200 + 70:.3f}")
        lines.append(f"pd falls at {1600 + slot * 200 + 100 + phase:.3f}")
    return "\n".join(lines + list(extra) + ["end at 3300.000"]) + "\n"


def test_bench_output_is_read_and_checked():
    print("release bench output: a stray line, no end, 7 releases, no reset at the start, a release on "
          "an edge, pd at other phases or pd asserted in reset fail")
    found, end = read_events(bench_text(extra=["cclk rises at 245.000"]))
    assert end == 3300.0 and found["cclk rises"] == [245.0]
    releases = schedule(found)
    assert [signal for signal, _, _ in releases] == ["rst_n"] * 8 + ["pd"] * 8
    with pytest.raises(ReleaseError, match="not a line"):
        read_events(bench_text(extra=["VCD info: dumpfile release.vcd opened for output."]))
    with pytest.raises(ReleaseError, match="no end time"):
        read_events(bench_text().replace("end at 3300.000", ""))
    with pytest.raises(ReleaseError, match="7 releases of rst_n"):
        schedule(read_events(bench_text(releases=7))[0])
    with pytest.raises(ReleaseError, match="starts out of reset"):
        schedule(read_events(bench_text(first_fall=5.0))[0])
    on_edge = [10 + 12.5 * k for k in range(7)] + [96.5]
    with pytest.raises(ReleaseError, match="within 1.0 ns of a phase edge"):
        schedule(read_events(bench_text(phases=on_edge))[0])
    twice = [10 + 12.5 * k for k in range(7)] + [10.0]
    with pytest.raises(ReleaseError, match="same phase"):
        schedule(read_events(bench_text(phases=twice))[0])
    shifted = [12 + 12.5 * k for k in range(8)]
    with pytest.raises(ReleaseError, match="pd is not released at the phases of rst_n"):
        schedule(read_events(bench_text(pd_phases=shifted))[0])
    with pytest.raises(ReleaseError, match="pd is asserted at 1500.000 ns while rst_n is still asserted"):
        schedule(read_events(bench_text(pd_first_rise=1500.0))[0])


def test_crossings_interpolate_both_ways():
    print("a triangle from 0 to 1.8 V crosses 0.9 V rising at 1 ns and falling at 3 ns")
    time = np.array([0.0, 2.0, 4.0]) * 1e-9
    values = np.array([0.0, 1.8, 0.0])
    assert crossings(time, values, 0.9, True) == pytest.approx([1.0])
    assert crossings(time, values, 0.9, False) == pytest.approx([3.0])


def test_waveform_table_is_read_and_checked(tmp_path):
    print("release table: a short run, a missing column and a missing file fail")
    path = tmp_path / TABLE
    header = "time v(vdd_in) v(phi1e) v(cclk) v(dhi) v(dlo) v(rst_n) v(pd)"
    path.write_text(f"{header}\n0 1.8 0 0 0 0 0 1.8\n1e-6 1.8 0 0 0 0 1.8 0\n")
    edges = read_edges(path, 1000.0)
    assert edges["rst_n rises"] == pytest.approx([500.0])
    assert edges["pd falls"] == pytest.approx([500.0])
    with pytest.raises(ReleaseError, match="before 3300.0 ns"):
        read_edges(path, 3300.0)
    path.write_text(f"{header.replace('v(dlo)', 'v(other)')}\n0 1.8 0 0 0 0 0 0\n")
    with pytest.raises(TableError, match="missing columns dlo"):
        read_edges(path, 0.0)
    with pytest.raises(TableError, match="cannot read"):
        read_edges(tmp_path / "absent.txt", 0.0)


def test_pwl_holds_reset_from_the_start():
    print("rst_n low from 0, released at 110 ns, asserted at 270 ns and released at 322.5 ns")
    assert pwl([(0.0, 110.0), (270.0, 322.5)]) == (
        "pwl(0 0 110n 0 110.1n {vdd} 270n {vdd} 270.1n 0 322.5n 0\n+ 322.6n {vdd})")


def test_pwl_of_pd_starts_low():
    print("pd low from 0, asserted at 1670 ns and released at 1710 ns")
    assert pwl([(1670.0, 1710.0)], asserted="{vdd}", idle="0") == (
        "pwl(0 0 1670n 0 1670.1n {vdd} 1710n {vdd} 1710.1n 0)")


def run_command(tmp_path, monkeypatch, netlist, rtl):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "release_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    return main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")])


def test_command_counts_late_decisions_in_both(tmp_path, monkeypatch, capsys):
    print("behavioural stand-ins without the register, and the RTL patched alike: 30 late rises in each, "
          "15 after releases of rst_n and 15 after releases of pd")
    rtl = patched_rtl(tmp_path, CASES / "release_unsynchronised.patch")
    assert run_command(tmp_path, monkeypatch, "release_unsynchronised.spice", rtl) == 0
    output = capsys.readouterr().out
    for what in ("RTL", "transistors"):
        for signal in ("rst_n", "pd"):
            lines = [line for line in output.splitlines() if line.startswith(f"{what}: {signal} ")]
            assert len(lines) == 8
            assert sum(line.endswith("late 3") for line in lines) == 5
    assert "rtl_late_decisions = 30\n" in output
    assert "transistor_late_decisions = 30\n" in output
    assert "late_decisions = 60\n" in output


def test_command_fails_on_a_stuck_clock(tmp_path, monkeypatch, capsys):
    print("a comparator clock that never rises exits 1 and prints no figure")
    assert run_command(tmp_path, monkeypatch, "release_stuck.spice", ROOT / RTL) == 1
    captured = capsys.readouterr()
    assert "no rise of cclk" in captured.err
    assert " = " not in captured.out


def test_command_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    print("outside signoff the command exits 1 and prints no figure")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--folder", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
