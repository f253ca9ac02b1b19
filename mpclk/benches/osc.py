"""Oscillator band map over all 128 bands at both ends of the vctrl window"""

import math
import re

import numpy as np

from mpclk import measure, spice
from mpclk.benches.common import BIAS_GUESS, TRIM_RESET, trim_nets, wire_loads
from mpclk.benches.slots import SPAN, pwl_at, ring_edges, span_frequency

BANDS = 128
GROUP = 32
WINDOW_LOW, WINDOW_HIGH = 0.15, 0.50
START = 1.5e-9
# Settling ahead of each slot's reading span: the ring's start at the first slot, the fine path after a step of vctrl,
# and a band step at the corner. A band step settles within 0.005% in 0.15 ns at tt, 0.3 ns at ss and 0.1 ns at ff;
# a corner not measured takes the longest.
# Hold the first reading to 3 ns: at ss band 0 read 1.5% low 1.8 ns after time zero and settled by 3 ns.
SETTLE_START = 1.5e-9
SETTLE_LEVEL = 1.1e-9
SETTLE_BAND = {"tt": 0.15e-9, "ss": 0.3e-9, "ff": 0.1e-9}
# Time points a cycle that a frequency figure needs, and the step the bench has used at every corner
POINTS = 50
STEP_FREE = 4e-12
# Headroom of a run's expected top frequency, carried up from the bands below it
MARGIN = 1.03
SPINE = 25e-15
PARENTS = ("analog/ring.sp", "analog/divider.sp")
# The top's own wire loads on the nets this deck shares with it, the ring nodes among them
WIRED = ("iref_band", "iref_cp", "vmid", "vring", *(f"r{k}" for k in range(8)))
MEASURED = " ".join(f"v(r{phase})" for phase in range(8)) + " v(vring)"
WORK = re.compile(r"^Transient (timepoints|iterations) = (\d+)", re.M)


def slots(first):
    """Band code and vctrl of each slot of one run: every band at the low end, then every band at the high end."""
    return [(code, level) for level in (WINDOW_LOW, WINDOW_HIGH) for code in range(first, first + GROUP)]


def band_settle(corner):
    return SETTLE_BAND.get(corner, max(SETTLE_BAND.values()))


def schedule(order, settle):
    """Start and reading time of each slot, and the run's stop time. settle is the band step's settling."""
    starts, readings = [], []
    time = START
    for index, (_, level) in enumerate(order):
        if index == 0:
            wait = SETTLE_START
        elif level != order[index - 1][1]:
            wait = SETTLE_LEVEL
        else:
            wait = settle
        starts.append(time)
        readings.append(time + wait)
        time += wait + SPAN
    return starts, readings, time


def step_for(ceiling):
    """The step that gives POINTS a cycle at the frequency ceiling (Hz), on a 0.01 ps grid and at most STEP_FREE."""
    return min(STEP_FREE, math.floor(1e14 / (POINTS * ceiling)) * 1e-14)


def points_a_cycle(step, frequency):
    return 1 / (step * frequency)


def ceiling(frequency, first):
    """Highest frequency expected in the run from band first: a line through the high-end readings of the run below,
    carried to this run's top band, MARGIN above. None for the first run, which has no readings below it.

    The map bends down with the band code, so the line lies above it.
    """
    if first == 0:
        return None
    codes = np.arange(first - GROUP, first)
    slope, offset = np.polyfit(codes, frequency[codes, 1], 1)
    return (slope * (first + GROUP - 1) + offset) * MARGIN


