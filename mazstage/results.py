"""Results table of the stage from the figures that signoff writes"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = [ROOT / "signoff" / "mazstage.limits.toml", ROOT / "signoff" / "mazstage.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RATIO_ROWS = {"gain_sigma", "gain_sigma_budget"}


class ResultsError(ValueError):
    """A figures file is missing or holds a line that cannot be read."""


def row_limits(paths=CONFIGURATIONS):
    """Direction of each row's limit, 'max' or 'min', by row name."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                limits[spec["name"]] = "max" if "max" in spec else "min"
    return limits


def read_values(paths, limits):
    """Worst figure of each row at each corner, over the samples, from values.csv files."""
    worst = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise ResultsError(f"{path} is missing")
        with open(path, newline="") as handle:
            for line_number, record in enumerate(csv.DictReader(handle), start=2):
                try:
                    name, where, value = record["row"], record["where"], float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise ResultsError(f"{path} line {line_number}: cannot read {record}: {error}")
                if name not in limits:
                    raise ResultsError(f"{path} line {line_number}: row {name} has no limit")
                corner = where.replace(",", " ").split()[0]
                key = (name, corner)
                pick = max if limits[name] == "max" else min
                worst[key] = pick(worst[key], value) if key in worst else value
    return worst


def formatted(name, value):
    if value is None:
        return ""
    if name in RATIO_ROWS:
        return f"{value * 100:.2g} %"
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


def table(extracted, schematic, limits):
    """Markdown rows, one a row of the specification, with the extracted and schematic figures."""
    names = list(dict.fromkeys(name for name, _ in list(extracted) + list(schematic)))
    lines = ["| row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in names:
        cells = []
        for corner in CORNERS:
            pair = [formatted(name, figures.get((name, corner))) for figures in (extracted, schematic)]
            cells.append(" / ".join(pair) if any(pair) else "")
        lines.append(f"| `{name}` | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", nargs="+", required=True, help="values.csv of a signoff run")
    parser.add_argument("--schematic", nargs="*", default=[], help="values.csv of schematic runs")
    arguments = parser.parse_args(argv)
    try:
        limits = row_limits()
        extracted = read_values(arguments.extracted, limits)
        schematic = read_values(arguments.schematic, limits)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read {len(extracted)} extracted and {len(schematic)} schematic figures", file=sys.stderr)
    print(table(extracted, schematic, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
