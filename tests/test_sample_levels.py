"""Known answers for the level sampling of the stage benches."""

import pytest

from mazstage.residue import read_samples
from spice import run_deck

PERIOD_NS = 100
LEAD = 3
WRONG = -0.9


def windows(spans):
    """PWL text that is WRONG except inside each (start_ns, end_ns, value) span."""
    points = [(0, WRONG)]
    for start, end, value in spans:
        points += [(start - 0.2, WRONG), (start, value), (end, value), (end + 0.2, WRONG)]
    return " ".join(f"{time}n {value}" for time, value in points)


def test_samples_taken_at_their_instants(tmp_path):
    print("each waveform is right only near its sampling instant, three levels")
    levels = [0.1, 0.2, 0.3]
    decisions = [(1.8, 0.0), (0.0, 1.8), (0.0, 0.0)]
    starts = [(LEAD + k) * PERIOD_NS for k in range(3)]
    vin = windows([(start + 40, start + 46, value) for start, value in zip(starts, levels)])
    vres = windows([(start + 94, start + 96, 2 * value) for start, value in zip(starts, levels)])
    d1 = windows([(start + 94, start + 96, code[0]) for start, code in zip(starts, decisions)])
    d0 = windows([(start + 94, start + 96, code[1]) for start, code in zip(starts, decisions)])
    held = windows([(start + PERIOD_NS + 36, start + PERIOD_NS + 44, 3 * value) for start, value in zip(starts, levels)])
    run_deck(tmp_path, f"""level sampling on known waveforms
vdiff vdiff 0 pwl({vin})
vp voutp 0 pwl({vres})
vn voutn 0 0
vd1 d1 0 pwl({d1})
vd0 d0 0 pwl({d0})
xload readout
.subckt readout
vrop rop 0 pwl({held})
vron ron 0 0
.ends readout
.control
tran 0.5n 0.7u
set levels = 3
.endc
.include $ROOT/benches/sample_levels.control
.end
""")
    samples = read_samples(tmp_path / "residue_samples.txt", 1.8)
    assert [level.vin for level in samples] == pytest.approx(levels)
    assert [level.vres for level in samples] == pytest.approx([0.2, 0.4, 0.6])
    assert [level.decision for level in samples] == [1, 0, -1]
    assert [level.held for level in samples] == pytest.approx([0.3, 0.6, 0.9])


def test_output_common_mode_leaves_out_overload_levels(tmp_path):
    print("5 mV of common-mode error at a level in range, 50 mV at an overload level")
    starts = [(LEAD + k) * PERIOD_NS for k in range(2)]
    vin = windows([(start + 40, start + 46, value) for start, value in zip(starts, (0.5, 1.2))])
    common = windows([(start + 94, start + 96, 0.9 + error) for start, error in zip(starts, (5e-3, 50e-3))])
    figures = run_deck(tmp_path, f"""common mode on known waveforms
vdiff vdiff 0 pwl({vin})
vp voutp 0 pwl({common})
vn voutn 0 pwl({common})
vcm vcm 0 0.9
vd1 d1 0 1.8
vd0 d0 0 0
xload readout
.subckt readout
vrop rop 0 0
vron ron 0 0
.ends readout
.control
tran 0.5n 0.6u
set levels = 2
.endc
.include $ROOT/benches/sample_levels.control
.end
""")
    assert figures["output_cm_mv"] == pytest.approx(5.0, abs=0.01)
