"""Instances of the extracted core"""

from pathlib import Path

import pytest

from mazstage import instances

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "extracted"
EXTRACTED = ROOT / "build" / "fingers" / "core.spice"
SCHEMATICS = [ROOT / "cells" / name for name in ("caparray.spice", "ota.spice", "cmfb.spice")]
ARRAY_UNITS = 48


# Extracted core

def test_core_keeps_every_instance(say):
    say(f"checking {EXTRACTED.relative_to(ROOT)} against the core's schematics")
    mims, mosfets, expected_mims, expected_fingers = instances.check(EXTRACTED, SCHEMATICS)
    array_mims, _ = instances.count(instances.read_devices(SCHEMATICS[0]))
    say(f"{mims} MIM instances ({array_mims} in the array), {mosfets} MOSFET instances "
        f"(schematic fingers {expected_fingers})")
    assert array_mims == ARRAY_UNITS
    assert mims == expected_mims


# Known answers on small netlists

def test_separate_instances_pass(say):
    say("separate instances, m=1 and a continuation line")
    assert instances.check(CASES / "separate.spice", [CASES / "schematic.spice"]) == (3, 3, 3, 3)


@pytest.mark.parametrize("case, message", [
    ("merged_mim.spice", "m or mult above 1: X0"),
    ("merged_mosfet.spice", "m or mult above 1: X3"),
    ("missing_mim.spice", "2 MIM instances extracted, 3 in the schematic"),
    ("joined_fingers.spice", "2 MOSFET instances extracted, fewer than the schematic's 3 fingers"),
    ("garbled.spice", "m = two is not a number"),
    ("absent.spice", "is missing"),
])
def test_bad_netlists_fail(say, case, message):
    say(f"{case} must fail")
    with pytest.raises(instances.NetlistError, match=message):
        instances.check(CASES / case, [CASES / "schematic.spice"])


def test_missing_schematic_fails(say):
    say("a missing schematic must fail")
    with pytest.raises(instances.NetlistError, match="is missing"):
        instances.check(CASES / "separate.spice", [CASES / "absent.spice"])


def test_schematic_counts(say):
    say("counts on the small schematic")
    devices = instances.read_devices(CASES / "schematic.spice")
    assert instances.count(devices) == (3, 2)
    assert instances.fingers(devices) == 3
