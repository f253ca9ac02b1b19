"""Logic bench plant from the fit at tt"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from mpclk import fit, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
CODES = tuple(range(2 ** fit.BITS))
# vctrl offsets from vmid: the window's ends and the fit's gain steps
OFFSETS = (fit.WINDOW[0] - fit.VMID, -fit.GAIN_STEP, 0.0, fit.GAIN_STEP, fit.WINDOW[1] - fit.VMID)
# Values the fit does not measure, kept from the plan
PLAN = {
    "preset_ohm": 500.0,
    "logic_delay_s": 30e-12,
    "duty_average_s": 40e-9,
}
FIT_FIELDS = ("icp_up_a", "icp_dn_a", "leak_a", "pfd_treset_s", "pfd_treset_q_s", "flag_late_s", "flag_early_s",
              "div_tcq_s")
FILTER_PARTS = ("r1", "c1", "c2", "r3", "c3")


# Measurement

def run_bench(folder, work):
    """A tt bench on the header and cells that `signoff sim ... model --corner tt --out folder` left."""
    # ngspice runs inside the work folder, so every path is absolute
    folder = Path(folder).resolve()
    run = folder / "spec" / "model" / CORNER
    header, cells = run / "header.spice", run / "cells.spice"
    if not (header.exists() and cells.exists()):
        raise spice.SimulationError(f"no header.spice and cells.spice in {run}: run "
                                    f"signoff sim signoff/mpclk.toml model --corner tt --out {folder} first")
    text = header.read_text()
    corner = text.lstrip().splitlines()[0].lstrip("* ").strip() if text.strip() else ""
    if corner != CORNER:
        raise ValueError(f"{header} is for corner '{corner}', not {CORNER}")

    def number(pattern, name):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise ValueError(f"{header} sets no {name}")
        return float(match.group(1))

    value = r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)"
    vdd = number(rf"^\.param\s+vdd\s*=\s*{value}\s*$", "vdd")
    temp = number(rf"^\.temp\s+{value}\s*$", "temperature")
    params = {name: number(rf"^\.param\s+{name}\s*=\s*{value}\s*$", name) for name in ("rscale", "cscale")}

    # Use the sign-off run's own ngspice settings
    init = folder / "spice"
    if (init / ".spiceinit").exists():
        os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())
    return spice.Bench(header, cells, Path(work).resolve(), corner, vdd, temp, params)


def measure_curve(bench, band_table):
    """Every band at every offset, in the fit's own deck; the fit's vmid table is kept as it is."""
    curve = {offset: {} for offset in OFFSETS}
    curve[0.0].update(band_table)
    for index, offset in enumerate(OFFSETS):
        missing = [code for code in CODES if code not in curve[offset]]
        if not missing:
            continue
        print(f"plant: {len(missing)} bands at vmid {offset:+.2f} V", flush=True)
        curve[offset].update(fit.band_frequencies(bench, f"curve{index}", missing, offset))
    return curve


def gain_agreement(fitted, curve):
    """The curve's gain at each fitted band against the fit's Kvco, as a fraction."""
    low, high = curve[-fit.GAIN_STEP], curve[fit.GAIN_STEP]
    found = {}
    for n in fit.N_VALUES:
        code = fitted.bands[n]
        slope = (high[code] - low[code]) / (2 * fit.GAIN_STEP)
        found[n] = slope / fitted.kvco_hz_per_v[n] - 1
    return found


def source_commit():
    """Commit of the tree, and whether analog/ differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "analog"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with analog/ changed" if changed else "")


# Header

def number(value):
    return f"{value:.7g}"


def checked(fitted, curve, filter_parts, vdd):
    """Refuse a missing or non-physical input before anything is written."""
    if fitted.corner != CORNER:
        raise ValueError(f"the fit is for corner '{fitted.corner}', not {CORNER}")
    for name in FIT_FIELDS:
        value = getattr(fitted, name, None)
        if value is None or not (math.isfinite(value) and value >= 0):
            raise ValueError(f"fit field {name} is {value}")
    if not (fitted.icp_up_a > 0 and fitted.icp_dn_a > 0):
        raise ValueError("pump current not positive")
    if fitted.div_start_cycles != 1:
        raise ValueError(f"the divider's first edge comes {fitted.div_start_cycles} cycles later than N, "
                         "and tb/plant.h models exactly 1")
    for n in fit.N_VALUES:
        for table in (fitted.bands, fitted.f0_hz, fitted.kvco_hz_per_v):
            if n not in table:
                raise ValueError(f"the fit has no band for N = {n}")
    if set(curve) != set(OFFSETS):
        raise ValueError(f"the curve has offsets {sorted(curve)}, not {sorted(OFFSETS)}")
    for offset in OFFSETS:
        if missing := [code for code in CODES if code not in curve[offset]]:
            raise ValueError(f"the curve at vmid {offset:+.2f} V has no band {missing[0]}")
        if bad := [code for code in CODES if not (math.isfinite(curve[offset][code]) and curve[offset][code] > 0)]:
            raise ValueError(f"band {bad[0]} at vmid {offset:+.2f} V is {curve[offset][bad[0]]}")
    for n in fit.N_VALUES:
        if curve[0.0][fitted.bands[n]] != fitted.f0_hz[n]:
            raise ValueError(f"the curve at vmid differs from the fit's f0 at N = {n}")
    if missing := [name for name in FILTER_PARTS if not (filter_parts.get(name, 0) > 0)]:
        raise ValueError(f"the filter has no {missing[0]}")
    if not vdd > 0:
        raise ValueError(f"vdd is {vdd}")


