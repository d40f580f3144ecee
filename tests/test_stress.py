"""Known answers for the device stress check."""

import pytest

from mazstage.stress import StressError, main, read_devices, read_nodes, stress_figures
from spice import ROOT, run_deck

CELL = ROOT / "tests" / "cases" / "stress_cell.spice"


def write_nodes(path, columns):
    names = list(columns)
    lines = [" ".join(["time"] + names)]
    for index in range(len(columns[names[0]])):
        lines.append(" ".join([f"{index * 1e-9:.6e}"] + [f"{columns[name][index]:.6e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(*points, count=20):
    """Piecewise-constant column that holds each value for count // len(points) rows."""
    return [points[index * len(points) // count] for index in range(count)]


def test_devices_are_read():
    print("both MOSFETs of the pair with their terminals, continuation line included")
    devices = read_devices(CELL, "pair")
    assert [(d.name, d.polarity, d.drain, d.gate, d.source, d.bulk) for d in devices] == [
        ("xn", "n", "a", "g", "b", "VSS"), ("xp", "p", "a", "g", "b", "VDD")]


def test_known_stress(tmp_path, capsys):
    print("gate 3.1 V over a at 1.3 V and b at 1.0 V: gate-source 2.1 V is the worst")
    nodes = write_nodes(tmp_path / "n.txt", {
        "VDD": ramp(1.8), "VSS": ramp(0.0), "a": ramp(0.4, 1.3), "b": ramp(0.4, 1.0), "g": ramp(0.0, 3.1)})
    figures = stress_figures(read_devices(CELL, "pair"), read_nodes(nodes))
    assert figures["stress_mv"] == pytest.approx(2100, abs=1e-3)
    assert figures["forward_mv"] == pytest.approx(0, abs=1e-3)
    assert "worst: xn gate-source" in capsys.readouterr().out


def test_worst_device_in_either_order(tmp_path, capsys):
    print("the NMOS bulk 1.6 V reverse with the PMOS at 0.2 V, then the other way round")
    high = write_nodes(tmp_path / "a.txt", {
        "VDD": ramp(1.8), "VSS": ramp(0.0), "a": ramp(1.6), "b": ramp(1.6), "g": ramp(1.6)})
    figures = stress_figures(read_devices(CELL, "pair"), read_nodes(high))
    assert figures["stress_mv"] == pytest.approx(1600, abs=1e-3)
    assert "worst: xn reverse-bulk" in capsys.readouterr().out
    low = write_nodes(tmp_path / "b.txt", {
        "VDD": ramp(1.8), "VSS": ramp(0.0), "a": ramp(0.2), "b": ramp(0.2), "g": ramp(0.2)})
    figures = stress_figures(read_devices(CELL, "pair"), read_nodes(low))
    assert figures["stress_mv"] == pytest.approx(1600, abs=1e-3)
    assert "worst: xp reverse-bulk" in capsys.readouterr().out


def test_forward_bulk(tmp_path):
    print("a below the NMOS bulk by 0.45 V for a moment")
    nodes = write_nodes(tmp_path / "n.txt", {
        "VDD": ramp(1.8), "VSS": ramp(0.0), "a": ramp(0.9, -0.45, 0.9, 0.9), "b": ramp(0.9), "g": ramp(0.9)})
    figures = stress_figures(read_devices(CELL, "pair"), read_nodes(nodes))
    assert figures["forward_mv"] == pytest.approx(450, abs=1e-3)


def test_bad_inputs_fail(tmp_path):
    print("missing node, garbled row, missing table, unknown cell, a device with no 1.8 V rating")
    nodes = write_nodes(tmp_path / "n.txt", {"VDD": ramp(1.8), "VSS": ramp(0.0), "a": ramp(0.4), "g": ramp(1.0)})
    with pytest.raises(StressError, match="no voltage for node b"):
        stress_figures(read_devices(CELL, "pair"), read_nodes(nodes))
    garbled = tmp_path / "g.txt"
    garbled.write_text(nodes.read_text().replace("1.800000e+00", "1.8OOOOOe+00", 1))
    with pytest.raises(StressError, match="not a row of numbers"):
        read_nodes(garbled)
    with pytest.raises(StressError, match="cannot read"):
        read_nodes(tmp_path / "none.txt")
    with pytest.raises(StressError, match="no subcircuit"):
        read_devices(CELL, "absent")
    with pytest.raises(StressError, match="no 1.8 V rating"):
        read_devices(CELL, "other")
    assert main([str(CELL), "pair", str(tmp_path / "none.txt")]) == 1


def test_control_writes_the_nodes(tmp_path):
    print("each node of the table comes from its own net, read back at a known time")
    levels = {"top": 3.0, "bottom": 1.2, "gate": 2.9, "control": 1.1, "middle": 1.7, "late": 1.6,
              "held": 0.2, "down": 0.5}
    sources = "\n".join(f"v{name} {name} 0 pwl(0 0 10n 0 10.1n {value})" for name, value in levels.items())
    run_deck(tmp_path, f"""stress table on known nodes
vdd VDD 0 1.8
vin in 0 0.7
vout out 0 0.6
vckb p1b 0 0.3
xswitch VDD 0 in out p1b probe
.subckt probe VDD VSS in out ckb
{sources}
.ends probe
.control
tran 0.1n 20n
.endc
.include $ROOT/benches/stress_table.control
.end
""")
    nodes = read_nodes(tmp_path / "stress_nodes.txt")
    last = -1
    assert nodes["time"][last] == pytest.approx(20e-9)
    expected = {"VDD": 1.8, "VSS": 0.0, "in": 0.7, "out": 0.6, "ckb": 0.3, **levels}
    for name, value in expected.items():
        assert nodes[name][last] == pytest.approx(value, abs=1e-6), name
    assert nodes["gate"][0] == pytest.approx(0, abs=1e-6)
