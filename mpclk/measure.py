"""Waveform measurements"""

import math
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

MIN_POINTS = 3
MIN_CYCLES = 2
MIN_JITTER_EDGES = 8
PERIOD_SPREAD = 0.5
EDGES = ("rise", "fall", "both")
SENSES = ("max", "min", "abs")


class MeasureError(ValueError):
    """A waveform or value set that cannot be measured."""


class Periods(NamedTuple):
    mean: float
    rms: float
    pp: float
    count: int
    values: np.ndarray


class Spacing(NamedTuple):
    period: float
    spacings: np.ndarray
    errors: np.ndarray
    err_max: float
    worst: str
    per_cycle: np.ndarray


class Duty(NamedTuple):
    duties: np.ndarray
    errors: np.ndarray
    err_max: float
    worst: str


class Jitter(NamedTuple):
    period: float
    tie_rms: float
    tie_pp: float
    period_rms: float
    period_pp: float
    count: int
    tie: np.ndarray


# Input checks

def check_waveform(t, v, name="waveform"):
    """Return t and v as float arrays, or raise MeasureError."""
    if t is None or v is None:
        raise MeasureError(f"{name}: missing")
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{name}: t and v must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise MeasureError(f"{name}: empty")
    if t.size != v.size:
        raise MeasureError(f"{name}: t has {t.size} points but v has {v.size}")
    if t.size < MIN_POINTS:
        raise MeasureError(f"{name}: only {t.size} points")

    for label, values in (("t", t), ("v", v)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{name}: {label} is not finite at index {bad[0]}")

    # Allow repeated time points but never a step back
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        i = back[0]
        raise MeasureError(f"{name}: time goes backwards at index {i + 1} "
                           f"({t[i]:.6g} to {t[i + 1]:.6g})")
    if t[-1] <= t[0]:
        raise MeasureError(f"{name}: no time span")
    return t, v


def check_edges(edges, least=2, name="edges"):
    """Return edge times as a float array, or raise MeasureError."""
    if edges is None:
        raise MeasureError(f"{name}: missing")
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if edges.ndim != 1:
        raise MeasureError(f"{name}: must be one-dimensional")
    if edges.size < least:
        raise MeasureError(f"{name}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times do not increase")
    return edges


def pair_edges(ref_edges, fb_edges):
    """Each fb edge's nearest reference edge, and the fb edge less it."""
    ref_edges = check_edges(ref_edges, least=2, name="reference edges")
    fb_edges = check_edges(fb_edges, least=1, name="fb edges")
    index = np.clip(np.searchsorted(ref_edges, fb_edges), 1, len(ref_edges) - 1)
    after, before = ref_edges[index], ref_edges[index - 1]
    nearest = np.where(fb_edges - before < after - fb_edges, before, after)
    return nearest, fb_edges - nearest


def _check_level(level):
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise MeasureError(f"level {level!r} is not a number") from None
    if not math.isfinite(level):
        raise MeasureError("level is not finite")
    return level


def _labelled(phases, name):
    if phases is None:
        raise MeasureError(f"{name}: missing")
    if isinstance(phases, Mapping):
        return list(phases.keys()), list(phases.values())
    phases = list(phases)
    return [f"ph{k}" for k in range(len(phases))], phases


def _cycle_count(available, cycles, name):
    if cycles is None:
        if available < MIN_CYCLES:
            raise MeasureError(f"{name}: {available} whole cycles, "
                               f"at least {MIN_CYCLES} needed")
        return available
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    if available < cycles:
        raise MeasureError(f"{name}: {available} whole cycles, {cycles} asked")
    return cycles


# Crossings

def crossings(t, v, level, edge="rise", least=1, name="waveform"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample at or above level counts as high. Raises MeasureError when
    fewer than least crossings are found.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = check_waveform(t, v, name)
    level = _check_level(level)

    high = v >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate((rising, falling)))

    # Interpolate inside each crossing segment
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    if times.size < least:
        raise MeasureError(f"{name}: {times.size} {edge} crossings of "
                           f"{level:.6g}, at least {least} needed")
    return times


def fine_crossings(time, values, edge="both", least=1, name="waveform"):
    """Zero crossings of values, each from the cubic through the two samples on either side of it.

    Straight lines between samples misplace an edge by an amount that changes with where the samples fall on it:
    a few femtoseconds on a ring edge, which swamped the jitter bench's smaller kicks, and up to 0.05% of duty
    between two cycles of a buffer output at a 2 ps step. A crossing in the first or last interval, or with a
    repeated time point among its four samples, keeps the straight line.
    """
    linear = crossings(time, values, 0.0, edge, least=least, name=name)
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)

    # Refine each straight-line crossing inside the interval it was found in
    index = np.clip(np.searchsorted(time, linear, side="right") - 1, 0, time.size - 2)
    inner = (index >= 1) & (index + 2 < time.size)
    inner[inner] = np.all(np.diff(np.stack([time[index[inner] + k] for k in (-1, 0, 1, 2)]), axis=0) > 0, axis=0)
    near = index[inner]
    found = linear.copy()
    if not near.size:
        return found
    times = np.stack([time[near + k] for k in (-1, 0, 1, 2)])
    samples = np.stack([values[near + k] for k in (-1, 0, 1, 2)])
    low, high_end = time[near], time[near + 1]
    at = linear[inner]

    # Refine each crossing by Newton steps on the Lagrange cubic, kept inside its interval
    for _ in range(8):
        value, slope = np.zeros_like(at), np.zeros_like(at)
        for j in range(4):
            others = [m for m in range(4) if m != j]
            denominator = np.prod([times[j] - times[m] for m in others], axis=0)
            a, b, c = (at - times[m] for m in others)
            value += samples[j] * a * b * c / denominator
            slope += samples[j] * (b * c + a * c + a * b) / denominator
        at = np.clip(at - value / slope, low, high_end)
    found[inner] = np.where(np.isfinite(at), at, linear[inner])
    return found


