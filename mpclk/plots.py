"""Datasheet plots from bench runs

Writes doc/tuning.png from the band maps that mpclk/benches/osc.py prints, and doc/lock.png from the raw
file of mpclk/benches/lock.py. Each run folder is given on the command line, for example

    python -m mpclk.plots --osc tt=build/signoff/osc_tt/spec/osc/tt --lock build/signoff/mpclk.sim.lock/spec/lock/tt
"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mpclk import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND = re.compile(r"^band +(\d+): ([\d.]+) to ([\d.]+) GHz$", re.M)


def band_map(folder):
    """(code, f at 0.15 V, f at 0.50 V) in GHz from the osc bench's log."""
    text = (Path(folder) / "command.log").read_text()
    rows = np.array([[float(word) for word in match] for match in BAND.findall(text)])
    if rows.shape != (128, 3):
        raise ValueError(f"{folder}: expected 128 band lines, found {len(rows)}")
    return rows


def tuning(maps, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for (corner, rows), colour in zip(maps.items(), ("tab:blue", "tab:red", "tab:green")):
        axes.fill_between(rows[:, 0], rows[:, 1], rows[:, 2], color=colour, alpha=0.35, lw=0, label=f"{corner}, vctrl 0.15 to 0.50 V")
    for level in (2.5, 3.25):
        axes.axhline(level, color="k", lw=0.7, ls="--")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning range by band (osc bench, transistor schematic)")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def lock(folder, target, vdd=0.70):
    waves = spice.read_raw(Path(folder) / "lock.raw")
    time = waves["time"]
    ref = measure.crossings(time, waves["v(clk_ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, waves["v(xdut.fb)"], vdd / 2, "rise")
    nearest, _ = measure.pair_edges(ref, feedback)

    # Drop the fb edges before the reference starts, which have no ref edge within half a period
    paired = np.abs(feedback - nearest) < 2e-9
    feedback, nearest = feedback[paired], nearest[paired]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=110, sharex=True)
    upper.plot(time * 1e9, waves["v(xdut.vctrl)"] * 1e3, lw=0.8)
    upper.set_ylabel("vctrl (mV)")
    upper.set_title("Whole loop on transistors, tt, N = 13 (lock bench)")
    lower.plot(feedback * 1e9, (feedback - nearest) * 1e12, ".-", ms=3, lw=0.8)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def phase_noise_table(folder):
    """Offset (Hz) and each source's phase noise (dBc/Hz) from the jitter bench's phase_noise.csv, with its run line."""
    path = Path(folder) / "phase_noise.csv"
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#") or not lines[1].startswith("offset_hz,"):
        raise ValueError(f"{path}: not a phase noise table of the jitter bench")
    names = lines[1].split(",")
    rows = np.array([[float(word) for word in line.split(",")] for line in lines[2:]])
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: garbled rows")
    return lines[0].lstrip("# "), rows[:, 0], {name.removesuffix("_dbc_hz"): rows[:, index]
                                              for index, name in enumerate(names) if index}


def phase_noise(folder, target):
    run, offset, sources = phase_noise_table(folder)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for name, values in sources.items():
        axes.semilogx(offset, values, lw=2.0 if name == "total" else 1.0, color="k" if name == "total" else None,
                      label=name)
    axes.axvspan(1e6, 125e6, color="0.9", zorder=0, label="1 to 125 MHz")
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise by source at 3.25 GHz", fontsize=10)
    figure.text(0.01, 0.01, f"{run.split(':')[0]}\nmodel-shaped estimate from transistor sensitivities and device noise",
                fontsize=7)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(target)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--osc", action="append", default=[], metavar="CORNER=FOLDER")
    parser.add_argument("--lock", metavar="FOLDER")
    parser.add_argument("--phase-noise", metavar="FOLDER")
    args = parser.parse_args()
    if args.osc:
        tuning({pair.split("=", 1)[0]: band_map(pair.split("=", 1)[1]) for pair in args.osc}, ROOT / "doc/tuning.png")
    if args.lock:
        lock(args.lock, ROOT / "doc/lock.png")
    if args.phase_noise:
        phase_noise(args.phase_noise, ROOT / "doc/phase_noise.png")


if __name__ == "__main__":
    main()
