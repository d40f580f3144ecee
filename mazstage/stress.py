"""Terminal voltages of every MOSFET in a cell against the device rating."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy

# Operating voltages where the SPICE models of the 1.8 V devices are valid, from the SkyWater SKY130
# PDK documentation (device details, 1.8V NMOS FET and 1.8V PMOS FET): |VDS| and |VGS| up to 1.95 V,
# bulk-source from 0.3 V forward to 1.95 V reverse.
RATED_V = 1.95
FORWARD_V = 0.3

# Judge the voltage a device holds for at least this long. Every logic edge at 1.89 V rings some
# tens of millivolts past the rails for a few tens of picoseconds, which the rating is not about.
HOLD_S = 0.1e-9
GRID_S = 5e-12
MODEL = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")


class StressError(ValueError):
    """The cell or the node table is missing, incomplete or unreadable."""


@dataclass
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


def read_devices(path, cell):
    """MOSFETs of subcircuit cell in a SPICE file, with their four terminals."""
    try:
        text = open(path).read()
    except OSError as error:
        raise StressError(f"{path}: cannot read the cell ({error.strerror})") from None

    lines = re.sub(r"\n\+", " ", text).splitlines()
    devices = []
    inside = False
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            continue
        match = MODEL.match(nodes[-1])
        if nodes[-1].startswith("sky130_fd_pr__") and "fet" in nodes[-1] and not match:
            raise StressError(f"{path}: {words[0]} is a {nodes[-1]}, which has no 1.8 V rating here")
        if match:
            if len(nodes) != 5:
                raise StressError(f"{path}: {words[0]} has {len(nodes) - 1} terminals, not four")
            devices.append(Device(words[0], match.group(1), *nodes[:4]))
    if not inside:
        raise StressError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise StressError(f"{path}: subcircuit {cell} holds no MOSFET")
    return devices


def read_nodes(path):
    """Node voltages from the table that ngspice's wrdata wrote, by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise StressError(f"{path}: cannot read the node table ({error.strerror})") from None
    if not lines:
        raise StressError(f"{path}: empty node table")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise StressError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(names):
            raise StressError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 10:
        raise StressError(f"{path}: {len(rows)} time points are too few")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def held(values, time):
    """Largest value that the waveform keeps for HOLD_S or longer."""
    grid = numpy.arange(time[0], time[-1], GRID_S)
    if len(grid) <= round(HOLD_S / GRID_S):
        raise StressError(f"the node table spans {(time[-1] - time[0]) * 1e9:.3f} ns, too short to judge")
    resampled = numpy.interp(grid, time, values)
    windows = numpy.lib.stride_tricks.sliding_window_view(resampled, round(HOLD_S / GRID_S) + 1)
    return float(numpy.max(numpy.min(windows, axis=1)))


def device_stress(device, nodes):
    """Gate-source, gate-drain and drain-source magnitudes, reverse and forward bulk bias: held and peak."""
    missing = [node for node in (device.drain, device.gate, device.source, device.bulk) if node not in nodes]
    if missing:
        raise StressError(f"{device.name}: no voltage for node {', '.join(missing)}")
    if "time" not in nodes:
        raise StressError("the node table has no time column")
    drain, gate, source, bulk = (nodes[node] for node in (device.drain, device.gate, device.source, device.bulk))

    # The source is the diffusion nearer the bulk: the lower one of an NMOS, the higher one of a PMOS.
    # The rating holds bulk-source, and the drain junction is covered by it and drain-source.
    if device.polarity == "n":
        bulk_source = bulk - numpy.minimum(drain, source)
    else:
        bulk_source = numpy.maximum(drain, source) - bulk
    waveforms = {
        "gate_source": numpy.abs(gate - source),
        "gate_drain": numpy.abs(gate - drain),
        "drain_source": numpy.abs(drain - source),
        "reverse_bulk": numpy.maximum(0.0, -bulk_source),
        "forward_bulk": numpy.maximum(0.0, bulk_source),
    }
    return {kind: (held(waveform, nodes["time"]), float(numpy.max(waveform))) for kind, waveform in waveforms.items()}


def stress_figures(devices, nodes):
    """Largest held terminal voltage and forward bulk bias of all devices, and the peak, in mV."""
    worst = (0.0, None, None)
    forward = 0.0
    peak = 0.0
    for device in devices:
        stress = device_stress(device, nodes)
        terminal = max((value[0], kind) for kind, value in stress.items() if kind != "forward_bulk")
        print(f"{device.name}: {terminal[0]:.3f} V {terminal[1].replace('_', '-')} held, "
              f"{max(value[1] for value in stress.values()):.3f} V peak, "
              f"{stress['forward_bulk'][0]:.3f} V forward bulk held")
        if terminal[0] > worst[0]:
            worst = (terminal[0], device.name, terminal[1])
        forward = max(forward, stress["forward_bulk"][0])
        peak = max([peak] + [value[1] for kind, value in stress.items() if kind != "forward_bulk"])
    if worst[1] is not None:
        print(f"worst: {worst[1]} {worst[2].replace('_', '-')} (rating {RATED_V} V)")
    return {"stress_mv": worst[0] * 1e3, "forward_mv": forward * 1e3, "peak_mv": peak * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell_file", help="SPICE file of the cell")
    parser.add_argument("cell", help="subcircuit name")
    parser.add_argument("nodes", nargs="?", help="node table (default: stress_nodes.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    path = arguments.nodes or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stress_nodes.txt")
    try:
        devices = read_devices(arguments.cell_file, arguments.cell)
        nodes = read_nodes(path)
        print(f"checking {len(devices)} devices of {arguments.cell} from {path}")
        figures = stress_figures(devices, nodes)
    except StressError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