# Period and frequency

def edge_periods(edges, cycles=None, name="edges"):
    """Period statistics of the last cycles of a rising-edge list."""
    edges = check_edges(edges, 2, name)
    count = _cycle_count(edges.size - 1, cycles, name)
    values = np.diff(edges[-count - 1:])

    # Reject a missing or extra edge, which no real jitter explains
    median = float(np.median(values))
    odd = np.flatnonzero(np.abs(values - median) > PERIOD_SPREAD * median)
    if odd.size:
        i = odd[0]
        raise MeasureError(f"{name}: garbled, period {values[i]:.6g} against "
                           f"a median of {median:.6g}")

    mean = float((edges[-1] - edges[-count - 1]) / count)
    return Periods(mean=mean, rms=float(np.std(values)),
                   pp=float(np.ptp(values)), count=count, values=values)


def periods(t, v, level, cycles=None, name="waveform"):
    """Period statistics over the last cycles (rising edges)."""
    edges = crossings(t, v, level, "rise", 2, name)
    return edge_periods(edges, cycles, name)


def frequency(t, v, level, cycles=None, name="waveform"):
    """Mean frequency over the last cycles, in the inverse unit of t."""
    return 1.0 / periods(t, v, level, cycles, name).mean


# Phase spacing

def phase_spacing(t, phases, level, cycles=None, name="phases"):
    """Adjacent rising-edge spacings of eight phases and their errors from T/8.

    phases holds ph0 to ph7 in order of rising edge, as a sequence or a
    mapping from label to waveform, all sampled on t. Spacing k runs from
    phase k to phase k + 1, and the last one from ph7 to the next ph0 edge.
    Errors and err_max are in the unit of t; err_max is the largest
    absolute error of the spacings averaged over the cycles used.
    """
    labels, waves = _labelled(phases, name)
    if len(waves) != 8:
        raise MeasureError(f"{name}: {len(waves)} phases, eight needed")
    edges = [crossings(t, v, level, "rise", 2, f"{name} {label}")
             for label, v in zip(labels, waves)]

    # Select the last whole cycles of the first phase
    first = edges[0]
    count = _cycle_count(first.size - 1, cycles, f"{name} {labels[0]}")
    edge_periods(first[-count - 1:], count, f"{name} {labels[0]}")
    starts = first[-count - 1:-1]
    ends = first[-count:]

    # Find one edge of every other phase in each cycle
    table = np.empty((count, 9))
    table[:, 0] = starts
    table[:, 8] = ends
    for k in range(1, 8):
        low = np.searchsorted(edges[k], starts, side="left")
        high = np.searchsorted(edges[k], ends, side="left")
        found = high - low
        bad = np.flatnonzero(found != 1)
        if bad.size:
            j = bad[0]
            raise MeasureError(f"{name}: {labels[k]} has {found[j]} rising edges "
                               f"in the cycle from {starts[j]:.6g} to {ends[j]:.6g}")
        table[:, k] = edges[k][low]

    per_cycle = np.diff(table, axis=1)
    if np.any(per_cycle <= 0):
        j, k = np.argwhere(per_cycle <= 0)[0]
        raise MeasureError(f"{name}: {labels[(k + 1) % 8]} does not follow "
                           f"{labels[k]} in the cycle from {starts[j]:.6g}")

    period = float(np.mean(ends - starts))
    spacings = per_cycle.mean(axis=0)
    errors = spacings - period / 8
    steps = [f"{labels[k]}->{labels[(k + 1) % 8]}" for k in range(8)]
    err_max, worst_step = worst(zip(errors, steps), "abs")
    return Spacing(period=period, spacings=spacings, errors=errors,
                   err_max=err_max, worst=worst_step, per_cycle=per_cycle)


