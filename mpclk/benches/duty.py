"""Duty cycle after trim under mismatch"""

import concurrent.futures
import multiprocessing
import os
import signal
import sys
import zlib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mpclk import measure, mismatch, spice
from mpclk.benches import dutydet
from mpclk.benches.common import (BIAS_GUESS, RING_GUESS, TRIM_PINS, TRIM_RESET, band_sources, search_band,
                                  spine_loads, trim_levels, wire_loads)
from mpclk.benches.slots import ring_edges

TARGET = 3.25e9
PHASES = 8
BITS = 6
CODES = 1 << BITS
MID_CODE = TRIM_RESET
CELLS = 7
CELL_UNITS = 8
UNITS = (1, 2, 4)
LINES = TRIM_PINS
PARENTS = ("analog/ring.sp", "analog/divider.sp")
WIRED = ("iref_band", "iref_cp", "vmid", "vring", *(f"r{k}" for k in range(8)))
# At 2 ps the two one-cycle halves of a settled slot differed by up to 0.045% (ff, seed 5's table deck), against
# the 0.05% check, and by 0.026% at this step.
STEP = 1.5e-12
EDGE_POINTS = 200

# Tuning runs
VCTRL_TRIALS = (0.25, 0.40)
FREQUENCY_STOP = 4e-9
FREQUENCY_STEP = 4e-12

# Slots: two cycles for the trim's load to settle, then a window of three cycles, which holds two whole cycles.
# After a step from code 32 to 63 at ss the second cycle still read 0.035% off and the third 0.007%.
SLOT_SETTLE = 2
SLOT_WINDOW = 3
# The mid code at the first and last slot of a run, and the two halves of every slot, must agree this closely
SETTLE_LIMIT = 0.1e-2
HALVES_LIMIT = 0.05e-2
# The warm-up run starts from the operating point and gives every seed's first run its .ic. It steps as the slots
# do: at 4 ps the readings of two 4-cycle windows beat against the time grid by up to 0.13% (tt, a 60 ns run). At
# 1.5 ps its last two windows at 10 ns agreed within 0.0001% (ss) and 0.014% (ff), as at 30 ns.
WARM_STOP = 10e-9
WARM_STEP = STEP
WARM_CHECK_CYCLES = 4
# A seed's first run starts from the nominal circuit's state, so its self-bias moves for a few cycles before the
# first slot. The mid code's last slot serves as its table entry.
TABLE_LEAD = 6
TABLE_CODES = (MID_CODE, 0, 8, 16, 24, 40, 48, 56, 63, MID_CODE)
CONFIRM_SETTLE = 3
CONFIRM_WINDOW = 5

# Seeds run in worker processes. The first worker runs at the bench's own priority, the others at the lowest, so
# they take only cores that no other run wants; once every seed has started, every worker goes back to the bench's
# priority, so the last seeds never wait on a starved worker. Every seed starts from the same warm state and reads
# nothing of another's, so the figures do not depend on the number of workers.
SEED_WORKERS = 4
BACKGROUND_NICE = 19
STAGES = ("tune", "warm", "tables", "detector", "units", "confirm")

# Detector thresholds
DETECTOR_SPAN = (-40e-3, 40e-3)
DETECTOR_RESOLUTION = 1e-3


class Threshold(NamedTuple):
    """Flip levels of one (phase, chop): up approached from below, down from above (V, mean level less vdd/2)."""
    up: float
    down: float


class Calibration(NamedTuple):
    code: int
    results: tuple
    mean: int
    trials: list


# Netlist pieces

def cell_texts(bench):
    """Every subcircuit the decks use, as they stand at run time."""
    return [bench.netlist.read_text(), *((spice.ROOT / parent).read_text() for parent in PARENTS)]


def varied_cells(bench, seed):
    """Copies of ring, buffers, taps and detector with this seed's threshold shifts, keyed by instance path."""
    varied = mismatch.Mismatch(seed, *cell_texts(bench))
    names = {"xring": varied.instance("ring", "xring"), "xdd": varied.instance("dutydet", "xdd")}
    for k in range(PHASES):
        names[f"xbuf{k}"] = varied.instance("phbuf", f"xbuf{k}")
        names[f"xtap{k}"] = varied.instance("divload", f"xtap{k}")
    print(varied.summary(), flush=True)
    return varied.text(), names