def header(fitted, curve, filter_parts, vdd, command, source):
    """Text of tb/plant_tt.h from a fit at tt, its band curve and the filter's values."""
    checked(fitted, curve, filter_parts, vdd)
    points = [fit.VMID + offset for offset in OFFSETS]
    mid = OFFSETS.index(0.0)
    summary = "\n".join(f"//   {line.strip()}" for line in fitted.lines()[1:])
    rows = ",\n".join("    {" + ", ".join(number(curve[offset][code]) for offset in OFFSETS) + "}" for code in CODES)
    low, high = fit.WINDOW
    return f"""// Plant parameters at tt
// Generated by `{command}` from the model bench's fit at tt (mpclk.fit.fit, transistor schematic, {source}).

#pragma once

#include <algorithm>

// Fit at tt
{summary}
// The pump's leakage is left out of the plant. The preset path, the logic's delay and the duty detector's average
// are the plan's values, which the fit does not measure.
namespace plant_tt {{

// Reference
constexpr double f_ref_hz = {number(fit.FREF)};

// Loop filter from the lpf netlist, pump as the mean of up and down
constexpr double r1_ohm = {number(filter_parts["r1"])};
constexpr double c1_f = {number(filter_parts["c1"])};
constexpr double c2_f = {number(filter_parts["c2"])};
constexpr double r3_ohm = {number(filter_parts["r3"])};
constexpr double c3_f = {number(filter_parts["c3"])};
constexpr double icp_a = {number(fitted.icp_a)};
constexpr double preset_ohm = {number(PLAN["preset_ohm"])};
constexpr double vdd_v = {number(vdd)};

// Control window
constexpr double vctrl_low_v = {number(low)};
constexpr double vctrl_high_v = {number(high)};
constexpr double vmid_v = {number(fit.VMID)};

// Detector and divider from the fit, logic from the plan
// The window is the mean flag threshold, and the reset runs from both outputs high to both low.
constexpr double window_s = {number((fitted.flag_late_s + fitted.flag_early_s) / 2)};
constexpr double pfd_reset_s = {number(fitted.pfd_treset_s + fitted.pfd_treset_q_s)};
constexpr double divider_delay_s = {number(fitted.div_tcq_s)};
constexpr double logic_delay_s = {number(PLAN["logic_delay_s"])};

// Duty detector
constexpr double duty_average_s = {number(PLAN["duty_average_s"])};

// Oscillator by band and vctrl, measured in the fit's band deck
constexpr int band_codes = {len(CODES)};
constexpr int vctrl_points = {len(OFFSETS)};
constexpr double vctrl_point_v[vctrl_points] = {{{", ".join(number(point) for point in points)}}};
constexpr double band_hz[band_codes][vctrl_points] = {{
{rows}
}};

// Frequency of a band at vmid
inline double f_band(int code) {{
  return band_hz[std::clamp(code, 0, band_codes - 1)][{mid}];
}}

// Oscillator frequency, linear between points; the ring's fine range ends at the window
inline double f_osc(int code, double vctrl) {{
  const double* row = band_hz[std::clamp(code, 0, band_codes - 1)];
  const double v = std::clamp(vctrl, vctrl_low_v, vctrl_high_v);
  int i = 0;
  while (i < vctrl_points - 2 && v > vctrl_point_v[i + 1]) i++;
  const double share = (v - vctrl_point_v[i]) / (vctrl_point_v[i + 1] - vctrl_point_v[i]);
  return row[i] + (row[i + 1] - row[i]) * share;
}}

}}  // namespace plant_tt
"""


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mpclk.plant", description="Write tb/plant_tt.h from the fit at tt")
    parser.add_argument("--run", help="output folder of signoff sim signoff/mpclk.toml model --corner tt --out ...")
    parser.add_argument("--out", default="tb/plant_tt.h", help="header to write")
    parser.add_argument("--work", default="build/plant/decks", help="folder for the generator's own decks")
    arguments = parser.parse_args(argv)
    command = "python -m mpclk.plant " + " ".join(sys.argv[1:] if argv is None else argv)

    try:
        if os.environ.get("SIGNOFF_HEADER"):
            bench = spice.Bench.from_env()
        elif arguments.run:
            bench = run_bench(arguments.run, arguments.work)
        else:
            raise ValueError("give --run FOLDER, the output folder of "
                             "signoff sim signoff/mpclk.toml model --corner tt --out FOLDER")
        if bench.corner != CORNER:
            raise ValueError(f"the bench is at corner {bench.corner}, and the plant is fitted at {CORNER}")

        # Fit, then the whole band curve
        fitted = fit.fit(bench)
        for line in fitted.lines():
            print(line, flush=True)
        curve = measure_curve(bench, fitted.band_table)
        for n, error in gain_agreement(fitted, curve).items():
            print(f"plant: N = {n}, the curve's gain at band {fitted.bands[n]} is {100 * error:+.2f}% from the fit's "
                  "Kvco", flush=True)
        filter_parts = fit.filter_values(bench.netlist.read_text())

        text = header(fitted, curve, filter_parts, bench.vdd, command, source_commit())
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"plant: wrote {out}, cpu {bench.cpu_min():.2f} min", flush=True)
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"plant failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
