"""Finger merge of the extracted core"""

import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from mazstage import instances
from mazstage.merge_extracted import NetlistError, merge_file, number

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "merge"
EXTRACTED = ROOT / "build" / "fingers" / "core.spice"
SCHEMATICS = [ROOT / "cells" / name for name in ("caparray.spice", "ota.spice", "cmfb.spice")]
LAYOUT_DUMMIES = 6


def cards(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def mosfets(text):
    """MOS devices of a netlist by name, with nets, model and numeric parameters."""
    devices = {}
    for card in cards(text):
        words = card.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "fet_" not in words[5]:
            continue
        parameters = dict(word.split("=", 1) for word in words[6:])
        devices[words[0]] = {
            "nets": tuple(words[1:5]),
            "model": words[5],
            "values": {key: number(value) for key, value in parameters.items()},
        }
    return devices


def merged(tmp_path, case, say):
    output = tmp_path / "merged.spice"
    counts = merge_file(CASES / case, output, report=say)
    return mosfets(output.read_text()), counts, output


def assert_device(device, nets, values):
    assert device["nets"] == nets
    assert set(device["values"]) == set(values)
    for key, expected in values.items():
        assert device["values"][key] == pytest.approx(expected, rel=1e-9), key


# Known answers on small netlists

def test_swapped_fingers_merge(tmp_path, say):
    say("three fingers, the second with drain and source swapped, become one device")
    devices, counts, _ = merged(tmp_path, "swapped.spice", say)
    assert list(devices) == ["X0"]
    assert (counts.fingers, counts.mosfets, counts.dummies) == (3, 1, 0)

    # Check the swapped finger's junctions on the right net
    assert_device(devices["X0"], ("d", "g", "s", "VSS"), {
        "ad": 0.3 + 0.2 + 0.11, "pd": 2.1 + 1.6 + 1.01,
        "as": 0.5 + 0.7 + 0.13, "ps": 3.2 + 4.4 + 1.03,
        "w": 3.0, "l": 0.15, "nf": 3,
    })


@pytest.mark.parametrize("case, second", [
    ("gates.spice", ("d", "gb", "s", "VSS")),
    ("bulks.spice", ("d", "g", "s", "well")),
    ("widths.spice", ("d", "g", "s", "VSS")),
    ("models.spice", ("d", "g", "s", "VSS")),
])
def test_different_fingers_stay_apart(tmp_path, say, case, second):
    say(f"{case}: two fingers that must not merge")
    devices, counts, _ = merged(tmp_path, case, say)
    assert list(devices) == ["X0", "X1"]
    assert (counts.fingers, counts.mosfets) == (2, 2)
    assert devices["X1"]["nets"] == second
    assert all(device["values"]["nf"] == 1 for device in devices.values())

    # Check each device keeps its own finger width and model
    source = mosfets((CASES / case).read_text())
    for name, device in devices.items():
        assert device["model"] == source[name]["model"]
        assert device["values"]["w"] == pytest.approx(source[name]["values"]["w"], rel=1e-9)


def test_dummy_dropped(tmp_path, say):
    say("a dummy with all four terminals on VSS is dropped")
    devices, counts, _ = merged(tmp_path, "dummy.spice", say)
    assert list(devices) == ["X1"]
    assert (counts.fingers, counts.dummies, counts.mosfets) == (2, 1, 1)


def test_mim_units_kept(tmp_path, say):
    say("three MIM units on the same plates stay three unchanged lines")
    _, counts, output = merged(tmp_path, "mim.spice", say)
    units = [line for line in (CASES / "mim.spice").read_text().splitlines() if instances.MIM_MODEL in line]
    assert [line for line in output.read_text().splitlines() if instances.MIM_MODEL in line] == units
    assert (counts.mims, counts.mosfets) == (3, 0)


def test_capacitors_kept(tmp_path, say):
    say("parasitic capacitors, with and without Magic's trailing F, pass unchanged")
    _, counts, output = merged(tmp_path, "capacitors.spice", say)
    lines = output.read_text().splitlines()
    for line in ("C5 a b 1.2f", "C6 a VSS 0.52fF", "Cw0 b VSS 7.5254e-13"):
        assert lines.count(line) == 1, line
    assert counts.capacitors == 3


def test_scale_suffixes(tmp_path, say):
    say("k, meg and m suffixes as Magic writes them are summed as numbers")
    devices, counts, _ = merged(tmp_path, "suffixes.spice", say)
    assert list(devices) == ["X0"]
    assert_device(devices["X0"], ("d", "g", "s", "VSS"), {
        "ad": 1.45 + 1.45, "pd": 10.58 + 10.58,
        "as": 161.70399 + 2500, "ps": 1184.22 + 500000,
        "w": 10.0, "l": 1.0, "nf": 2,
    })


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", r"line 4: parameter pd= is not key=value"),
    ("letter.spice", r"line 6: unknown element letter M"),
])
def test_unreadable_line_fails(tmp_path, say, case, message):
    say(f"{case} must fail with its line number and write nothing")
    output = tmp_path / "merged.spice"
    with pytest.raises(NetlistError, match=message):
        merge_file(CASES / case, output, report=say)
    assert not output.exists()