def nominal_names():
    names = {"xring": "ring", "xdd": "dutydet"}
    for k in range(PHASES):
        names[f"xbuf{k}"], names[f"xtap{k}"] = "phbuf", "divload"
    return names


def line_levels(code):
    """Each trim line's level (1 high, 0 low) for a code; a line is low when its load is on."""
    return tuple(int(level) for level in trim_levels(code))


def trim_nets(phase):
    return [f"t{phase}_{line}" for line in LINES]


def oscillator(bench, band, vctrl, names):
    """Bias, tail, ring, buffers, taps and spine loads with vctrl held, each buffer on its own trim bus."""
    lines = ["* supply, bias and band", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "xbias en iref_band iref_cp vmid vdd 0 bias",
             "* stand-in for the pump's reference diode",
             "Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4",
             band_sources(band, bench.vdd), f"Vctrl vctrl 0 {vctrl:.6g}",
             "* tail with its gate filter bypassed, as from reset until the loop closes",
             "xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid vdd vring vdd 0 vcotail",
             f"xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 {names['xring']}", "* buffers, divider taps and spine"]
    for k in range(PHASES):
        lines.append(f"xbuf{k} r{k} {' '.join(trim_nets(k))} ph{k} vdd 0 {names[f'xbuf{k}']}")
        lines.append(f"xtap{k} ph{k} vdd 0 {names[f'xtap{k}']}")
    lines += [spine_loads(), "* wire loads of the top", wire_loads(WIRED),
              f".nodeset {RING_GUESS} {BIAS_GUESS}", ".options method=trap reltol=1e-3"]
    return "\n".join(lines)


def driven_nets():
    return {"vdd", "en", "vctrl", *(f"band{bit}" for bit in range(7)),
            *(net for k in range(PHASES) for net in trim_nets(k))}


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def stepped(levels, times, edge=10e-12):
    """PWL holding levels[i] from times[i]."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(times[index], levels[index - 1]), (times[index] + edge, levels[index])]
    return pwl(points)


def trim_sources(codes, starts, vdd):
    """One source a trim line; codes[phase][slot] holds from starts[slot]."""
    sources = []
    for k, row in enumerate(codes):
        if len(row) != len(starts):
            raise ValueError(f"ph{k}: {len(row)} codes for {len(starts)} slots")
        levels = np.array([line_levels(code) for code in row]) * vdd
        for index, net in enumerate(trim_nets(k)):
            column = list(levels[:, index])
            value = f"{column[0]:.6g}" if len(set(column)) == 1 else stepped(column, starts)
            sources.append(f"V{net} {net} 0 {value}")
    return sources


# Tuning

def frequency_at(bench, band, vctrl, name):
    codes = [[MID_CODE]] * PHASES
    deck = "\n".join([oscillator(bench, band, vctrl, nominal_names()), *trim_sources(codes, [0.0], bench.vdd),
                      ".control", f"tran {FREQUENCY_STEP:.3g} {FREQUENCY_STOP:.6g} 0 {FREQUENCY_STEP:.3g}",
                      "write {raw} " + " ".join(f"v(r{k})" for k in range(PHASES)), ".endc"])
    waves = bench.run(name, deck, stop=FREQUENCY_STOP, parents=PARENTS).waves
    edges = ring_edges(waves)
    edges = edges[edges > FREQUENCY_STOP / 2]
    if edges.size < 9:
        raise spice.SimulationError(f"{name}: {edges.size} ring edges in the second half, the ring did not run")
    return (edges.size - 1) / (8 * (edges[-1] - edges[0]))


def tune(bench):
    """The band that the search picks for N = 13, then vctrl for 3.25 GHz by a secant through two runs."""
    band = search_band(bench, TARGET)
    low, high = (frequency_at(bench, band, level, f"vctrl{index}") for index, level in enumerate(VCTRL_TRIALS))
    vctrl = VCTRL_TRIALS[0] + (TARGET - low) * (VCTRL_TRIALS[1] - VCTRL_TRIALS[0]) / (high - low)
    print(f"band {band}: {low / 1e9:.4f} GHz at vctrl {VCTRL_TRIALS[0]} V, {high / 1e9:.4f} GHz at {VCTRL_TRIALS[1]} V,"
          f" so vctrl {vctrl:.4f} V for {TARGET / 1e9:g} GHz", flush=True)
    if not 0.15 <= vctrl <= 0.50:
        raise spice.SimulationError(f"vctrl {vctrl:.3f} V for {TARGET / 1e9:g} GHz lies outside the 0.15 to 0.50 V window")
    return band, vctrl


# Slot runs

def node(waves, name):
    """A node voltage from a raw file written by name or with write all."""
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise spice.SimulationError(f"no vector for node {name}")


def slot_length(period):
    return (SLOT_SETTLE + SLOT_WINDOW) * period


def slot_deck(bench, band, vctrl, text, names, codes, period, state, lead=0):
    """The oscillator with each phase's codes held a slot each, after lead cycles on the first, from a settled state.
    Every node is written, so the next run can start from the last point."""
    slots = len(codes[0])
    starts = lead * period + np.arange(slots) * slot_length(period)
    stop = starts[-1] + slot_length(period)
    deck = "\n".join([text, oscillator(bench, band, vctrl, names), "* trim buses",
                      *trim_sources(codes, starts, bench.vdd), "* start from an earlier run's last point", state,
                      ".control", f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}", "write {raw} all", ".endc"])
    return deck, starts, stop


def window(waves, phase, start, stop, vdd, name):
    return measure.window_duty(waves["time"], node(waves, f"ph{phase}"), vdd / 2, start, stop, name)


def read_slots(waves, starts, period, vdd, name):
    """Duty and mean level of each phase in each slot, and the largest gap between a slot's two halves."""
    duty = np.empty((PHASES, len(starts)))
    mean = np.empty((PHASES, len(starts)))
    gap = np.empty((PHASES, len(starts)))
    for k in range(PHASES):
        for index, start in enumerate(starts):
            label = f"{name} ph{k} slot {index}"
            begin, end = start + SLOT_SETTLE * period, start + slot_length(period)
            found = window(waves, k, begin, end, vdd, label)
            duty[k, index], mean[k, index] = found.duty, found.mean
            gap[k, index] = halves_gap(waves, k, begin, end, vdd, label)
    return duty, mean, gap


