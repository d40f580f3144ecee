"""Flow report figures."""

import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)


class ReportError(Exception):
    """A report is missing, garbled or incomplete."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def worst_slacks(text, name="report"):
    """Return (setup, hold) worst slack in ns from an OpenSTA report."""
    if "unconstrained" in text.lower():
        raise ReportError(f"{name}: some endpoints are unconstrained")

    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{name}: more than one worst {kind} slack")
        if not NUMBER.match(value):
            raise ReportError(f"{name}: worst {kind} slack '{value}' is not a number")
        found[kind] = float(value)

    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{name}: no worst {kind} slack")
    return found["max"], found["min"]


def route_violations(text, name="route log"):
    """Return the violation count after the detailed router's last iteration."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError(f"{name}: the detailed router did not complete")

    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError(f"{name}: no violation count from the detailed router")
    if not counts[-1].isdigit():
        raise ReportError(f"{name}: violation count '{counts[-1]}' is not a number")
    return int(counts[-1])


def figures(corner_texts, route_text):
    """Return worst setup and hold slack over the corners, and the violation count."""
    if not corner_texts:
        raise ReportError("no corner reports")

    setups, holds = [], []
    for corner, text in corner_texts.items():
        setup, hold = worst_slacks(text, corner)
        print(f"{corner} corner: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds), route_violations(route_text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed routing log")
    parser.add_argument("corners", nargs="+", help="CORNER=sta report")
    args = parser.parse_args(argv)

    try:
        corner_texts = {}
        for item in args.corners:
            corner, separator, path = item.partition("=")
            if not separator or not corner or not path:
                raise ReportError(f"'{item}' is not CORNER=REPORT")
            corner_texts[corner] = read(path)
        setup, hold, violations = figures(corner_texts, read(args.route))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
