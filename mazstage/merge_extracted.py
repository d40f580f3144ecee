"""Finger merge of the extracted core"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mazstage.instances import MIM_MODEL, MOS_MODEL, NetlistError

RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_x?high_po")
MOS_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")
UNIT_PARAMETERS = ("nf", "m", "mult")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Statement:
    number: int
    text: str
    lines: list


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict
    length_text: str


@dataclass
class Group:
    first: Finger
    fingers: int
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass
class Counts:
    devices: int = 0
    capacitors: int = 0
    fingers: int = 0
    dummies: int = 0
    mosfets: int = 0
    mims: int = 0
    resistors: int = 0


def number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def capacitance(text):
    """Value of a capacitor, which Magic may write with a trailing F for farad."""
    if len(text) > 1 and text[-1] in "fF" and text[-2].isalpha():
        text = text[:-1]
    return number(text)


def formatted(value):
    return f"{value:.12g}"


def statements(text, source):
    """Physical lines joined into cards, comments and blank lines kept as their own."""
    result = []
    card_open = False
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not card_open:
                raise NetlistError(f"{source} line {line_number}: continuation with no card before it: {stripped}")
            result[-1].text += " " + stripped[1:].strip()
            result[-1].lines.append(raw)
            continue
        card_open = bool(stripped) and not stripped.startswith("*")
        result.append(Statement(line_number, stripped, [raw]))
    return result


def split_card(statement, fail):
    """Positional words and the key=value parameters of a device card."""
    words = statement.text.split()
    positional = []
    while len(positional) < len(words) and "=" not in words[len(positional)]:
        positional.append(words[len(positional)])
    parameters = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        if not key or not value:
            fail(f"parameter {word} is not key=value")
        if key.lower() in parameters:
            fail(f"parameter {key} given twice")
        parameters[key.lower()] = value
    return positional, parameters


def numeric(parameters, fail):
    values = {}
    for key, value in parameters.items():
        try:
            values[key] = number(value)
        except ValueError as error:
            fail(f"{key}: {error}")
    for key in UNIT_PARAMETERS:
        if key in values and values[key] != 1:
            fail(f"{key}={parameters[key]} is not 1")
    return values


def read_finger(positional, parameters, fail):
    if len(positional) != 6:
        fail(f"MOSFET with {len(positional) - 2} terminals instead of 4")
    missing = [key for key in MOS_PARAMETERS if key not in parameters]
    if missing:
        fail(f"MOSFET without {', '.join(missing)}")
    unknown = [key for key in parameters if key not in MOS_PARAMETERS + UNIT_PARAMETERS]
    if unknown:
        fail(f"MOSFET parameter {', '.join(unknown)} cannot be merged")
    values = numeric(parameters, fail)
    name, drain, gate, source, bulk, model = positional
    return Finger(name, drain, gate, source, bulk, model, values, parameters["l"])


def add_finger(group, finger):
    """Add a finger's junctions to the group's drain and source nets."""
    swapped = finger.drain != group.first.drain
    drain = ("as", "ps") if swapped else ("ad", "pd")
    source = ("ad", "pd") if swapped else ("as", "ps")
    group.fingers += 1
    group.drain_area += finger.values[drain[0]]
    group.drain_perimeter += finger.values[drain[1]]
    group.source_area += finger.values[source[0]]
    group.source_perimeter += finger.values[source[1]]


def device_line(group):
    first = group.first
    width = first.values["w"] * group.fingers
    return (f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model}"
            f" ad={formatted(group.drain_area)} pd={formatted(group.drain_perimeter)}"
            f" as={formatted(group.source_area)} ps={formatted(group.source_perimeter)}"
            f" w={formatted(width)} l={first.length_text} nf={group.fingers}")


def merge_text(text, source="netlist"):
    """Merged netlist text and its counts, from the text of an extracted netlist."""
    counts = Counts()
    output = [f"* Generated by mazstage.merge_extracted from {source}; do not edit"]
    groups = {}
    names = set()
    scope = 0
    inside = None

    for statement in statements(text, source):
        def fail(reason):
            raise NetlistError(f"{source} line {statement.number}: {reason}: {statement.text}")

        # Comments, blank lines and cards to pass through
        if not statement.text or statement.text.startswith("*"):
            output.extend(statement.lines)
            continue
        keyword = statement.text.split()[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                fail(f"nested .subckt inside the one at line {inside}")
            inside = statement.number
            scope += 1
            names = set()
            output.extend(statement.lines)
            continue
        if keyword == ".ends":
            if inside is None:
                fail(".ends with no .subckt")
            inside = None
            output.extend(statement.lines)
            continue
        if keyword == ".end":
            output.extend(statement.lines)
            continue
        if keyword.startswith("."):
            fail(f"unknown control card {keyword}")

        # Element name
        letter = keyword[0]
        if letter not in "xc":
            fail(f"unknown element letter {statement.text[0]}")
        positional, parameters = split_card(statement, fail)
        if keyword in names:
            fail(f"element {positional[0]} named twice")
        names.add(keyword)

        # Parasitic capacitors
        if letter == "c":
            if len(positional) != 4 or parameters:
                fail("capacitor is not name, two nets and a value")
            try:
                capacitance(positional[3])
            except ValueError as error:
                fail(f"capacitance {error}")
            counts.capacitors += 1
            output.extend(statement.lines)
            continue

        # MIM units and resistors, one line each
        counts.devices += 1
        model = positional[-1] if len(positional) > 1 else ""
        if model == MIM_MODEL or RESISTOR_MODEL.match(model):
            terminals = 2 if model == MIM_MODEL else 3
            if len(positional) != terminals + 2:
                fail(f"{model} with {len(positional) - 2} terminals instead of {terminals}")
            numeric(parameters, fail)
            if model == MIM_MODEL:
                counts.mims += 1
            else:
                counts.resistors += 1
            output.extend(statement.lines)
            continue
        if not MOS_MODEL.match(model):
            fail(f"unknown device model {model or '(none)'}")

        # Fingers, dummies dropped
        finger = read_finger(positional, parameters, fail)
        counts.fingers += 1
        if len({finger.drain, finger.gate, finger.source, finger.bulk}) == 1:
            counts.dummies += 1
            continue
        key = (scope, finger.model, finger.gate, finger.bulk, frozenset((finger.drain, finger.source)),
               finger.values["w"], finger.values["l"])
        if key not in groups:
            groups[key] = Group(finger, 0, 0.0, 0.0, 0.0, 0.0)
            output.append(groups[key])
        add_finger(groups[key], finger)

    if inside is not None:
        raise NetlistError(f"{source} line {inside}: .subckt with no .ends")
    counts.mosfets = len(groups)
    lines = [device_line(item) if isinstance(item, Group) else item for item in output]
    return "\n".join(lines) + "\n", counts


def merge_file(input_path, output_path, report=print):
    """Merge an extracted netlist file into another; nothing is written if a line cannot be read."""
    input_path = Path(input_path)
    output_path = Path(output_path)
    if not input_path.is_file():
        raise NetlistError(f"{input_path} is missing")
    if output_path.exists() and output_path.resolve() == input_path.resolve():
        raise NetlistError(f"{output_path} would overwrite the input")

    text, counts = merge_text(input_path.read_text(), str(input_path))
    report(f"read {counts.devices} devices and {counts.capacitors} capacitors from {input_path}")

    output_path.parent.mkdir(parents=True, exist_ok=True)
    output_path.write_text(text)
    report(f"wrote {counts.mosfets} MOS devices (from {counts.fingers} fingers, {counts.dummies} dummies dropped), "
           f"{counts.mims} MIM units, {counts.resistors} resistors, {counts.capacitors} capacitors to {output_path}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("input", help="netlist extracted by Magic")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args(argv)
    try:
        merge_file(arguments.input, arguments.output)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
