"""Margins of the specification's rows side by side for two runs

Reads the values.csv that the sign-off tool leaves in each run's spec folder (row, where, value, unit, netlist)
and the limits file, and prints a markdown table of each row's worst figure and margin at each corner in both
runs. The margin is the distance to the nearest limit, positive when the row is met.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


class MarginError(ValueError):
    """A run or limits file that can't be read."""


def limits(path, own=False):
    """The [[spec]] rows of a file; a project file (own) may hold none."""
    data = tomllib.loads(Path(path).read_text())
    rows = {}
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise MarginError(f"row {row.get('name')} has no limit")
        rows[row["name"]] = row
    if not rows and not own:
        raise MarginError(f"{path}: no rows")
    return rows


def merged(paths):
    """row -> corner -> value over several values.csv files (one bench's run each); a later file wins."""
    table = {}
    for path in paths:
        for row, corners in values(path).items():
            table.setdefault(row, {}).update(corners)
    return table


def values(path):
    """row -> corner -> value, from one run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}: row {line.get('row')} has no number") from None
            table.setdefault(line["row"], {})[line["where"]] = value
    return table


def margin(row, value):
    """Distance to the nearest limit, positive when met."""
    if value is None or not math.isfinite(value):
        return None
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    return min(gaps)


def bounds(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell(value, row):
    if value is None:
        return "not run"
    gap = margin(row, value)
    return f"{value:.4g} ({'+' if gap >= 0 else ''}{gap:.3g})"


def table(rows, first, second, corners=("tt", "ss", "ff")):
    lines = ["| row | limit | corner | 0.15 fF (margin) | 0.30 fF (margin) |", "|---|---|---|---|---|"]
    for name, row in rows.items():
        where = row.get("corners", corners)
        for corner in where:
            a = first.get(name, {}).get(corner)
            b = second.get(name, {}).get(corner)
            label = name + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {label} | {bounds(row)} | {corner} | {cell(a, row)} | {cell(b, row)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--base", nargs="+", required=True, help="values.csv of the runs at 0.15 fF")
    parser.add_argument("--doubled", nargs="+", required=True, help="values.csv of the runs at 0.30 fF")
    parser.add_argument("--limits", nargs="+", default=["signoff/mpclk.limits.toml", "signoff/mpclk.toml"],
                        help="files whose [[spec]] rows are judged: the specification's and the project's own")
    args = parser.parse_args(argv)
    try:
        rows = {}
        for path in args.limits:
            rows.update(limits(path, own=path != args.limits[0]))
        lines = table(rows, merged(args.base), merged(args.doubled))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
