"""Tests of the waveform measurements"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mpclk import measure  # noqa: E402
from mpclk.measure import MeasureError  # noqa: E402

VDD = 0.7
LEVEL = VDD / 2
PERIOD = 1 / 3.25e9
EDGE = 10e-12
STEP = 1e-12
PS = 1e-12

# Times are in seconds: give abs=0 with rel, because the default abs of
# pytest.approx (1e-12) would swallow picosecond errors.


# Signal sources

def pulses(rises, falls, stop=None):
    """Trapezoid clock whose mid-level crossings fall exactly on the edges.

    The corner points are placed in the time axis, so that linear
    interpolation between samples is exact.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    stop = stop if stop is not None else max(rises[-1], falls[-1]) + PERIOD
    half = EDGE / 2

    # List corners of every ramp
    corners = [(0.0, VDD if falls[0] < rises[0] else 0.0)]
    for time in np.sort(np.concatenate((rises, falls))):
        rising = time in rises
        corners.append((time - half, 0.0 if rising else VDD))
        corners.append((time + half, VDD if rising else 0.0))
    corners.append((stop, corners[-1][1]))
    corner_t, corner_v = np.array(corners).T

    t = np.union1d(np.arange(0.0, stop, STEP), corner_t)
    return t, np.interp(t, corner_t, corner_v)


def clock(cycles, period=PERIOD, duty=0.5, delay=0.0, start=None):
    """Ideal clock of a given duty, rising at start + delay + n period."""
    start = start if start is not None else 2 * EDGE
    rises = start + delay + period * np.arange(cycles)
    return rises, rises + duty * period


def phases(cycles=40, shifts=None, period=PERIOD):
    """Eight phases 45 degrees apart sampled on one time axis."""
    shifts = shifts or {}
    stop = (cycles + 2) * period
    waves = []
    t_common = None
    for k in range(8):
        rises, falls = clock(cycles, period, 0.5, k * period / 8 + shifts.get(k, 0.0))
        t, v = pulses(rises, falls, stop)
        waves.append((t, v))
        t_common = t if t_common is None else np.union1d(t_common, t)
    return t_common, [np.interp(t_common, t, v) for t, v in waves]


# Crossings

