"""CPU minutes of a sign-off run, by bench and corner

Reads every command.log under a sign-off run folder (build/signoff/NAME), takes the cpu_min line that each
command bench prints last, and prints a markdown table of the specification's runs (bench by corner) and of the
faults' runs, with their sums. A run whose log has no cpu_min line (a bench that failed before its end) is
shown as "no figure" and counted apart, never as a zero; a folder with no log at all is an error.
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
CPU = re.compile(r"^cpu_min = ([0-9.]+)\s*$", re.M)


class RuntimeTableError(ValueError):
    """A run folder or log that can't be read."""


def cpu_minutes(log):
    """The last cpu_min a bench printed in its log, or None where it printed none."""
    found = CPU.findall(Path(log).read_text(errors="replace"))
    return float(found[-1]) if found else None


def place(run, log):
    """(fault or None, bench, corner) of a command.log from its path under the run folder."""
    parts = Path(log).relative_to(run).parts[:-1]
    if "spec" not in parts:
        raise RuntimeTableError(f"{log}: not under a spec folder")
    at = len(parts) - 1 - parts[::-1].index("spec")
    below = parts[at + 1:]
    if not below:
        raise RuntimeTableError(f"{log}: no bench folder")
    fault = None
    for index, part in enumerate(parts[:at]):
        if part in ("faults", "fault") and index + 1 < at:
            fault = parts[index + 1]
    corner = below[1] if len(below) > 1 else "once"
    return fault, below[0], corner


def collect(run):
    """{(fault, bench, corner): minutes} over every command.log of the run."""
    run = Path(run)
    if not run.is_dir():
        raise RuntimeTableError(f"{run}: no such folder")
    logs = sorted(run.rglob("command.log"))
    if not logs:
        raise RuntimeTableError(f"{run}: no command.log")
    table = {}
    for log in logs:
        table[place(run, log)] = cpu_minutes(log)
    return table


def total(values):
    """Sum of the runs that printed a figure, and a word on those that did not."""
    known = [value for value in values if value is not None]
    missing = len(values) - len(known)
    return f"{sum(known):.1f}" + (f" and {missing} run{'s' if missing > 1 else ''} with no figure" if missing else "")


def table(runs):
    """Markdown lines: the specification's benches by corner, then the faults, each with its sum."""
    spec = {key[1:]: value for key, value in runs.items() if key[0] is None}
    faults = {key: value for key, value in runs.items() if key[0] is not None}
    benches = sorted({bench for bench, _ in spec}, key=lambda bench: -sum(
        value or 0.0 for (name, _), value in spec.items() if name == bench))
    lines = ["| bench | tt | ss | ff | once | sum |", "|---|---|---|---|---|---|"]
    for bench in benches:
        cells = [((bench, corner) in spec, spec.get((bench, corner))) for corner in (*CORNERS, "once")]
        text = " | ".join("" if not ran else "no figure" if value is None else f"{value:.1f}" for ran, value in cells)
        lines.append(f"| {bench} | {text} | {total([value for ran, value in cells if ran])} |")
    lines.append(f"| specification, in all | | | | | {total(list(spec.values()))} |")
    for fault in sorted({key[0] for key in faults}):
        parts = {key[1:]: value for key, value in faults.items() if key[0] == fault}
        names = ", ".join(f"{bench} {corner}" for bench, corner in sorted(parts))
        lines.append(f"| fault {fault} ({names}) | | | | | {total(list(parts.values()))} |")
    lines.append(f"| faults, in all | | | | | {total(list(faults.values()))} |")
    lines.append(f"| benches, in all | | | | | {total(list(runs.values()))} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run folder, such as build/signoff/mpclk")
    args = parser.parse_args(argv)
    try:
        lines = table(collect(args.run))
    except RuntimeTableError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