def halves_gap(waves, phase, begin, end, vdd, name):
    """Duty of the later whole cycles of a window less that of the earlier ones, split at the middle rising edge."""
    wave = node(waves, f"ph{phase}")
    rises = measure.fine_crossings(waves["time"], wave - vdd / 2, "rise", 2, name)
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 3:
        raise measure.MeasureError(f"{name}: {rises.size} rising edges in the window, three needed for two halves")
    middle = rises[rises.size // 2]
    first = window(waves, phase, begin, middle, vdd, f"{name} first half").duty
    second = window(waves, phase, middle, end, vdd, f"{name} second half").duty
    return second - first


def check_settled(first, last, name, limit=SETTLE_LIMIT):
    """The mid code's duty at the first and last slot of a run, one value a phase: the largest gap, or a failure."""
    first, last = np.asarray(first, dtype=float), np.asarray(last, dtype=float)
    if first.shape != last.shape or first.size == 0 or not np.all(np.isfinite(first)) or not np.all(np.isfinite(last)):
        raise measure.MeasureError(f"{name}: the mid code's slots are missing or garbled")
    gap = np.abs(last - first)
    worst = int(np.argmax(gap))
    if gap[worst] > limit:
        raise measure.MeasureError(f"{name}: ph{worst} read the mid code {first[worst] * 100:.3f}% at the first slot and"
                                   f" {last[worst] * 100:.3f}% at the last, more than {limit * 100:g}% apart: not settled")
    return float(gap[worst])


def check_halves(gap, name, limit=HALVES_LIMIT):
    gap = np.abs(np.asarray(gap, dtype=float))
    if gap.size == 0 or not np.all(np.isfinite(gap)):
        raise measure.MeasureError(f"{name}: slot halves missing or garbled")
    if gap.max() > limit:
        phase, slot = np.unravel_index(np.argmax(gap), gap.shape) if gap.ndim == 2 else (np.argmax(gap), 0)
        raise measure.MeasureError(f"{name}: ph{phase} slot {slot} moved {gap.max() * 100:.3f}% between its halves,"
                                   f" more than {limit * 100:g}%: not settled")
    return float(gap.max())


def final_state(waves):
    """The last point of every free node, as .ic lines. Driven nets and device-internal nodes are left out."""
    driven = driven_nets()
    pairs = []
    for key, values in sorted(waves.items()):
        name = key[2:-1] if key.startswith("v(") else key
        if key == "time" or "#" in name or "(" in name or name in driven:
            continue
        pairs.append(f"v({name})={values[-1]:.6g}")
    if len(pairs) < 100:
        raise spice.SimulationError(f"the run's last point holds {len(pairs)} nodes")
    return "\n".join(".ic " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def run_deck(bench, name, deck, stop):
    """Run a deck and drop its raw file once read."""
    result = bench.run(name, deck, stop=stop, parents=PARENTS)
    (bench.folder / f"{name}.raw").unlink(missing_ok=True)
    return result.waves


def slot_run(bench, band, vctrl, text, names, codes, period, state, name, lead=0):
    """A run of slots that starts and ends on the mid code: duty, mean and its final state, the settling checked."""
    if any(row[0] != MID_CODE or row[-1] != MID_CODE for row in codes):
        raise ValueError(f"{name}: every phase must start and end on the mid code")
    deck, starts, stop = slot_deck(bench, band, vctrl, text, names, codes, period, state, lead)
    waves = run_deck(bench, name, deck, stop)
    duty, mean, gap = read_slots(waves, starts, period, bench.vdd, name)
    drift = check_settled(duty[:, 0], duty[:, -1], name)
    halves = check_halves(gap, name)
    phase, slot = np.unravel_index(np.argmax(np.abs(gap)), gap.shape)
    print(f"{name}: {len(starts)} slots, mid code {drift * 100:.3f}% apart at the first and last slot, slot halves"
          f" within {halves * 100:.3f}% (ph{phase} at code {codes[phase][slot]})", flush=True)
    return duty, mean, final_state(waves)


def warm_state(bench, band, vctrl, period):
    """A long run of the nominal oscillator at the mid code, whose last point starts every seed's first run.

    Its last cycles are checked against the cycles just before them.
    """
    codes = [[MID_CODE]] * PHASES
    deck = "\n".join([oscillator(bench, band, vctrl, nominal_names()), *trim_sources(codes, [0.0], bench.vdd),
                      ".control", f"tran {WARM_STEP:.3g} {WARM_STOP:.9g} 0 {WARM_STEP:.3g}", "write {raw} all",
                      ".endc"])
    waves = run_deck(bench, "warm", deck, WARM_STOP)
    late = WARM_STOP - WARM_CHECK_CYCLES * period
    early = late - WARM_CHECK_CYCLES * period
    before = [window(waves, k, early, late, bench.vdd, f"warm ph{k}").duty for k in range(PHASES)]
    after = [window(waves, k, late, WARM_STOP, bench.vdd, f"warm ph{k}").duty for k in range(PHASES)]
    drift = check_settled(before, after, "warm")
    print(f"warm: mid code moved {drift * 100:.3f}% over its last {2 * WARM_CHECK_CYCLES} cycles", flush=True)
    return final_state(waves)


# Trim tables

def segment_of(bases, level):
    """The thermometer segment whose lowest code's level lies at or below level (0 below the first)."""
    return max((m for m, base in enumerate(bases) if base <= level), default=0)


def segments(bases, bands):
    """Segments in which a phase's two searches can end and its mean lie, from the levels at codes 0, 8, ..., 56
    and each chop state's threshold band (low, high).

    The first three trials of a search are multiples of eight, so the thresholds alone fix the segment; its last
    three trials stay inside it, and the mean lies between the two results or on the next multiple of eight.
    """
    low = min(band[0] for band in bands)
    high = max(band[1] for band in bands)
    return list(range(segment_of(bases, low), segment_of(bases, high) + 1))


def segment_top(m):
    return min((m + 1) * CELL_UNITS, CODES - 1)


def unit_codes(chosen):
    """Codes of the units run for these segments: each segment's lowest code, its three units and its top."""
    codes = []
    for m in chosen:
        base = m * CELL_UNITS
        codes += [base, *(base + unit for unit in UNITS)]
    codes.append(segment_top(chosen[-1]))
    return codes


def compose(cells, units):
    """Every code's value of one phase (duty or mean level), NaN outside the segments the units run measured.

    cells holds the table run's values at 0, 8, ..., 56 and 63; units the units run's values by code. A code
    8m + l is its segment's lowest code 8m plus the units set in l. Each unit's share of the segment's step is read
    in the units run as (X(8m + u) - X(8m)) / (X(top) - X(8m)), with top 8m + 8 (63 in the last segment), and the
    shares of a code's units are added and applied to the table run's own step from 8m to top. Shares taken within
    one run keep an offset between the two runs out, and the ends of every segment stay on the table run.
    """
    values = np.full(CODES, np.nan)
    for code in (*range(0, CODES, CELL_UNITS), CODES - 1):
        if code not in cells or not np.isfinite(cells[code]):
            raise measure.MeasureError(f"the table run has no value at code {code}")
        values[code] = cells[code]
    for m in range(CELLS + 1):
        base, top = m * CELL_UNITS, segment_top(m)
        needed = (base, top, *(base + unit for unit in UNITS))
        if not all(code in units for code in needed):
            continue
        if not all(np.isfinite(units[code]) for code in needed):
            raise measure.MeasureError(f"segment {m}: the units run's values are not finite")
        step = units[top] - units[base]
        if step <= 0 or cells[top] <= cells[base]:
            raise measure.MeasureError(f"segment {m}: the value does not rise from code {base} to {top}")
        share = {unit: (units[base + unit] - units[base]) / step for unit in UNITS}
        for low in range(1, CELL_UNITS):
            if base + low < top:
                values[base + low] = cells[base] + (cells[top] - cells[base]) * sum(
                    share[unit] for unit in UNITS if low & unit)
    return values


# Logic's calibration replayed

class Comparator:
    """The detector's raw output, sticky between each (phase, chop)'s down and up levels.

    A decision is made against up when the output last read below in the chop state now set, and against down when
    it last read above; the raw output carries across phase and chop changes.
    """

    def __init__(self, thresholds, raw=0):
        self.thresholds, self.raw = thresholds, raw

    def above(self, phase, chop, level):
        up, down = self.thresholds[(phase, chop)]
        above = bool(level > (down if self.raw ^ chop else up))
        self.raw = int(above) ^ chop
        return above


def search(above):
    """One 6-bit successive approximation as mpclk_dutycal runs it: code 32 with bit 5 on trial, the trial bit
    cleared when the duty reads above 50%, the next lower bit set, and after bit 0 the code kept."""
    trial_code = 1 << (BITS - 1)
    for bit in range(BITS - 1, -1, -1):
        trial = 1 << bit
        kept = trial_code & ~trial if above(trial_code) else trial_code
        trial_code = kept | trial >> 1
    return kept


def mean_code(first, second):
    """The logic's mean of the two chop results, half a code added and capped at 63."""
    return min((first + second + 2) >> 1, CODES - 1)


def confirm(mean, above_chop0, above_chop1):
    """The logic's last step: both readings at the mean above lower it, both below raise it, else it stays."""
    if above_chop0 and above_chop1:
        return max(mean - 1, 0)
    if not above_chop0 and not above_chop1:
        return min(mean + 1, CODES - 1)
    return mean


def calibrate(levels, comparator):
    """Every phase's calibration in the logic's order. levels[phase][code] is the mean level less half the supply."""
    found = []
    for phase in range(PHASES):
        trials = []

        def decide(code, chop, phase=phase, trials=trials):
            level = levels[phase][code]
            if not np.isfinite(level):
                raise measure.MeasureError(f"ph{phase}: the search tried code {code}, which was not measured")
            above = comparator.above(phase, chop, level)
            trials.append((chop, int(code), above))
            return above

        results = tuple(search(lambda code, chop=chop: decide(code, chop)) for chop in (0, 1))
        mean = mean_code(*results)
        code = confirm(mean, decide(mean, 0), decide(mean, 1))
        found.append(Calibration(code, results, mean, trials))
    return found


# Seeds

def worst_distance(values, labels):
    return measure.worst(zip(np.asarray(values) * 100, labels), "abs")


def seed_run(bench, band, vctrl, seed, period, state, cpu):
    """Tables, thresholds, the logic replayed and the confirming run of one seed."""
    vdd = bench.vdd
    text, names = varied_cells(bench, seed)

    # Measure the thermometer cells
    started = bench.cpu_min()
    codes = [list(TABLE_CODES)] * PHASES
    duty, mean, table_state = slot_run(bench, band, vctrl, text, names, codes, period, state, f"table_s{seed}",
                                       lead=TABLE_LEAD)
    cells = [{code: (duty[k, index], mean[k, index]) for index, code in enumerate(TABLE_CODES) if index}
             for k in range(PHASES)]
    for k in range(PHASES):
        print(f"  ph{k} duty at codes " + " ".join(f"{code}:{cells[k][code][0] * 100:.2f}" for code in sorted(cells[k]))
              + "%", flush=True)
    cpu["tables"] += bench.cpu_min() - started

    # Find the detector's thresholds
    started = bench.cpu_min()
    found = dutydet.thresholds(bench, text, names["xdd"], DETECTOR_SPAN, resolution=DETECTOR_RESOLUTION)
    thresholds = {(k, chop): Threshold(float(found[(k, chop)].up), float(found[(k, chop)].down))
                  for k in range(PHASES) for chop in (0, 1)}
    cpu["detector"] += bench.cpu_min() - started

    # Measure the units of the segments the searches can visit
    started = bench.cpu_min()
    chosen = []
    for k in range(PHASES):
        bases = [cells[k][m * CELL_UNITS][1] - vdd / 2 for m in range(CELLS + 1)]
        bands = [sorted(thresholds[(k, chop)]) for chop in (0, 1)]
        chosen.append(segments(bases, bands))
    bodies = [unit_codes(picked) for picked in chosen]
    length = max(len(body) for body in bodies)
    codes = [[MID_CODE, *body, *[MID_CODE] * (length - len(body) + 1)] for body in bodies]
    duty, mean, unit_state = slot_run(bench, band, vctrl, text, names, codes, period, table_state, f"units_s{seed}")
    composed_duty, composed_mean = [], []
    for k in range(PHASES):
        body = range(1, 1 + len(bodies[k]))
        composed_duty.append(compose({code: pair[0] for code, pair in cells[k].items()},
                                     {codes[k][index]: duty[k, index] for index in body}))
        composed_mean.append(compose({code: pair[1] for code, pair in cells[k].items()},
                                     {codes[k][index]: mean[k, index] for index in body}))
    composed_duty, composed_mean = np.array(composed_duty), np.array(composed_mean)
    cpu["units"] += bench.cpu_min() - started

    # Replay the logic on the composed levels
    # The replay starts with the raw output low, and the log says which phases a high start would move.
    levels = composed_mean - vdd / 2
    calibrations = calibrate(levels, Comparator(thresholds, raw=0))
    other = calibrate(levels, Comparator(thresholds, raw=1))
    for k, found in enumerate(calibrations):
        shown = " ".join(f"{code}{'+' if above else '-'}" for chop, code, above in found.trials)
        bands = " / ".join(f"{thresholds[(k, chop)].up * 1e3:+.1f} {thresholds[(k, chop)].down * 1e3:+.1f}"
                           for chop in (0, 1))
        print(f"  ph{k}: segments {chosen[k]}, up/down {bands} mV, trials {shown}, results {found.results[0]} and"
              f" {found.results[1]}, mean {found.mean}, code {found.code}", flush=True)
    moved = [k for k in range(PHASES) if calibrations[k].code != other[k].code]
    print(f"seed {seed}: {len(moved)} phases end on another code if the detector starts high"
          + (f" (ph{', ph'.join(map(str, moved))})" if moved else ""), flush=True)

    # Confirm at the codes found
    started = bench.cpu_min()
    final = [found.code for found in calibrations]
    stop = (CONFIRM_SETTLE + CONFIRM_WINDOW) * period
    deck = "\n".join([text, oscillator(bench, band, vctrl, names), "* trim codes found",
                      *trim_sources([[code] for code in final], [0.0], vdd),
                      "* start from the units run's last point", unit_state, ".control",
                      f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}",
                      "write {raw} " + " ".join(f"v(ph{k})" for k in range(PHASES)), ".endc"])
    waves = run_deck(bench, f"confirm_s{seed}", deck, stop)
    begin = CONFIRM_SETTLE * period
    trimmed = np.array([window(waves, k, begin, stop, vdd, f"confirm_s{seed} ph{k}").duty for k in range(PHASES)])
    gaps = [halves_gap(waves, k, begin, stop, vdd, f"confirm_s{seed} ph{k}") for k in range(PHASES)]
    halves = check_halves(gaps, f"confirm_s{seed}")
    cpu["confirm"] += bench.cpu_min() - started
    predicted = np.array([composed_duty[k, code] for k, code in enumerate(final)])
    for k in range(PHASES):
        guess = f"{predicted[k] * 100:.3f}%" if np.isfinite(predicted[k]) else "outside the measured segments"
        print(f"  ph{k}: code {final[k]}, table {guess}, confirmed {trimmed[k] * 100:.3f}%", flush=True)
    print(f"seed {seed}: trimmed duty " + " ".join(f"{value * 100:.3f}" for value in trimmed)
          + f"%, halves within {halves * 100:.3f}%, {bench.cpu_min():.2f} CPU minutes for this seed", flush=True)
    return {"duty": composed_duty, "cells": cells, "untrimmed": np.array([pair[MID_CODE][0] for pair in cells]),
            "trimmed": trimmed, "predicted": predicted, "thresholds": thresholds, "codes": final}


# Bench

class Tagged:
    """A text stream that starts each line with a tag, so that the workers' lines can be told apart in one log."""

    def __init__(self, stream, tag):
        self.stream, self.tag, self.pending = stream, tag, ""

    def write(self, text):
        self.pending += text
        *lines, self.pending = self.pending.split("\n")
        for line in lines:
            self.stream.write(f"{self.tag}{line}\n")
        self.stream.flush()
        return len(text)

    def flush(self):
        self.stream.flush()


def start_worker(count, pids, nice):
    """Record the worker's process id; every worker after the first lowers its priority."""
    with count.get_lock():
        index = count.value
        count.value += 1
    pids[index] = os.getpid()
    if index and nice:
        os.nice(nice)


def seed_job(job):
    """One seed in a worker: its figures and the CPU minutes of its own ngspice runs by stage."""
    function, bench, band, vctrl, seed, period, state = job
    sys.stdout = Tagged(sys.__stdout__, f"[seed {seed}] ")
    bench.started = bench._cpu()
    cpu = dict.fromkeys(STAGES, 0.0)
    try:
        return function(bench, band, vctrl, seed, period, state, cpu), cpu
    finally:
        sys.stdout.flush()
        sys.stdout = sys.__stdout__


def process_tree(pid):
    """A process and every process below it, from /proc (children that end meanwhile are skipped)."""
    found, pending = [], [pid]
    while pending:
        current = pending.pop()
        found.append(current)
        for task in Path(f"/proc/{current}/task").glob("*/children"):
            try:
                pending += [int(child) for child in task.read_text().split()]
            except OSError:
                continue
    return found


def restore_priority(pids):
    """Set the workers and their ngspice runs back to the bench's own priority; the count of processes set."""
    own = os.getpriority(os.PRIO_PROCESS, 0)
    count = 0
    for pid in pids:
        for member in process_tree(pid):
            try:
                os.setpriority(os.PRIO_PROCESS, member, own)
                count += 1
            except ProcessLookupError:
                continue
    return count


def stop_workers(pids):
    """Kill the workers and every process below them, the lowest first."""
    for pid in pids:
        for member in reversed(process_tree(pid)):
            try:
                os.kill(member, signal.SIGKILL)
            except ProcessLookupError:
                continue


def run_seeds(function, bench, band, vctrl, seeds, period, state, workers=SEED_WORKERS, nice=BACKGROUND_NICE):
    """Every seed's run in worker processes, returned in seed order with the CPU minutes summed by stage.

    The first seed that fails stops the bench: the seeds not yet started are cancelled and its error is raised.
    """
    context = multiprocessing.get_context("fork")
    count, pids = context.Value("i", 0), context.Array("i", workers)
    cpu = dict.fromkeys(STAGES, 0.0)
    found, restored = {}, False
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=start_worker,
                                                initargs=(count, pids, nice)) as pool:
        futures = {pool.submit(seed_job, (function, bench, band, vctrl, seed, period, state)): seed for seed in seeds}
        try:
            for future in concurrent.futures.as_completed(futures):
                found[futures[future]], spent = future.result()
                for stage, minutes in spent.items():
                    cpu[stage] += minutes
                left = len(futures) - len(found)
                if nice and not restored and 0 < left < workers:
                    restored = True
                    try:
                        members = restore_priority([pid for pid in pids[:count.value] if pid])
                        print(f"{left} seeds left: {members} worker processes back at the bench's priority", flush=True)
                    except PermissionError:
                        print(f"{left} seeds left: the workers' priority could not be raised again", flush=True)
        except BaseException:
            # Stop the seeds still running, since a worker at low priority may take long to end its seed
            pool.shutdown(wait=False, cancel_futures=True)
            stop_workers([pid for pid in pids[:count.value] if pid])
            raise
    return {seed: found[seed] for seed in seeds}, cpu