def test_crossings_of_a_sine():
    print("sine at 1 GHz, crossings of 0 and 0.5")
    t = np.linspace(0, 10e-9, 100001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    both = measure.crossings(t, v, 0.0, "both")
    expected_rises = (np.arange(1, 11) - 0.3 / (2 * np.pi)) * 1e-9
    expected_falls = (np.arange(0, 10) + 0.5 - 0.3 / (2 * np.pi)) * 1e-9
    assert rises == pytest.approx(expected_rises, abs=1e-17)
    assert falls == pytest.approx(expected_falls, abs=1e-17)
    assert both == pytest.approx(np.sort(np.concatenate((expected_rises, expected_falls))), abs=1e-17)

    upper = measure.crossings(t, v, 0.5, "rise")
    assert upper[0] == pytest.approx((math.asin(0.5) - 0.3) / (2 * np.pi) * 1e-9, abs=1e-17)


def test_crossings_keep_rise_and_fall_apart():
    print("trapezoid with known rising and falling edges")
    rises, falls = clock(5, duty=0.3)
    t, v = pulses(rises, falls)
    assert measure.crossings(t, v, LEVEL, "rise") == pytest.approx(rises, abs=1e-18)
    assert measure.crossings(t, v, LEVEL, "fall") == pytest.approx(falls, abs=1e-18)


def test_crossings_reject_bad_edge_name():
    t, v = pulses(*clock(3))
    with pytest.raises(ValueError):
        measure.crossings(t, v, LEVEL, "up")


# Period and frequency

def test_frequency_of_a_clock():
    print("clock at 3.25 GHz")
    t, v = pulses(*clock(30))
    assert measure.frequency(t, v, LEVEL) == pytest.approx(3.25e9, rel=1e-9, abs=0)
    assert measure.frequency(t, v, LEVEL, cycles=10) == pytest.approx(3.25e9, rel=1e-9, abs=0)


def test_periods_use_the_last_cycles():
    print("clock that steps from 3.0 to 3.25 GHz")
    slow = 1 / 3.0e9
    first = 2 * EDGE + slow * np.arange(20)
    second = first[-1] + PERIOD * np.arange(1, 21)
    rises = np.concatenate((first, second))
    falls = rises + 0.5 * np.append(np.diff(rises), PERIOD)
    t, v = pulses(rises, falls)

    last = measure.periods(t, v, LEVEL, cycles=15)
    assert last.count == 15
    assert last.mean == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert last.rms == pytest.approx(0.0, abs=1e-18)
    everything = measure.periods(t, v, LEVEL)
    assert everything.count == 39
    assert everything.pp == pytest.approx(slow - PERIOD, rel=1e-6, abs=0)


def test_periods_need_the_cycles_asked():
    t, v = pulses(*clock(6))
    with pytest.raises(MeasureError):
        measure.periods(t, v, LEVEL, cycles=10)


# Phase spacing

def test_spacing_of_ideal_phases():
    print("eight ideal phases at 3.25 GHz")
    t, waves = phases()
    result = measure.phase_spacing(t, waves, LEVEL, cycles=30)
    assert result.period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert result.spacings == pytest.approx(np.full(8, PERIOD / 8), abs=1e-18)
    assert result.err_max == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("phase, shift", [(3, 1.2 * PS), (3, -0.7 * PS), (7, 2.0 * PS),
                                          (0, 0.9 * PS), (0, -1.5 * PS)])
def test_spacing_with_one_phase_shifted(phase, shift):
    print(f"ph{phase} shifted by {shift / PS:+.2f} ps")
    t, waves = phases(shifts={phase: shift})
    result = measure.phase_spacing(t, waves, LEVEL, cycles=30)

    expected = np.zeros(8)
    expected[(phase - 1) % 8] = shift
    expected[phase] = -shift
    assert result.errors == pytest.approx(expected, abs=1e-4 * PS)
    assert result.err_max == pytest.approx(abs(shift), rel=1e-4, abs=0)
    before = f"ph{(phase - 1) % 8}->ph{phase}"
    after = f"ph{phase}->ph{(phase + 1) % 8}"
    # Expect one of the two moved spacings, which tie in size
    assert result.worst in (before, after)
    assert result.period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert np.sum(result.spacings) == pytest.approx(PERIOD, rel=1e-9, abs=0)
    print(f"  worst {result.worst}, {result.err_max / PS:.4f} ps")


def test_spacing_accepts_labelled_phases():
    t, waves = phases(shifts={5: 1.0 * PS})
    named = {f"clk{k}": v for k, v in enumerate(waves)}
    result = measure.phase_spacing(t, named, LEVEL, cycles=20)
    assert result.worst == "clk4->clk5"


def test_spacing_rejects_swapped_phases():
    print("ph1 and ph2 swapped")
    t, waves = phases()
    waves[1], waves[2] = waves[2], waves[1]
    with pytest.raises(MeasureError):
        measure.phase_spacing(t, waves, LEVEL, cycles=20)


def test_spacing_needs_eight_phases():
    t, waves = phases(cycles=10)
    with pytest.raises(MeasureError):
        measure.phase_spacing(t, waves[:7], LEVEL)
    with pytest.raises(MeasureError):
        measure.phase_spacing(t, None, LEVEL)
    waves[4] = None
    with pytest.raises(MeasureError):
        measure.phase_spacing(t, waves, LEVEL)


def test_spacing_rejects_a_flat_phase():
    print("ph6 stuck low")
    t, waves = phases(cycles=10)
    waves[6] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.phase_spacing(t, waves, LEVEL)


def test_spacing_rejects_a_missing_edge():
    print("ph2 misses one pulse")
    t, waves = phases(cycles=12)
    rises, falls = clock(12, delay=2 * PERIOD / 8)
    keep = np.arange(12) != 8
    waves[2] = np.interp(t, *pulses(rises[keep], falls[keep], t[-1]))
    with pytest.raises(MeasureError):
        measure.phase_spacing(t, waves, LEVEL, cycles=8)


# Duty cycle

def test_duty_of_a_forty_percent_clock_and_its_complement():
    print("40% clock and its complement")
    t, v = pulses(*clock(20, duty=0.4))
    assert measure.duty_cycle(t, v, LEVEL, cycles=15) == pytest.approx(0.40, abs=1e-9)
    assert measure.duty_cycle(t, VDD - v, LEVEL, cycles=15) == pytest.approx(0.60, abs=1e-9)


def test_duty_of_eight_phases():
    print("eight phases with duties from 47% to 52.5%")
    duties = [0.50, 0.49, 0.47, 0.51, 0.525, 0.50, 0.495, 0.505]
    stop = 22 * PERIOD
    waves = []
    t = None
    for k, duty in enumerate(duties):
        t_k, v_k = pulses(*clock(20, duty=duty, delay=k * PERIOD / 8), stop)
        waves.append((t_k, v_k))
        t = t_k if t is None else np.union1d(t, t_k)
    waves = [np.interp(t, t_k, v_k) for t_k, v_k in waves]

    result = measure.duty_cycles(t, waves, LEVEL, cycles=15)
    assert result.duties == pytest.approx(duties, abs=1e-9)
    assert result.errors == pytest.approx(np.array(duties) - 0.5, abs=1e-9)
    assert result.err_max == pytest.approx(0.03, abs=1e-9)
    assert result.worst == "ph2"

    result = measure.duty_cycles(t, waves[::-1], LEVEL, cycles=15)
    assert result.worst == "ph5"


def test_duty_detects_swapped_edges(monkeypatch):
    print("crossings with rise and fall swapped")
    original = measure.crossings
    swap = {"rise": "fall", "fall": "rise", "both": "both"}

    def swapped(t, v, level, edge="rise", *args, **kwargs):
        return original(t, v, level, swap[edge], *args, **kwargs)

    t, v = pulses(*clock(20, duty=0.4))
    monkeypatch.setattr(measure, "crossings", swapped)
    with pytest.raises(MeasureError, match="swapped"):
        measure.duty_cycle(t, v, LEVEL, cycles=15)


def test_duty_needs_whole_cycles():
    t, v = pulses(*clock(2, duty=0.4))
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, LEVEL, cycles=3)


