"""Known answers for the late-decision measurement."""

import pytest

from spice import run_deck


def rise(at_ns):
    """PWL of a flag that rises through 0.9 V at at_ns."""
    return f"0 0 {at_ns - 0.05}n 0 {at_ns + 0.05}n 1.8 200n 1.8"


def pulse(start_ns, width_ns):
    """PWL of a select asserted for width_ns from start_ns, measured at 0.9 V."""
    return f"0 0 {start_ns - 0.005}n 0 {start_ns + 0.005}n 1.8 {start_ns + width_ns - 0.005}n 1.8 " \
           f"{start_ns + width_ns + 0.005}n 0 200n 0"


LOW = "0 0 200n 0"


def fall(at_ns):
    """PWL of a level that rises at 45 ns and falls through 0.9 V at at_ns."""
    return f"0 0 44.95n 0 45.05n 1.8 {at_ns - 0.05}n 1.8 {at_ns + 0.05}n 0 200n 0"


def late_decision(tmp_path, hi, lo, seln, stale=None, decided=None):
    """Figures of the measurement on given decided flags, D = -1 select, stale level and both-decided
    signal, as PWL lists."""
    stale = stale or fall(53.2)
    decided = decided or rise(53.3)
    return run_deck(tmp_path, f"""late decision measurement on known flags
.subckt logic
vminusr minusr 0 pwl({stale})
vdecided decided 0 pwl({decided})
rminusr minusr 0 1k
rdecided decided 0 1k
.ends
.subckt flags
xlogic logic
vdhi dhi 0 pwl({hi})
vdlo dlo 0 pwl({lo})
vseln seln 0 pwl({seln})
rdhi dhi 0 1k
rdlo dlo 0 1k
rseln seln 0 1k
.ends
xdut flags
vsupply vdd_source 0 1.8
vphi2 phi2 0 pwl(0 0 49.95n 0 50.05n 1.8 96n 1.8 96.1n 0 200n 0)
rphi2 phi2 0 1k
.tran 0.005n 200n
.control
run
set late_from = 40n
set late_to = 97n
.endc
.include $ROOT/benches/late_decision_measure.control
.end
""")


@pytest.mark.parametrize("hi_ns, lo_ns", [(53, 52.5), (52.5, 53)])
def test_later_comparator_counts(tmp_path, hi_ns, lo_ns):
    print(f"decided at {hi_ns} and {lo_ns} ns, phi2 at 50 ns")
    figures = late_decision(tmp_path, rise(hi_ns), rise(lo_ns), LOW)
    assert figures["late_decision_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["stale_select_ns"] == 0


def test_early_decision_reads_negative(tmp_path):
    print("decided at 47 ns, before phi2")
    figures = late_decision(tmp_path, rise(47), rise(46.5), LOW)
    assert figures["late_decision_ns"] == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("width_ns", [0.1, 0.2, 20])
def test_stale_select_time(tmp_path, width_ns):
    print(f"seln asserted for {width_ns} ns")
    figures = late_decision(tmp_path, rise(53), rise(53), pulse(53.05, width_ns))
    assert figures["stale_select_ns"] == pytest.approx(width_ns, rel=0.02)


@pytest.mark.parametrize("hi, lo", [(rise(53), LOW), (LOW, rise(53))])
def test_missing_decision_gives_no_figure(tmp_path, hi, lo):
    print("one comparator never decides")
    figures = late_decision(tmp_path, hi, lo, LOW)
    assert "late_decision_ns" not in figures
    assert "stale_select_ns" not in figures


@pytest.mark.parametrize("cleared_ns, decided_ns, margin_ns", [(53.2, 53.5, 0.3), (53.5, 53.2, -0.3)])
def test_select_margin(tmp_path, cleared_ns, decided_ns, margin_ns):
    print(f"stale level clears at {cleared_ns} ns, both decided at {decided_ns} ns")
    figures = late_decision(tmp_path, rise(53), rise(53), LOW, fall(cleared_ns), rise(decided_ns))
    assert figures["select_margin_ns"] == pytest.approx(margin_ns, abs=0.01)


def test_stale_level_that_never_clears_gives_no_figure(tmp_path):
    print("the stale D = -1 level never falls")
    figures = late_decision(tmp_path, rise(53), rise(53), LOW, "0 0 44.95n 0 45.05n 1.8 200n 1.8")
    assert "select_margin_ns" not in figures
    assert "late_decision_ns" not in figures
