"""Known answers for the tracking figures."""

import math

import pytest

from mazstage.tables import TableError
from mazstage.tracking import main, read_record, tracking_figures
from spice import run_deck

VDD = 1.8
PERIOD = 100e-9
EDGE = 45.05e-9
LEAD = 3
COUNT = 32
FIN = 10e6 * 15 / 32
OMEGA = 2 * math.pi * FIN


def vin(time, phase=0.0):
    return math.sin(OMEGA * time + math.radians(phase))


def decide(level):
    return 1 if level > 0.25 else (-1 if level < -0.25 else 0)


def code(level):
    return {-1: (0.0, 0.0), 0: (0.0, VDD), 1: (VDD, 0.0)}[level]


def synthetic(delay=0.0, slope=0.0, offset=0.0, phase=0.0, gain=2.0, sign=1.0, extra=None):
    """Rows of a stage whose sampling instant lags the edge by delay + slope * vin."""
    extra = extra or {}
    rows = []
    for index in range(COUNT):
        edge_time = (LEAD + index) * PERIOD + EDGE
        level = vin(edge_time + delay, phase)
        sampled = vin(edge_time + delay + slope * level, phase)
        choice = decide(sampled)
        vres = gain * sampled - sign * choice * 1.0 + offset + extra.get(index, 0.0)
        rows.append((edge_time, vin(edge_time, phase), vres, *code(choice)))
    return rows