# Jitter

def jittered_edges(amplitude, cycles_per_jitter, count, phase):
    index = np.arange(count)
    return 1e-9 + index * PERIOD + amplitude * np.sin(2 * np.pi * index / cycles_per_jitter + phase)


@pytest.mark.parametrize("phase", [0.0, 0.9, 2.0])
def test_tie_of_sinusoidal_jitter(phase):
    amplitude = 2 * PS
    print(f"sinusoidal jitter of {amplitude / PS} ps, phase {phase}")
    edges = jittered_edges(amplitude, 37.3, 3000, phase)
    result = measure.edge_jitter(edges)
    assert result.tie_rms == pytest.approx(amplitude / math.sqrt(2), rel=0.02, abs=0)
    assert result.tie_pp == pytest.approx(2 * amplitude, rel=0.02, abs=0)
    expected_period_rms = math.sqrt(2) * amplitude * math.sin(math.pi / 37.3)
    assert result.period_rms == pytest.approx(expected_period_rms, rel=0.02, abs=0)
    assert result.period == pytest.approx(PERIOD, rel=1e-5, abs=0)
    print(f"  TIE {result.tie_rms / PS:.4f} ps rms, period jitter {result.period_rms / PS:.4f} ps rms")


def test_tie_from_a_waveform():
    amplitude = 1.5 * PS
    print(f"waveform with {amplitude / PS} ps of sinusoidal jitter")
    rises = jittered_edges(amplitude, 16.7, 400, 0.4)
    t, v = pulses(rises, rises + PERIOD / 2)
    result = measure.jitter(t, v, LEVEL, cycles=350)
    assert result.count == 351
    assert result.tie_rms == pytest.approx(amplitude / math.sqrt(2), rel=0.02, abs=0)


def test_tie_ignores_a_frequency_offset():
    print("clean clock 100 ppm off 3.25 GHz")
    edges = 1e-9 + np.arange(500) * PERIOD * (1 + 1e-4)
    result = measure.edge_jitter(edges)
    assert result.tie_rms < 1e-18
    assert result.period == pytest.approx(PERIOD * (1 + 1e-4), rel=1e-9, abs=0)


def test_tie_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.tie(np.arange(5) * PERIOD)
    with pytest.raises(MeasureError):
        measure.edge_jitter(np.arange(4) * PERIOD)