def deck(bench, order, starts, stop, step):
    vdd = bench.vdd
    lines = ["* supply and bias", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "xbias en iref_band iref_cp vmid vdd 0 bias",
             "* stand-in for the pump's reference diode",
             "Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4", ""]

    # Step the band bits as the logic would
    lines.append("* band bits and control voltage")
    for bit in range(6, -1, -1):
        levels = [vdd if code >> bit & 1 else 0.0 for code, _ in order]
        lines.append(f"Vband{bit} band{bit} 0 {pwl_at(levels, starts)}")
    lines.append(f"Vctrl vctrl 0 {pwl_at([level for _, level in order], starts)}")
    lines.append("")

    lines += ["* tail, ring and phase buffers at mid-scale trim, each loaded by its spine and the divider's clock input",
              "xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid 0 vring vdd 0 vcotail",
              "xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring"]
    for phase in range(8):
        lines.append(f"xbuf{phase} r{phase} {trim_nets(TRIM_RESET)} ph{phase} vdd 0 phbuf")
        lines.append(f"Cspine{phase} ph{phase} 0 {{{SPINE * 1e15:g}f*cscale}}")

        lines.append(f"xdivload{phase} ph{phase} vdd 0 divload")
    lines += ["", "* wire loads of the top", wire_loads(WIRED), ""]

    # Give the bias enable node its level
    # At ff the operating point failed at this node until it was given its level here. A held .ic sent the solver
    # into gmin stepping at some codes, and a nodeset of the ring nodes made the point fail at bands 96 to 127 at ff.
    lines.append(f".nodeset {BIAS_GUESS}")
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append(f"save {MEASURED}")
    lines.append(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
    lines.append("rusage tranpoints traniter")
    lines.append("write {raw} " + MEASURED)
    lines.append(".endc")
    return "\n".join(lines)


def simulate(bench, name, order, step):
    """Frequency of each slot of one run at this step."""
    starts, readings, stop = schedule(order, band_settle(bench.corner))
    result = bench.run(name, deck(bench, order, starts, stop, step), stop=stop, parents=PARENTS)
    work = dict(WORK.findall(result.log))
    if len(work) < 2:
        raise spice.SimulationError(f"{name}: ngspice gave no count of time points and iterations")
    print(f"  {work['timepoints']} time points, {work['iterations']} Newton iterations", flush=True)
    edges = ring_edges(result.waves)
    return [span_frequency(edges, begin) for begin in readings]


def run(bench):
    frequency = np.full((BANDS, 2), np.nan)
    print(f"band steps settle {band_settle(bench.corner) * 1e12:.0f} ps at {bench.corner}", flush=True)
    for first in range(0, BANDS, GROUP):
        order = slots(first)
        expected = ceiling(frequency, first)
        step = STEP_FREE if expected is None else step_for(expected)
        print(f"bands {first} to {first + GROUP - 1} at a {step * 1e12:.2f} ps step", flush=True)
        readings = simulate(bench, f"osc_{first}", order, step)

        # Repeat the run at a finer step if its fastest slot outran the expected ceiling
        fastest = max(readings)
        if points_a_cycle(step, fastest) < POINTS:
            short = points_a_cycle(step, fastest)
            step = step_for(fastest * MARGIN)
            print(f"  {fastest / 1e9:.3f} GHz gives {short:.1f} points a cycle, repeated at a {step * 1e12:.2f} ps step",
                  flush=True)
            readings = simulate(bench, f"osc_{first}_fine", order, step)
            fastest = max(readings)
            if points_a_cycle(step, fastest) < POINTS:
                raise spice.SimulationError(f"bands {first} on: {points_a_cycle(step, fastest):.1f} points a cycle")
        print(f"  fastest slot {fastest / 1e9:.3f} GHz, {points_a_cycle(step, fastest):.1f} points a cycle", flush=True)

        for (code, level), reading in zip(order, readings):
            frequency[code, 0 if level == WINDOW_LOW else 1] = reading
        print(f"  cpu so far {bench.cpu_min():.2f} min", flush=True)

    # Report the map
    for code in range(BANDS):
        print(f"band {code:3d}: {frequency[code, 0] / 1e9:.4f} to {frequency[code, 1] / 1e9:.4f} GHz", flush=True)

    # Reduce to the figures
    low, high = frequency[:, 0], frequency[:, 1]
    width = high - low
    if np.any(width <= 0):
        raise spice.SimulationError(f"vctrl does not raise the frequency at band {int(np.argmin(width))}")
    overlap = (high[:-1] - low[1:]) / width[:-1] * 100
    kvco = width / (WINDOW_HIGH - WINDOW_LOW) / 1e9
    step = np.abs(np.diff(frequency, axis=0)) / frequency[:-1] * 100
    print(f"largest band step {step.max():.2f} % (band {int(np.argmax(step.max(axis=1)))})", flush=True)
    print(f"span at the window ends {high[-1] / low[0]:.2f}", flush=True)
    print(f"least overlap at band {int(np.argmin(overlap))}", flush=True)
    spice.figure("fmin_ghz", frequency.min() / 1e9)
    spice.figure("fmax_ghz", frequency.max() / 1e9)
    spice.figure("overlap_min_pct", overlap.min())
    spice.figure("kvco_min_ghz_per_v", kvco.min())
    spice.figure("kvco_max_ghz_per_v", kvco.max())


if __name__ == "__main__":
    spice.main(run)
