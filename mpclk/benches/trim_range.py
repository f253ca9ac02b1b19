"""Duty trim range of the phase buffers"""

from typing import NamedTuple

import numpy as np

from mpclk import measure, spice
from mpclk.benches.common import (BIAS_GUESS, RING_GUESS, TRIM_CODES, TRIM_PINS, TRIM_RESET, band_sources,
                                  search_band, spine_loads, trim_levels, trim_nets, wire_loads)
from mpclk.benches.slots import ring_edges

TARGET = 3.25e9
PHASES = 8
PARENTS = ("analog/ring.sp", "analog/divider.sp")
WIRED = ("iref_band", "iref_cp", "vmid", "vring", *(f"r{k}" for k in range(8)))
# 200 points a cycle at 3.25 GHz
STEP = 1.5e-12

# Oscillator runs, as the duty bench tunes
VCTRL_TRIALS = (0.25, 0.40)
FREQUENCY_STOP = 4e-9
FREQUENCY_STEP = 4e-12

# The self-bias settles in about 2 ns, so the first slot starts after 3 ns. Each code then holds for a slot: one
# cycle to settle, two to read.
START_CYCLES = 10
SLOT_CYCLES = 3
SETTLE_CYCLES = 1
EDGE = 10e-12


class Sweep(NamedTuple):
    """Duty and mean level over the supply of each phase (rows) at each code (columns)."""
    codes: np.ndarray
    duty: np.ndarray
    mean: np.ndarray


class Summary(NamedTuple):
    low: tuple          # highest duty at the lowest code, and where
    centre: tuple       # duty at the reset code farthest from 50%, and where
    high: tuple         # lowest duty at the highest code, and where
    step: tuple         # largest step between adjacent codes, and where
    least_step: tuple   # smallest step (negative where the trim is not monotonic), and where
    offset: tuple       # largest mean level less duty, in duty, and where


# Decks

def oscillator(bench, band, vctrl, trims):
    """Bias, tail, ring, buffers, divider taps and spines with vctrl held. trims gives each buffer's ten trim nets."""
    lines = ["* supply, bias and band", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "xbias en iref_band iref_cp vmid vdd 0 bias",
             "* stand-in for the pump's reference diode",
             "Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4",
             band_sources(band, bench.vdd), f"Vctrl vctrl 0 {vctrl:.6g}",
             "* tail with its gate filter bypassed, as from reset until the loop closes",
             "xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid vdd vring vdd 0 vcotail",
             "xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring", "* buffers, divider taps and spines"]
    for k in range(PHASES):
        lines.append(f"xbuf{k} r{k} {trims} ph{k} vdd 0 phbuf")
        lines.append(f"xtap{k} ph{k} vdd 0 divload")
    lines += [spine_loads(), "* wire loads of the top", wire_loads(WIRED),
              f".nodeset {RING_GUESS} {BIAS_GUESS}", ".options method=trap reltol=1e-3"]
    return "\n".join(lines)


def frequency_at(bench, band, vctrl, name):
    deck = "\n".join([oscillator(bench, band, vctrl, trim_nets(TRIM_RESET)), ".control",
                      f"tran {FREQUENCY_STEP:.3g} {FREQUENCY_STOP:.6g} 0 {FREQUENCY_STEP:.3g}",
                      "write {raw} " + " ".join(f"v(r{k})" for k in range(PHASES)), ".endc"])
    waves = bench.run(name, deck, stop=FREQUENCY_STOP, parents=PARENTS).waves
    edges = ring_edges(waves)
    edges = edges[edges > FREQUENCY_STOP / 2]
    if edges.size < 9:
        raise spice.SimulationError(f"{name}: {edges.size} ring edges in the second half, the ring did not run")
    return (edges.size - 1) / (8 * (edges[-1] - edges[0]))


def tune(bench):
    """The band that the search picks, then vctrl for 3.25 GHz by a secant through two runs."""
    band = search_band(bench, TARGET)
    low, high = (frequency_at(bench, band, level, f"vctrl{index}") for index, level in enumerate(VCTRL_TRIALS))
    vctrl = VCTRL_TRIALS[0] + (TARGET - low) * (VCTRL_TRIALS[1] - VCTRL_TRIALS[0]) / (high - low)
    print(f"band {band}: {low / 1e9:.4f} GHz at vctrl {VCTRL_TRIALS[0]} V, {high / 1e9:.4f} GHz at {VCTRL_TRIALS[1]} V,"
          f" so vctrl {vctrl:.4f} V for {TARGET / 1e9:g} GHz", flush=True)
    if not 0.15 <= vctrl <= 0.50:
        raise spice.SimulationError(f"vctrl {vctrl:.3f} V for {TARGET / 1e9:g} GHz lies outside the 0.15 to 0.50 V window")
    return band, vctrl


def slot_starts(count, period):
    return START_CYCLES * period + np.arange(count) * SLOT_CYCLES * period


def enable_sources(codes, starts, vdd):
    """One PWL source a trim net, holding each code's level from its slot's start."""
    lines = []
    for index, pin in enumerate(TRIM_PINS):
        levels = [vdd if trim_levels(int(code))[index] else 0.0 for code in codes]
        points = [(0.0, levels[0])]
        for slot in range(1, len(codes)):
            if levels[slot] != levels[slot - 1]:
                points += [(starts[slot], levels[slot - 1]), (starts[slot] + EDGE, levels[slot])]
        lines.append(f"V{pin} {pin} 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")")
    return "\n".join(lines)


