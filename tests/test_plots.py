"""Datasheet plots from the benches' outputs."""

import pytest

from mazstage.plots import main, read_loop, residue_error_curve
from mazstage.residue import read_samples
from mazstage.tables import TableError
from test_residue import ideal_rows, write_table


def test_curve_sorted_with_offset_removed(tmp_path):
    print("curve in order of vin, 2 mV offset removed, 1 mV error kept")
    rows = ideal_rows([0.5, 0, -0.5], offset=2e-3, errors={0.5: 1e-3})
    vin, error = residue_error_curve(read_samples(write_table(tmp_path / "s.txt", rows), 1.8))
    assert vin == [-0.5, 0, 0.5]
    assert [round(value, 9) for value in error] == [0, 0, 1.0]


def test_plot_written(tmp_path):
    print("plot of two corners")
    path = write_table(tmp_path / "s.txt", ideal_rows([0, 0.5, -0.5]))
    output = tmp_path / "plot.png"
    assert main(["residue", f"tt={path}", f"ss_hot={path}", "--output", str(output), "--netlist", "schematic"]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_missing_or_unknown_input_fails(tmp_path):
    print("missing samples file and unknown corner")
    assert main(["residue", f"tt={tmp_path / 'none.txt'}", "--output", str(tmp_path / "p.png"),
                 "--netlist", "schematic"]) == 1
    try:
        main(["residue", f"slowest={tmp_path / 'none.txt'}", "--netlist", "schematic"])
    except SystemExit as stop:
        assert stop.code == 2
    else:
        raise AssertionError("an unknown corner was accepted")


def test_loop_curves_read_and_plotted(tmp_path):
    print("loop curves of one corner")
    path = tmp_path / "loop_gain.txt"
    path.write_text(" 1.0e2 60.0 -0.1\n 1.0e6 20.0 -95.0\n 1.0e8 -10.0 -130.0\n")
    frequency, gain, phase = read_loop(path)
    assert frequency == [100.0, 1e6, 1e8]
    assert gain == [60.0, 20.0, -10.0]
    assert phase == [-0.1, -95.0, -130.0]
    output = tmp_path / "loop.png"
    assert main(["loop", f"tt={path}", "--output", str(output), "--netlist", "extracted core"]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_garbled_loop_curves_fail(tmp_path):
    print("a short row and a word in the loop curves")
    for text in (" 1.0e2 60.0\n", " 1.0e2 sixty -0.1\n", ""):
        path = tmp_path / "loop_gain.txt"
        path.write_text(text)
        with pytest.raises(TableError):
            read_loop(path)


def test_dnl_and_timing_plots_written(tmp_path):
    print("DNL of a histogram and the timing diagram")
    hits = tmp_path / "code_hits.txt"
    hits.write_text("".join(f"{code} {40 if code == 300 else 32}\n" for code in range(1024)))
    output = tmp_path / "dnl.png"
    assert main(["dnl", f"ss_hot={hits}", "--output", str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"
    timing = tmp_path / "timing.png"
    assert main(["timing", "--output", str(timing)]) == 0
    assert timing.read_bytes()[:4] == b"\x89PNG"
    assert main(["dnl", f"tt={tmp_path / 'none.txt'}", "--output", str(output)]) == 1