def write_record(path, rows, phase=0.0, drop=None):
    parameters = {"lead": LEAD, "period": PERIOD, "fin": FIN, "amplitude": 1.0, "phase": phase,
                  "sampling_edge": EDGE}
    lines = [f"const.{name} = {value:.10e}" for name, value in parameters.items() if name != drop]
    lines += ["                    title", "-" * 40,
              "Index   vin_time        vin_sample      vres_sample     d1_sample       d0_sample", "-" * 40]
    for index, row in enumerate(rows):
        lines.append(f"{index}\t" + "\t".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(path, rows, **keywords):
    return tracking_figures(read_record(write_record(path, rows, **keywords), VDD))


def test_constant_delay_is_fitted(tmp_path):
    print("a constant 0.7 ns lag and a 4 mV offset leave no error")
    figures = figures_of(tmp_path / "s.txt", synthetic(delay=0.7e-9, offset=4e-3))
    assert figures["sampling_offset_ns"] == pytest.approx(0.7, abs=1e-4)
    assert figures["error_mv"] == pytest.approx(0, abs=1e-3)


def test_early_sampling_has_negative_offset(tmp_path):
    print("sampling 1.2 ns before the edge")
    figures = figures_of(tmp_path / "s.txt", synthetic(delay=-1.2e-9, phase=30), phase=30)
    assert figures["sampling_offset_ns"] == pytest.approx(-1.2, abs=1e-4)
    assert figures["error_mv"] == pytest.approx(0, abs=1e-3)


def test_level_dependent_delay_gives_its_error(tmp_path):
    print("a lag of 0.5 ns + 40 ps/V x vin: error A^2 w d max|sin 2 theta|, offset 0.5 ns")
    slope = 40e-12
    figures = figures_of(tmp_path / "s.txt", synthetic(delay=0.5e-9, slope=slope))
    thetas = [OMEGA * ((LEAD + index) * PERIOD + EDGE + 0.5e-9) for index in range(COUNT)]
    expected = OMEGA * slope * max(abs(math.sin(2 * theta)) for theta in thetas) * 1e3
    print(f"expected {expected:.4f} mV, got {figures['error_mv']:.4f} mV")
    assert expected == pytest.approx(1.178, abs=0.01)
    assert figures["error_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["sampling_offset_ns"] == pytest.approx(0.5, abs=2e-3)


def test_delay_in_both_directions(tmp_path):
    print("the same error for a lag that grows or shrinks with the level")
    up = figures_of(tmp_path / "a.txt", synthetic(delay=0.5e-9, slope=40e-12))
    down = figures_of(tmp_path / "b.txt", synthetic(delay=0.5e-9, slope=-40e-12))
    assert up["error_mv"] == pytest.approx(down["error_mv"], rel=0.01)


def test_worst_error_in_either_order(tmp_path):
    print("errors of +2 mV and -1 mV at the two crests, in both orders and both signs")
    # Less the mean of 1/32 mV, the larger one is left at 1.96875 mV.
    for number, extra in enumerate(({12: 2e-3, 28: -1e-3}, {12: -1e-3, 28: 2e-3},
                                    {12: -2e-3, 28: 1e-3}, {12: 1e-3, 28: -2e-3})):
        figures = figures_of(tmp_path / f"{number}.txt", synthetic(delay=0.3e-9, extra=extra))
        print(f"{extra}: {figures['error_mv']:.4f} mV")
        assert figures["error_mv"] == pytest.approx(1.96875, abs=0.01)


def test_half_gain_and_swapped_reference_show(tmp_path):
    print("a gain of one or a swapped reference sign are large errors")
    assert figures_of(tmp_path / "a.txt", synthetic(gain=1.0))["error_mv"] > 300
    assert figures_of(tmp_path / "b.txt", synthetic(sign=-1.0))["error_mv"] > 900


def test_wrong_sine_fails(tmp_path):
    print("a stated phase that is not the applied one")
    with pytest.raises(TableError, match="not the stated sine"):
        read_record(write_record(tmp_path / "s.txt", synthetic(), phase=10), VDD)


def test_missing_file_fails(tmp_path):
    print("missing file")
    with pytest.raises(TableError, match="cannot read"):
        read_record(tmp_path / "none.txt", VDD)
    assert main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


def test_garbled_file_fails(tmp_path):
    print("garbled row, missing parameter, missing column, too few rows, no table")
    path = write_record(tmp_path / "s.txt", synthetic())
    parameters, table = path.read_text().split("Index")
    path.write_text(parameters + "Index" + table.replace("e-07", "e-0x", 1))
    with pytest.raises(TableError, match="not a row of numbers"):
        read_record(path, VDD)
    with pytest.raises(TableError, match="missing parameters fin"):
        read_record(write_record(tmp_path / "p.txt", synthetic(), drop="fin"), VDD)
    path = write_record(tmp_path / "c.txt", synthetic())
    path.write_text(path.read_text().replace("d0_sample", "other"))
    with pytest.raises(TableError, match="missing columns"):
        read_record(path, VDD)
    path = write_record(tmp_path / "n.txt", synthetic())
    path.write_text(path.read_text().replace("const.fin = 4.6875", "const.fin = x4.6875"))
    with pytest.raises(TableError, match="not a number"):
        read_record(path, VDD)
    with pytest.raises(TableError, match="too few"):
        read_record(write_record(tmp_path / "f.txt", synthetic()[:4]), VDD)
    (tmp_path / "empty.txt").write_text("nothing here\n")
    with pytest.raises(TableError):
        read_record(tmp_path / "empty.txt", VDD)
    assert main([str(tmp_path / "empty.txt"), "--vdd", "1.8"]) == 1


def windows(spans, wrong=-0.9):
    """PWL text that is wrong except inside each (start_ns, end_ns, value) span."""
    points = [(0, wrong)]
    for start, end, value in spans:
        points += [(start - 0.2, wrong), (start, value), (end, value), (end + 0.2, wrong)]
    return " ".join(f"{time:.3f}n {value}" for time, value in points)


def test_control_samples_at_edge_and_read(tmp_path):
    print("each waveform is right only near its instant, edges moved from the stage's timing")
    count = 8
    starts = [(LEAD + k) * 100 for k in range(count)]
    residues = [0.1 * (k + 1) for k in range(count)]
    levels = [1, 0, -1, 1, 0, -1, 1, 0]
    vres = windows([(start + 93.0, start + 94.0, value) for start, value in zip(starts, residues)])
    d1 = windows([(start + 93.0, start + 94.0, code(level)[0]) for start, level in zip(starts, levels)])
    d0 = windows([(start + 93.0, start + 94.0, code(level)[1]) for start, level in zip(starts, levels)])
    run_deck(tmp_path, f"""tracking samples on known waveforms
.param fs = 10e6
.param count = {count}
.param lead = {LEAD}
.csparam count = {{count}}
.csparam lead = {{lead}}
.csparam amplitude = 0.8
.csparam phase = 20
.csparam fin = {FIN}
.csparam period = {{1 / fs}}
vdiff vdiff 0 sin(0 0.8 {FIN} 0 0 20)
vp voutp 0 pwl({vres})
vn voutn 0 0
vd1 d1 0 pwl({d1})
vd0 d0 0 pwl({d0})
vphi1e phi1e 0 pulse(0 1.8 0 0.1n 0.1n 39.9n 100n)
vphi2 phi2 0 pulse(0 1.8 50n 0.1n 0.1n 43.9n 100n)
.control
let stop = (lead + count) * period + 1e-9
tran 0.5n $&stop
.endc
.include $ROOT/benches/tracking_samples.control
.end
""")
    record = read_record(tmp_path / "tracking_samples.txt", VDD)
    assert record.edge == pytest.approx(40.05e-9, abs=1e-12)
    assert record.period == pytest.approx(100e-9)
    assert record.lead == LEAD
    assert record.sine.amplitude == pytest.approx(0.8)
    assert record.sine.phase_degrees == pytest.approx(20)
    assert record.vres == pytest.approx(residues)
    assert record.decisions == levels