# Duty cycle

def duty_cycle(t, v, level, cycles=None, name="waveform"):
    """High time over period of the last cycles, as a fraction of one."""
    t, v = check_waveform(t, v, name)
    rises = fine_crossings(t, v - level, "rise", 2, name)
    falls = fine_crossings(t, v - level, "fall", 1, name)
    count = _cycle_count(rises.size - 1, cycles, name)
    edge_periods(rises[-count - 1:], count, name)
    starts = rises[-count - 1:-1]
    ends = rises[-count:]

    # Take the one falling edge inside each cycle
    low = np.searchsorted(falls, starts, side="right")
    high = np.searchsorted(falls, ends, side="left")
    if np.any(high - low != 1):
        raise MeasureError(f"{name}: rising and falling edges do not alternate")
    drops = falls[low]

    # Check polarity so that swapped edges cannot pass as 1 - duty
    level = _check_level(level)
    if np.any(np.interp((starts + drops) / 2, t, v) < level):
        raise MeasureError(f"{name}: rising and falling edges are swapped")

    return float(np.sum(drops - starts) / np.sum(ends - starts))


def duty_cycles(t, phases, level, cycles=None, name="phases"):
    """Duty cycle of each phase and the worst distance from one half."""
    labels, waves = _labelled(phases, name)
    if not waves:
        raise MeasureError(f"{name}: no phases")
    duties = np.array([duty_cycle(t, v, level, cycles, f"{name} {label}")
                       for label, v in zip(labels, waves)])
    errors = duties - 0.5
    err_max, worst_phase = worst(zip(errors, labels), "abs")
    return Duty(duties=duties, errors=errors, err_max=err_max, worst=worst_phase)


# Jitter

def tie(edges, name="edges"):
    """Time-interval error of edges against the best-fit ideal clock."""
    edges = check_edges(edges, MIN_JITTER_EDGES, name)
    times = edges - edges[0]
    index = np.arange(edges.size) - (edges.size - 1) / 2
    slope = np.dot(index, times - times.mean()) / np.dot(index, index)
    return times - (times.mean() + slope * index)


def edge_jitter(edges, cycles=None, name="edges"):
    """TIE and period jitter of the last cycles of a rising-edge list.

    This is the jitter present in the waveform. A transient whose devices are
    silent shows only deterministic jitter, never random jitter.
    """
    edges = check_edges(edges, 2, name)
    stats = edge_periods(edges, cycles, name)
    used = edges[-stats.count - 1:]
    error = tie(used, name)
    return Jitter(period=stats.mean,
                  tie_rms=float(np.sqrt(np.mean(error ** 2))),
                  tie_pp=float(np.ptp(error)),
                  period_rms=stats.rms, period_pp=stats.pp,
                  count=used.size, tie=error)


def jitter(t, v, level, cycles=None, name="waveform"):
    """TIE and period jitter of the rising edges over the last cycles."""
    edges = crossings(t, v, level, "rise", 2, name)
    return edge_jitter(edges, cycles, name)


# Worst-of pickers

def worst(pairs, sense="max"):
    """Worst (value, label) of a set: largest, smallest or largest absolute.

    With sense "abs" the value returned is the absolute value, so that it
    can be held to an upper limit directly. The first of equal values wins.
    """
    if sense not in SENSES:
        raise ValueError(f"sense must be one of {SENSES}, not {sense!r}")
    if pairs is None:
        raise MeasureError("no values to pick from")

    values, labels = [], []
    for pair in pairs:
        try:
            value, label = pair
            if isinstance(value, (str, bytes)):
                raise TypeError
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"not a (value, label) pair: {pair!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"value {value} for {label!r} is not finite")
        values.append(value)
        labels.append(label)
    if not values:
        raise MeasureError("no values to pick from")

    values = np.array(values)
    if sense == "abs":
        values = np.abs(values)
    i = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return float(values[i]), labels[i]