def run(bench):
    period = 1 / TARGET
    points = period / STEP
    print(f"step {STEP * 1e12:g} ps: {points:.0f} points a cycle at {TARGET / 1e9:g} GHz", flush=True)
    if points < EDGE_POINTS:
        raise spice.SimulationError(f"{points:.0f} points a cycle, {EDGE_POINTS} needed for edge timing")

    # Name the cells as they stand
    cells = mismatch.definitions(*cell_texts(bench))
    print("cells: " + ", ".join(f"{name} {zlib.crc32(''.join(cells[name]).encode()):08x}"
                                for name in ("ring", "delaycell", "phbuf", "divload", "dutydet")), flush=True)
    band, vctrl = tune(bench)
    tuned = bench.cpu_min()
    state = warm_state(bench, band, vctrl, period)
    warmed = bench.cpu_min()
    print(f"seeds {', '.join(map(str, mismatch.SEEDS))}: {SEED_WORKERS} workers, all but the first at nice"
          f" {BACKGROUND_NICE} until every seed has started", flush=True)
    seeds, cpu = run_seeds(seed_run, bench, band, vctrl, mismatch.SEEDS, period, state)
    cpu["tune"], cpu["warm"] = tuned, warmed - tuned

    # Reduce to the figures
    labels = [f"seed {seed} ph{k}" for seed in seeds for k in range(PHASES)]
    trimmed = np.concatenate([found["trimmed"] - 0.5 for found in seeds.values()])
    err, where = worst_distance(trimmed, labels)
    print(f"worst after trim: {where}", flush=True)
    spice.figure("err_max_pct", err)
    untrimmed = np.concatenate([found["untrimmed"] - 0.5 for found in seeds.values()])
    err, where = worst_distance(untrimmed, labels)
    print(f"worst at the mid code: {where}", flush=True)
    spice.figure("err_untrimmed_max_pct", err)
    predicted = np.concatenate([found["predicted"] for found in seeds.values()])
    known = np.isfinite(predicted)
    print(f"{np.count_nonzero(known)} of {predicted.size} final codes lie in the composed segments", flush=True)
    if np.any(known):
        difference = predicted[known] - (trimmed[known] + 0.5)
        err, where = worst_distance(difference, [label for label, keep in zip(labels, known) if keep])
        print(f"worst table against confirmed duty: {where}", flush=True)
        spice.figure("composition_err_max_pct", err)
    lows = [pair[0][0] * 100 for found in seeds.values() for pair in found["cells"]]
    high, where = measure.worst(zip(lows, labels), "max")
    print(f"highest duty at code 0: {where}", flush=True)
    spice.figure("trim_low_pct", high)
    highs = [pair[CODES - 1][0] * 100 for found in seeds.values() for pair in found["cells"]]
    low, where = measure.worst(zip(highs, labels), "min")
    print(f"lowest duty at code {CODES - 1}: {where}", flush=True)
    spice.figure("trim_high_pct", low)
    steps = [(np.nanmax(np.diff(row)) * 100, label) for found in seeds.values() for row, label in
             zip(found["duty"], labels) if np.any(np.isfinite(np.diff(row)))]
    step, where = measure.worst(steps, "max")
    print(f"largest step between neighbouring composed codes: {where}", flush=True)
    spice.figure("trim_step_max_pct", step)
    offsets, spreads, combos = [], [], []
    for seed, found in seeds.items():
        for k in range(PHASES):
            centres = [np.mean(found["thresholds"][(k, chop)]) for chop in (0, 1)]
            offsets.append(((centres[0] - centres[1]) / 2 * 1e3, f"seed {seed} ph{k}"))
            for chop in (0, 1):
                up, down = found["thresholds"][(k, chop)]
                spreads.append(((up - down) * 1e3, f"seed {seed} ph{k} chop {chop}"))
    offset, where = measure.worst(offsets, "abs")
    print(f"largest detector offset (half the chop states' difference): {where}", flush=True)
    spice.figure("detector_offset_max_mv", offset)
    spread, where = measure.worst(spreads, "abs")
    print(f"largest detector hysteresis (up less down): {where}", flush=True)
    spice.figure("detector_hysteresis_max_mv", spread)
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    for stage, minutes in cpu.items():
        spice.figure(f"cpu_{stage}_min", minutes)


if __name__ == "__main__":
    spice.main(run)
