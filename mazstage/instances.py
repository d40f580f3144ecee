"""Device instances of a SPICE netlist"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
MULTIPLIERS = ("m", "mult")


class NetlistError(ValueError):
    """The netlist is missing, unreadable or merges devices."""


@dataclass
class Device:
    name: str
    model: str
    parameters: dict


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_devices(path):
    """Kit devices instanced in a netlist, each with its model and parameters."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    devices = []
    for line in logical_lines(path.read_text()):
        if line.startswith("."):
            continue
        words = line.split()
        if not words[0][0].lower() in "xmc":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        if not positional:
            raise NetlistError(f"unreadable device line: {line}")
        model = positional[-1]
        if model == MIM_MODEL or MOS_MODEL.match(model):
            devices.append(Device(words[0], model, parameters))
    return devices


def multiplier(device):
    """The device's m or mult, 1 if it has none."""
    value = 1.0
    for key in MULTIPLIERS:
        if key in device.parameters:
            try:
                value *= float(device.parameters[key])
            except ValueError:
                raise NetlistError(f"{device.name}: {key} = {device.parameters[key]} is not a number")
    return value


def count(devices):
    """Numbers of MIM units and MOSFET instances."""
    mims = sum(1 for device in devices if device.model == MIM_MODEL)
    mosfets = sum(1 for device in devices if MOS_MODEL.match(device.model))
    return mims, mosfets


def fingers(devices):
    """MOSFET gate fingers, each of which Magic extracts as an instance of its own."""
    total = 0
    for device in devices:
        if MOS_MODEL.match(device.model):
            try:
                total += int(device.parameters.get("nf", "1"))
            except ValueError:
                raise NetlistError(f"{device.name}: nf = {device.parameters['nf']} is not a whole number")
    return total


def check(extracted, schematics):
    """Compare the extracted netlist's instances with the schematic's, and return the counts."""
    devices = read_devices(extracted)
    merged = [device.name for device in devices if multiplier(device) > 1]
    if merged:
        raise NetlistError(f"{len(merged)} merged instances with m or mult above 1: {', '.join(merged[:5])}")
    expected_mims = expected_fingers = 0
    for schematic in schematics:
        schematic_devices = read_devices(schematic)
        expected_mims += count(schematic_devices)[0]
        expected_fingers += fingers(schematic_devices)
    mims, mosfets = count(devices)
    if mims != expected_mims:
        raise NetlistError(f"{mims} MIM instances extracted, {expected_mims} in the schematic")
    if mosfets < expected_fingers:
        raise NetlistError(f"{mosfets} MOSFET instances extracted, fewer than the schematic's {expected_fingers} fingers")
    return mims, mosfets, expected_mims, expected_fingers


def main():
    parser = argparse.ArgumentParser(description="Check that an extracted netlist keeps every device as its own instance.")
    parser.add_argument("extracted")
    parser.add_argument("schematics", nargs="+")
    arguments = parser.parse_args()
    try:
        mims, mosfets, expected_mims, expected_fingers = check(arguments.extracted, arguments.schematics)
    except NetlistError as error:
        sys.exit(f"error: {error}")
    print(f"mim_instances = {mims} (schematic {expected_mims})")
    print(f"mosfet_instances = {mosfets} (schematic fingers {expected_fingers})")


if __name__ == "__main__":
    main()