# Duty in a window and comparator flips

class WindowDuty(NamedTuple):
    duty: float
    mean: float
    cycles: int


class Flip(NamedTuple):
    level: float
    low: float
    high: float


def window_duty(t, v, level, start, stop, name="waveform"):
    """Duty and mean of v over the whole cycles whose rising edges lie between start and stop.

    The mean is the level that a resistor-capacitor average of v settles to.
    """
    t, v = check_waveform(t, v, name)
    level = _check_level(level)
    rises = fine_crossings(t, v - level, "rise", 2, name)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 2:
        raise MeasureError(f"{name}: {inside.size} rising edges between {start:.6g} and {stop:.6g}, two needed")
    edge_periods(inside, inside.size - 1, name)
    starts, ends = inside[:-1], inside[1:]

    # Take the one falling edge inside each cycle
    falls = fine_crossings(t, v - level, "fall", 1, name)
    low = np.searchsorted(falls, starts, side="right")
    high = np.searchsorted(falls, ends, side="left")
    if np.any(high - low != 1):
        raise MeasureError(f"{name}: rising and falling edges do not alternate")
    drops = falls[low]
    if np.any(np.interp((starts + drops) / 2, t, v) < level):
        raise MeasureError(f"{name}: rising and falling edges are swapped")

    # Integrate v over the same whole cycles
    inner = (t > inside[0]) & (t < inside[-1])
    times = np.concatenate(([inside[0]], t[inner], [inside[-1]]))
    values = np.interp(times, t, v)
    mean = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (inside[-1] - inside[0]))
    return WindowDuty(duty=float(np.sum(drops - starts) / np.sum(ends - starts)), mean=mean,
                      cycles=int(inside.size - 1))


def flip_level(levels, decisions, name="decisions"):
    """Where decisions change from 0 to 1 along a sweep of rising levels: the midpoint of the last 0 and the first 1."""
    if levels is None or decisions is None:
        raise MeasureError(f"{name}: missing")
    try:
        levels = np.asarray(levels, dtype=float)
        decisions = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise MeasureError(f"{name}: {levels.size} levels against {decisions.size} decisions")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MeasureError(f"{name}: levels do not rise")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError(f"{name}: decisions other than 0 and 1")
    changes = np.flatnonzero(np.diff(decisions))
    if changes.size == 0:
        raise MeasureError(f"{name}: no flip between {levels[0]:.6g} and {levels[-1]:.6g}")
    if changes.size > 1 or decisions[changes[0]] != 0:
        raise MeasureError(f"{name}: {changes.size} changes, or a fall, where one rise from 0 to 1 is expected")
    index = int(changes[0])
    return Flip(level=float((levels[index] + levels[index + 1]) / 2), low=float(levels[index]),
                high=float(levels[index + 1]))


# Settled phase spacing

class SettledSpacing(NamedTuple):
    late: Spacing
    early_errors: np.ndarray
    drift: float
    moved: str


def settled_spacing(t, phases, level, cycles, tolerance, name="phases"):
    """Spacing errors of the last cycles, checked against the same number of cycles just before them.

    drift is the largest change of any spacing error between the two windows, and moved names that
    spacing. A drift above tolerance raises MeasureError, because the circuit was still settling.
    """
    try:
        tolerance = float(tolerance)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: tolerance {tolerance!r} is not a number") from None
    if not math.isfinite(tolerance) or tolerance <= 0:
        raise MeasureError(f"{name}: tolerance {tolerance} must be positive")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    labels, _ = _labelled(phases, name)
    both = phase_spacing(t, phases, level, 2 * cycles, name)
    late = phase_spacing(t, phases, level, cycles, name)

    # Take each window's errors from its own T/8
    rows = both.per_cycle[:cycles]
    early = rows.mean(axis=0) - rows.sum(axis=1).mean() / 8
    steps = [f"{labels[k]}->{labels[(k + 1) % 8]}" for k in range(8)]
    drift, moved = worst(zip(late.errors - early, steps), "abs")
    if drift > tolerance:
        raise MeasureError(f"{name}: not settled, {moved} moved by {drift:.4g} between the last {cycles} cycles "
                           f"and the {cycles} before them (at most {tolerance:.4g})")
    return SettledSpacing(late=late, early_errors=early, drift=drift, moved=moved)