def test_missing_input_fails(tmp_path, say):
    say("a missing input must fail")
    output = tmp_path / "merged.spice"
    with pytest.raises(NetlistError, match="is missing"):
        merge_file(CASES / "absent.spice", output, report=say)
    assert not output.exists()


def test_command_fails_on_unreadable_line(tmp_path, say):
    say("the command exits nonzero on a garbled card")
    output = tmp_path / "merged.spice"
    command = [sys.executable, "-m", "mazstage.merge_extracted", str(CASES / "garbled.spice"), str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not output.exists()


# Extracted core

def width_totals(devices):
    """Total width, drain-plus-source area and perimeter per model, gate, bulk and drain/source pair."""
    totals = defaultdict(lambda: [0.0, 0.0, 0.0])
    for device in devices.values():
        drain, gate, source, bulk = device["nets"]
        if len({drain, gate, source, bulk}) == 1:
            continue
        values = device["values"]
        total = totals[(device["model"], gate, bulk, frozenset((drain, source)))]
        total[0] += values["w"]
        total[1] += values["ad"] + values["as"]
        total[2] += values["pd"] + values["ps"]
    return totals


def test_core_merges_to_schematic(tmp_path, say):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make layout extract"
    say(f"merging {EXTRACTED.relative_to(ROOT)}")
    output = tmp_path / "core_merged.spice"
    counts = merge_file(EXTRACTED, output, report=say)
    source_text = EXTRACTED.read_text()
    merged_text = output.read_text()
    fingers = mosfets(source_text)
    devices = mosfets(merged_text)

    # Check the counts against the schematic
    schematic = [device for path in SCHEMATICS for device in instances.read_devices(path)]
    schematic_mosfets = instances.count(schematic)[1]
    schematic_fingers = instances.fingers(schematic)
    say(f"schematic: {schematic_mosfets} MOSFETs, {schematic_fingers} fingers")
    dummies = [name for name, finger in fingers.items() if len(set(finger["nets"])) == 1]
    assert len(dummies) == counts.dummies == LAYOUT_DUMMIES
    assert len(fingers) == counts.fingers == schematic_fingers + LAYOUT_DUMMIES
    assert len(devices) == counts.mosfets == schematic_mosfets
    assert sum(device["values"]["nf"] for device in devices.values()) == schematic_fingers

    # Check MIM units and capacitors pass unchanged
    kept = [line for line in cards(source_text) if line.startswith("C") or instances.MIM_MODEL in line.split()]
    output_lines = Counter(cards(merged_text))
    say(f"{len(kept)} MIM and capacitor lines to find unchanged")
    assert kept
    assert Counter(kept) - output_lines == Counter()
    assert counts.mims + counts.capacitors == len(kept)

    # Check width and junctions conserved per group
    before = width_totals(fingers)
    after = width_totals(devices)
    assert set(before) == set(after)
    for key, totals in before.items():
        assert after[key] == pytest.approx(totals, rel=1e-9), key
    say(f"{len(before)} width totals conserved")