def sweep_deck(bench, band, vctrl, codes, period):
    """All eight buffers on one trim bus that steps through codes."""
    starts = slot_starts(len(codes), period)
    stop = starts[-1] + SLOT_CYCLES * period
    deck = "\n".join([oscillator(bench, band, vctrl, " ".join(TRIM_PINS)), "* trim bus",
                      enable_sources(codes, starts, bench.vdd), ".control",
                      f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}",
                      "write {raw} " + " ".join(f"v(ph{k})" for k in range(PHASES)), ".endc"])
    return deck, starts, stop


# Reading

def read_sweep(waves, codes, starts, period, vdd, name="sweep"):
    """Duty and mean level over vdd of each phase over the whole cycles read in each slot."""
    codes = np.asarray(codes)
    if len(starts) != codes.size or codes.size < 2:
        raise measure.MeasureError(f"{name}: {codes.size} codes against {len(starts)} slots")
    if "time" not in waves:
        raise measure.MeasureError(f"{name}: no time vector")
    duty = np.empty((PHASES, codes.size))
    mean = np.empty((PHASES, codes.size))
    for k in range(PHASES):
        if f"v(ph{k})" not in waves:
            raise measure.MeasureError(f"{name}: no vector v(ph{k})")
        for index, start in enumerate(starts):
            found = measure.window_duty(waves["time"], waves[f"v(ph{k})"], vdd / 2, start + SETTLE_CYCLES * period,
                                        start + SLOT_CYCLES * period, f"{name} ph{k} code {codes[index]}")
            duty[k, index], mean[k, index] = found.duty, found.mean / vdd
    return Sweep(codes, duty, mean)


def summarise(sweep, reset=TRIM_RESET):
    """Range, steps and mean-level offset of a sweep over consecutive codes, each as (value, where) in duty."""
    codes = np.asarray(sweep.codes)
    duty, mean = np.asarray(sweep.duty, dtype=float), np.asarray(sweep.mean, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) != 1):
        raise measure.MeasureError("the sweep's codes must be consecutive and rising")
    if duty.shape != (PHASES, codes.size) or mean.shape != duty.shape:
        raise measure.MeasureError(f"duty and mean must be {PHASES} phases by {codes.size} codes")
    if not (np.all(np.isfinite(duty)) and np.all(np.isfinite(mean))):
        raise measure.MeasureError("the sweep holds a value that is not finite")
    if reset not in codes:
        raise measure.MeasureError(f"the sweep does not hold the reset code {reset}")
    centre = int(np.flatnonzero(codes == reset)[0])
    phases = [f"ph{k}" for k in range(PHASES)]
    steps = np.diff(duty, axis=1)
    step_labels = [f"ph{k} code {codes[index]} to {codes[index + 1]}" for k in range(PHASES)
                   for index in range(codes.size - 1)]
    offsets = mean - duty
    offset_labels = [f"ph{k} code {code}" for k in range(PHASES) for code in codes]
    return Summary(
        low=measure.worst(zip(duty[:, 0], [f"{label} code {codes[0]}" for label in phases]), "max"),
        centre=largest(duty[:, centre] - 0.5, [f"{label} code {reset}" for label in phases]),
        high=measure.worst(zip(duty[:, -1], [f"{label} code {codes[-1]}" for label in phases]), "min"),
        step=measure.worst(zip(steps.ravel(), step_labels), "max"),
        least_step=measure.worst(zip(steps.ravel(), step_labels), "min"),
        offset=largest(offsets.ravel(), offset_labels))


def largest(values, labels):
    """The value of largest magnitude with its sign, and its label; the first of equal magnitudes wins."""
    _, where = measure.worst(zip(values, labels), "abs")
    return float(values[labels.index(where)]), where


def print_sweep(sweep):
    print("code " + " ".join(f"{f'ph{k} duty/mean %':>17}" for k in range(PHASES)), flush=True)
    for index, code in enumerate(sweep.codes):
        print(f"{code:4d} " + " ".join(f"{sweep.duty[k, index] * 100:8.3f}/{sweep.mean[k, index] * 100:8.3f}"
                                       for k in range(PHASES)), flush=True)


def run(bench):
    period = 1 / TARGET
    band, vctrl = tune(bench)
    codes = np.arange(TRIM_CODES)
    deck, starts, stop = sweep_deck(bench, band, vctrl, codes, period)
    print(f"sweep of codes 0 to {TRIM_CODES - 1}: {stop * 1e9:.1f} ns at {STEP * 1e12:g} ps", flush=True)
    waves = bench.run("sweep", deck, stop=stop, parents=PARENTS).waves
    sweep = read_sweep(waves, codes, starts, period, bench.vdd)
    print_sweep(sweep)
    found = summarise(sweep)
    for name, (value, where) in found._asdict().items():
        print(f"{name}: {value * 100:.3f}% at {where}", flush=True)
    spice.figure("duty_code0_max_pct", found.low[0] * 100)
    spice.figure("duty_reset_err_pct", found.centre[0] * 100)
    spice.figure("duty_code63_min_pct", found.high[0] * 100)
    spice.figure("step_max_pct", found.step[0] * 100)
    spice.figure("step_min_pct", found.least_step[0] * 100)
    spice.figure("monotonic", float(found.least_step[0] > 0))
    spice.figure("mean_offset_pct", found.offset[0] * 100)
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)


if __name__ == "__main__":
    spice.main(run)
