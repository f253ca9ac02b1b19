"""CPU minutes of a sign-off run, by bench and corner

Reads every command.log under a sign-off run folder (build/signoff/NAME), takes the cpu_min line that each
command bench prints last, and prints a markdown table of the specification's runs (bench by corner) and of the
faults' runs, with their sums. A log without a cpu_min line is an error, not a zero.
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
    """The last cpu_min a bench printed in its log."""
    found = CPU.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise RuntimeTableError(f"{log}: no cpu_min line")
    return float(found[-1])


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


def table(runs):
    """Markdown lines: the specification's benches by corner, then the faults, each with its sum."""
    spec = {key[1:]: value for key, value in runs.items() if key[0] is None}
    faults = {key: value for key, value in runs.items() if key[0] is not None}
    benches = sorted({bench for bench, _ in spec}, key=lambda bench: -sum(
        value for (name, _), value in spec.items() if name == bench))
    lines = ["| bench | tt | ss | ff | once | sum |", "|---|---|---|---|---|---|"]
    for bench in benches:
        cells = [spec.get((bench, corner)) for corner in (*CORNERS, "once")]
        total = sum(value for value in cells if value is not None)
        text = " | ".join("" if value is None else f"{value:.1f}" for value in cells)
        lines.append(f"| {bench} | {text} | {total:.1f} |")
    spec_total = sum(spec.values())
    lines.append(f"| specification, in all | | | | | {spec_total:.1f} |")
    for fault in sorted({key[0] for key in faults}):
        parts = {key[1:]: value for key, value in faults.items() if key[0] == fault}
        names = ", ".join(f"{bench} {corner}" for bench, corner in sorted(parts))
        lines.append(f"| fault {fault} ({names}) | | | | | {sum(parts.values()):.1f} |")
    fault_total = sum(faults.values())
    lines.append(f"| faults, in all | | | | | {fault_total:.1f} |")
    lines.append(f"| benches, in all | | | | | {spec_total + fault_total:.1f} |")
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
