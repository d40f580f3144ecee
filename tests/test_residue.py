"""Known answers for the residue and gain figures."""

import pytest

from mazstage.tables import TableError
from mazstage.residue import gain_figures, main, read_samples, residue_figures

VDD = 1.8


def write_table(path, rows):
    lines = ["                    title", "-" * 40,
             "Index   vin_sample      vres_sample     d1_sample       d0_sample       held_sample", "-" * 40]
    for index, row in enumerate(rows):
        lines.append(f"{index}\t" + "\t".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def code(decision):
    return {-1: (0.0, 0.0), 0: (0.0, VDD), 1: (VDD, 0.0)}[decision]


def ideal_rows(levels, gain=2.0, offset=0.0, errors=None):
    rows = []
    for vin in levels:
        decision = 1 if vin > 0.25 else (-1 if vin < -0.25 else 0)
        vres = gain * vin - decision * 1.0 + offset + (errors or {}).get(vin, 0.0)
        rows.append((vin, vres, *code(decision), vres))
    return rows


def test_ideal_stage_has_no_error(tmp_path):
    print("ideal stage with a 3 mV offset")
    levels = read_samples(write_table(tmp_path / "s.txt", ideal_rows([0, 1, -1, 0.3, -0.3], offset=3e-3)), VDD)
    figures = residue_figures(levels)
    assert figures["error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["held_error_mv"] == pytest.approx(0, abs=1e-9)


def test_error_at_each_decision_apart(tmp_path):
    print("1 mV error at D = +1, 0.4 mV at D = -1")
    rows = ideal_rows([0, 0.8, -0.8, 0.1], errors={0.8: 1e-3, -0.8: -0.4e-3})
    figures = residue_figures(read_samples(write_table(tmp_path / "s.txt", rows), VDD))
    assert figures["error_mv"] == pytest.approx(1.0)
    assert figures["error_pos_mv"] == pytest.approx(1.0)
    assert figures["error_neg_mv"] == pytest.approx(0.4)


def test_worst_taken_in_both_orders(tmp_path):
    print("worst error found whichever level comes first")
    for order in ([0, -0.8, 0.5, 0.6], [0, -0.8, 0.6, 0.5]):
        rows = ideal_rows(order, errors={0.5: 0.2e-3, 0.6: 0.7e-3})
        figures = residue_figures(read_samples(write_table(tmp_path / "s.txt", rows), VDD))
        assert figures["error_mv"] == pytest.approx(0.7)


def test_half_gain_and_swapped_decision_show(tmp_path):
    print("a gain of one and a swapped reference sign are large errors")
    rows = ideal_rows([0, 0.5, -0.5], gain=1.0)
    assert residue_figures(read_samples(write_table(tmp_path / "a.txt", rows), VDD))["error_mv"] == pytest.approx(500)
    vin, vres, d1, d0, held = ideal_rows([0.5])[0]
    swapped = [*ideal_rows([0, -0.5]), (vin, 2 * vin + 1.0, d1, d0, held)]
    assert residue_figures(read_samples(write_table(tmp_path / "b.txt", swapped), VDD))["error_mv"] == pytest.approx(2000)


def test_mid_scale_offset_removed(tmp_path):
    print("offset taken from the vin = 0 level")
    rows = ideal_rows([0.5, 0, -0.5], offset=-2e-3)
    figures = residue_figures(read_samples(write_table(tmp_path / "s.txt", rows), VDD))
    assert figures["error_mv"] == pytest.approx(0, abs=1e-9)


def test_gain_and_offset(tmp_path):
    print("gain 1.998 and 1 mV of input-referred offset")
    rows = ideal_rows([-0.15, 0, 0.15], gain=1.998, offset=2e-3)
    figures = gain_figures(read_samples(write_table(tmp_path / "s.txt", rows), VDD))
    assert figures["gain"] == pytest.approx(1.998)
    assert figures["offset_mv"] == pytest.approx(1.0)
    reversed_rows = ideal_rows([0.15, 0, -0.15], gain=1.998, offset=-2e-3)
    figures = gain_figures(read_samples(write_table(tmp_path / "r.txt", reversed_rows), VDD))
    assert figures["gain"] == pytest.approx(1.998)
    assert figures["offset_mv"] == pytest.approx(-1.0)


def test_missing_file_fails(tmp_path):
    print("missing file")
    with pytest.raises(TableError, match="cannot read"):
        read_samples(tmp_path / "none.txt", VDD)
    assert main(["residue", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


def test_garbled_file_fails(tmp_path):
    print("garbled row, missing column, no table, invalid code")
    path = write_table(tmp_path / "s.txt", ideal_rows([0, 0.5, -0.5]))
    path.write_text(path.read_text().replace("5.0000000000e-01", "5.0e-0x", 1))
    with pytest.raises(TableError, match="not a row of numbers"):
        read_samples(path, VDD)
    path.write_text(path.read_text().replace("held_sample", "other"))
    with pytest.raises(TableError):
        read_samples(path, VDD)
    (tmp_path / "empty.txt").write_text("nothing here\n")
    with pytest.raises(TableError, match="no table"):
        read_samples(tmp_path / "empty.txt", VDD)
    bad_code = [(0.0, 0.0, VDD, VDD, 0.0)]
    with pytest.raises(TableError, match="code 11"):
        read_samples(write_table(tmp_path / "c.txt", bad_code), VDD)


def test_no_mid_scale_fails(tmp_path):
    print("no vin = 0 level")
    with pytest.raises(TableError, match="vin = 0"):
        residue_figures(read_samples(write_table(tmp_path / "s.txt", ideal_rows([0.5, -0.5])), VDD))


def test_overload_levels_are_left_out_and_the_next_level_is_judged(tmp_path):
    print("a clipped residue at +-1.2 V is left out, a slow recovery after it is the figure")
    rows = ideal_rows([0, 0.5, -0.5, 1.2, 0.245, -1.2, -0.245], errors={1.2: -0.3, -1.2: 0.3, 0.245: -1.2e-3})
    levels = read_samples(write_table(tmp_path / "s.txt", rows), VDD)
    figures = residue_figures(levels)
    assert figures["error_mv"] == pytest.approx(1.2)
    assert figures["overload_recovery_mv"] == pytest.approx(1.2)
    without = residue_figures(read_samples(write_table(tmp_path / "t.txt", ideal_rows([0, 0.5, -0.5])), VDD))
    assert "overload_recovery_mv" not in without


def test_overload_as_the_last_level_fails(tmp_path):
    print("an overload with no level after it gives no recovery figure")
    levels = read_samples(write_table(tmp_path / "s.txt", ideal_rows([0, 0.5, -0.5, 1.2])), VDD)
    with pytest.raises(TableError, match="overload"):
        residue_figures(levels)
