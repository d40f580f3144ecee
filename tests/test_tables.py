import pytest

from mazstage.icarus import IcarusError, run
from mazstage.tables import TableError, read_columns, read_print, require


def test_columns_by_name_or_header(tmp_path):
    print("a table with given names and one with wrdata's header")
    plain = tmp_path / "plain.txt"
    plain.write_text("1e-9 0.5\n2e-9 0.25\n")
    assert list(read_columns(plain, ("time", "value"))["value"]) == [0.5, 0.25]
    named = tmp_path / "named.txt"
    named.write_text("time v(outp)\n0 1.0\n1e-9 1.5\n")
    assert list(require(read_columns(named), ("outp",), named)["outp"]) == [1.0, 1.5]
    with pytest.raises(TableError, match="missing columns outn"):
        require(read_columns(named), ("outn",), named)


def test_columns_fail_on_a_bad_row_or_file(tmp_path):
    print("a short row, a word, a nan, no rows and a missing file fail")
    path = tmp_path / "table.txt"
    for text, message in (("1 2\n3\n", "1 values for the 2 columns"), ("1 2\n3 x\n", "not a row of numbers"),
                          ("1 nan\n", "not finite"), ("", "no rows")):
        path.write_text(text)
        with pytest.raises(TableError, match=message):
            read_columns(path, ("a", "b"))
    with pytest.raises(TableError, match="cannot read"):
        read_columns(tmp_path / "absent.txt", ("a", "b"))


def test_print_table_needs_its_columns_and_parameters(tmp_path):
    print("ngspice print output with a parameter, then without")
    path = tmp_path / "samples.txt"
    path.write_text("period = 1e-07\nIndex   a   b\n0   1.0   2.0\n1   3.0   4.0\n")
    values, rows = read_print(path, ("a", "b"), ("period",))
    assert values["period"] == 1e-7 and rows[1]["b"] == 4.0
    with pytest.raises(TableError, match="missing parameters fin"):
        read_print(path, ("a",), ("fin",))
    with pytest.raises(TableError, match="missing columns c"):
        read_print(path, ("c",))


def test_icarus_run_fails_on_a_reported_error(tmp_path):
    print("a bench that prints an error line fails, one that finishes cleanly passes")
    bench = tmp_path / "bench.sv"
    bench.write_text('module bench; initial begin $display("value = 3"); $finish(0); end endmodule\n')
    assert "value = 3" in run([bench], tmp_path, "clean")
    bench.write_text('module bench; initial begin $display("error: no level"); $finish(0); end endmodule\n')
    with pytest.raises(IcarusError, match="no level"):
        run([bench], tmp_path, "failing")


def test_ngspice_run_fails_on_an_error_line(tmp_path):
    print("a deck that ends cleanly passes, one with an unknown subcircuit fails")
    from mazstage.ngspice import SpiceError
    from mazstage.ngspice import run as run_deck
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.000000e-01" in run_deck(tmp_path, "clean", deck)
    with pytest.raises(SpiceError, match="broken.sp"):
        run_deck(tmp_path, "broken", deck.replace("r2 b 0 1k", "xr2 b 0 nosuchcell"))