# Worst-of pickers

@pytest.mark.parametrize("sense, expected", [("max", (3.0, "b")), ("min", (-4.0, "c")),
                                             ("abs", (4.0, "c"))])
def test_worst_in_both_orders(sense, expected):
    pairs = [(1.0, "a"), (3.0, "b"), (-4.0, "c"), (2.5, "d")]
    print(f"worst by {sense}")
    assert measure.worst(pairs, sense) == expected
    assert measure.worst(pairs[::-1], sense) == expected


def test_worst_absolute_is_not_fooled_by_sign():
    pairs = [(-1.6, "ph3->ph4"), (1.2, "ph2->ph3")]
    assert measure.worst(pairs, "abs") == (1.6, "ph3->ph4")
    assert measure.worst(pairs[::-1], "abs") == (1.6, "ph3->ph4")
    assert measure.worst(pairs, "max") == (1.2, "ph2->ph3")


@pytest.mark.parametrize("pairs", [[(1.0, "a"), (math.nan, "b")], [(math.nan, "a"), (1.0, "b")],
                                   [(math.inf, "a")], [], None, [(1.0,)], [("2", "a")]])
def test_worst_rejects_bad_sets(pairs):
    print(f"bad set {pairs}")
    with pytest.raises(MeasureError):
        measure.worst(pairs, "max")


def test_worst_rejects_unknown_sense():
    with pytest.raises(ValueError):
        measure.worst([(1.0, "a")], "median")


# Garbled and missing waveforms

def good_clock():
    return pulses(*clock(12))


def garbled_cases():
    t, v = good_clock()
    backwards = t.copy()
    backwards[500], backwards[501] = backwards[501], backwards[500]
    with_nan = v.copy()
    with_nan[300] = np.nan
    time_nan = t.copy()
    time_nan[40] = np.nan
    return {
        "empty": (np.array([]), np.array([])),
        "missing": (t, None),
        "nan inside": (t, with_nan),
        "nan in time": (time_nan, v),
        "infinite": (t, np.where(np.arange(v.size) == 77, np.inf, v)),
        "time backwards": (backwards, v),
        "flat line": (t, np.full_like(t, 0.2)),
        "truncated record": (t, v[: v.size // 2]),
        "too short": (t[:2], v[:2]),
        "text": (t, np.array(["x"] * t.size)),
        "two-dimensional": (t, np.vstack((v, v))),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
@pytest.mark.parametrize("function", ["frequency", "periods", "duty_cycle", "jitter"])
def test_garbled_waveform_fails(case, function):
    print(f"{function} on {case}")
    t, v = garbled_cases()[case]
    with pytest.raises(MeasureError):
        getattr(measure, function)(t, v, LEVEL)


def test_flat_line_has_no_crossings():
    t, _ = good_clock()
    with pytest.raises(MeasureError):
        measure.crossings(t, np.zeros_like(t), LEVEL)
    assert measure.crossings(t, np.zeros_like(t), LEVEL, least=0).size == 0


def test_truncated_run_has_too_few_cycles():
    print("record cut after one and a half cycles")
    t, v = good_clock()
    cut = t < 2 * EDGE + 1.5 * PERIOD
    with pytest.raises(MeasureError):
        measure.frequency(t[cut], v[cut], LEVEL)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t[cut], v[cut], LEVEL)


def test_extra_glitch_fails():
    print("clock with a narrow glitch inside one low phase")
    rises, falls = clock(12)
    glitch = falls[5] + 0.2 * PERIOD
    t, v = pulses(np.sort(np.append(rises, glitch)), np.sort(np.append(falls, glitch + 15e-12)))
    with pytest.raises(MeasureError, match="garbled"):
        measure.frequency(t, v, LEVEL)
    with pytest.raises(MeasureError):
        measure.jitter(t, v, LEVEL)


def test_missing_pulse_fails():
    print("clock with one pulse missing")
    rises, falls = clock(12)
    keep = np.arange(12) != 6
    t, v = pulses(rises[keep], falls[keep])
    with pytest.raises(MeasureError, match="garbled"):
        measure.frequency(t, v, LEVEL)


def test_level_outside_the_swing_fails():
    t, v = good_clock()
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, math.nan)
