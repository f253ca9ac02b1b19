"""Known answers for the duty bench"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mpclk import measure
from mpclk.benches import duty

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
# Below the smallest step of the full table at tt (0.16%), so an interpolated code never passes a measured neighbour
INTERPOLATION_LIMIT_PCT = 0.15


def clock(high, period=1e-9, edge=20e-12, rise=None, fall=None, cycles=6, step=1e-12):
    """A trapezoid clock whose half-level high time is exactly high."""
    rise, fall = rise or edge, fall or edge
    points = []
    for cycle in range(cycles):
        start = cycle * period
        points += [(start, 0.0), (start + rise, VDD), (start + rise / 2 + high - fall / 2, VDD),
                   (start + rise / 2 + high + fall / 2, 0.0)]
    points.append((cycles * period, 0.0))
    times, values = zip(*points)
    t = np.arange(0, cycles * period, step)
    return t, np.interp(t, times, values)


# Duty and mean in a window

def test_window_duty_reads_a_known_high_time():
    print("window duty of a 30% clock", flush=True)
    t, v = clock(0.3e-9)
    found = measure.window_duty(t, v, VDD / 2, 0.5e-9, 4.6e-9)
    assert found.duty == pytest.approx(0.3, abs=1e-6)
    assert found.mean == pytest.approx(0.3 * VDD, rel=1e-4)
    assert found.cycles == 3


def test_window_duty_mean_follows_the_edge_shape():
    print("unequal edges move the mean but not the duty", flush=True)
    t, v = clock(0.5e-9, rise=20e-12, fall=60e-12)
    found = measure.window_duty(t, v, VDD / 2, 0.0, 6e-9)
    assert found.duty == pytest.approx(0.5, abs=1e-6)
    assert found.mean == pytest.approx(0.5 * VDD, rel=1e-4)
    t, v = clock(0.5e-9, rise=20e-12, fall=20e-12)
    shifted = np.interp(t, t + 10e-12, v)
    assert measure.window_duty(t, shifted, VDD / 2, 0.5e-9, 6e-9).duty == pytest.approx(0.5, abs=1e-6)


def test_window_duty_not_one_minus():
    print("a low pulse reads as its high time", flush=True)
    t, v = clock(0.3e-9)
    assert measure.window_duty(t, VDD - v, VDD / 2, 0.5e-9, 4.6e-9).duty == pytest.approx(0.7, abs=1e-6)


def test_window_duty_refuses_missing_and_garbled():
    print("missing and garbled waveforms fail", flush=True)
    t, v = clock(0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_duty(None, v, VDD / 2, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_duty(t, v, VDD / 2, 0.5e-9, 0.9e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_duty(t, bad, VDD / 2, 0, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_duty(t, v[:-5], VDD / 2, 0, 6e-9)


# Comparator flip

def test_flip_at_a_known_level():
    print("flip between the last 0 and the first 1", flush=True)
    levels = np.linspace(-5e-3, 4e-3, 10)
    found = measure.flip_level(levels, [0, 0, 0, 0, 0, 1, 1, 1, 1, 1])
    assert found.low == pytest.approx(-1e-3)
    assert found.high == pytest.approx(0.0, abs=1e-12)
    assert found.level == pytest.approx(-0.5e-3)


def test_flip_refuses_what_is_not_one_rise():
    print("no flip, two flips, a fall or garbled input fail", flush=True)
    levels = np.arange(6.0)
    for decisions in ([0] * 6, [1] * 6, [0, 1, 0, 1, 1, 1], [1, 1, 1, 0, 0, 0], [0, 0, 2, 1, 1, 1]):
        with pytest.raises(measure.MeasureError):
            measure.flip_level(levels, decisions)
    with pytest.raises(measure.MeasureError):
        measure.flip_level(levels[::-1], [0, 0, 0, 1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_level(levels, [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_level(None, None)


def test_thresholds_from_a_synthetic_sweep():
    print("thresholds read back from a detector run with known flips", flush=True)
    cycles, step = duty.START_DECISIONS + 2 * duty.SWEEP_CYCLES + duty.TURN_DECISIONS, 1e-9
    time = np.arange(0, (cycles + 2) * duty.CLOCK, step)
    turn = (duty.START_DECISIONS + duty.SWEEP_CYCLES + duty.TURN_DECISIONS / 2 + 1) * duty.CLOCK
    difference = -16e-3 + 30e-3 * np.minimum(time, 2 * turn - time) / turn
    order = duty.combos()
    known = {(phase, chop): -4e-3 if chop == 0 else 2e-3 for phase, chop in order}
    out = np.zeros_like(time)
    for index in range(cycles):
        edge = (index + 1) * duty.CLOCK
        phase, chop = order[index % len(order)]
        above = np.interp(edge, time, difference) > known[(phase, chop)]
        out[(time > edge) & (time <= edge + duty.CLOCK)] = VDD * (above ^ chop)
    waves = {"time": time, "v(avgx)": VDD / 2 + difference, "v(out)": out}

    class Bench:
        vdd = VDD

    found = duty.read_thresholds(Bench, waves, "synthetic")
    step = 30e-3 / duty.SWEEP_CYCLES * 2
    for combo, level in known.items():
        assert found[combo].pooled
        assert abs(found[combo].level - level) <= step
    assert found[(0, 0)].level < found[(0, 1)].level

    # A comparator that never flips is taken as flipping past the sweep
    stuck = dict(waves, **{"v(out)": np.zeros_like(time)})
    found = duty.read_thresholds(Bench, stuck, "stuck")
    assert found[(3, 0)].level == np.inf and found[(3, 1)].level == -np.inf
    final, results = duty.calibrate(np.arange(32) * 1e-3, (found[(3, 0)].level, found[(3, 1)].level))
    assert results == [31, 0] and final == 16


# Search replayed as the logic runs it

def test_search_ends_on_the_highest_code_at_or_below_its_crossing():
    print("search: bit order and the kept code", flush=True)
    trials = []

    def above(code):
        trials.append(code)
        return code > 20.3

    assert duty.search(above) == 20
    assert trials == [16, 24, 20, 22, 21]
    for crossing in np.arange(-0.5, 32, 0.7):
        assert duty.search(lambda code: code > crossing) == int(np.clip(np.floor(crossing), 0, 31))


def test_mean_code_rounds_as_the_logic():
    print("mean of two chop results: rounding and the six-bit sum", flush=True)
    assert duty.mean_code(14, 15) == 15
    assert duty.mean_code(15, 14) == 15
    assert duty.mean_code(14, 14) == 15
    assert duty.mean_code(13, 16) == 15
    assert duty.mean_code(0, 0) == 1
    assert duty.mean_code(31, 30) == 31
    # Two results of 31 reach the cap (mpclk_dutycal, rounded)
    assert duty.mean_code(31, 31) == 31


def test_calibrate_cancels_an_offset():
    print("the chop mean cancels a comparator offset", flush=True)
    levels = (np.arange(32) - 11.4) * 1e-3
    for offset in (-3e-3, 0.0, 2.2e-3):
        final, results = duty.calibrate(levels, (offset, -offset))
        assert final in (11, 12)
    final, results = duty.calibrate(levels, (2.2e-3, -2.2e-3))
    assert results == [13, 9]


def run_rtl_cases():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is needed to run the logic's duty calibration")
    build = Path("/tmp") / "duty_search_tb"
    build.mkdir(exist_ok=True)
    compiled = build / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl/mpclk_dutycal.sv"),
                    str(ROOT / "tests/cases/duty_search_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    cases = re.findall(r"^case (\d+) offset (-?\d+):((?: -?\d+/\d+){8})$", done.stdout, re.M)
    if len(cases) != 6 or "done" not in done.stdout:
        pytest.fail(f"the logic's bench printed {len(cases)} of 6 cases:\n{done.stdout}")
    return cases


def test_replay_matches_the_logic():
    print("replay against mpclk_dutycal in Icarus", flush=True)
    for number, offset, pairs in run_rtl_cases():
        offset = int(offset)
        for pair in pairs.split():
            crossing, code = (int(value) for value in pair.split("/"))
            levels = np.arange(32) * 10 - crossing
            final, _ = duty.calibrate(levels, (offset, -offset))
            assert final == code, f"case {number}: crossing {crossing}, offset {offset}"


# Tables and worst-of

def test_tables_keep_the_later_reading_and_interpolate():
    print("merge and interpolate a trim table", flush=True)
    codes = (16, 0, 31, 16)
    readings = np.array([[0.52, 0.48, 0.57, 0.53]])
    table = duty.merge(codes, readings, readings * VDD)
    assert list(table.codes) == [0, 16, 31]
    assert table.duty[0, 1] == pytest.approx(0.53)
    every = duty.full_table(table)
    assert every.duty[0, 8] == pytest.approx(0.48 + 0.05 * 8 / 16)
    assert every.duty[0, 31] == pytest.approx(0.57)
    assert duty.in_duty(every, 0, every.mean[0, 8]) == (pytest.approx(every.duty[0, 8]), True)
    beyond, inside = duty.in_duty(every, 0, every.mean[0, 31] + 0.01 * VDD)
    assert beyond == pytest.approx(0.58) and not inside
    below, inside = duty.in_duty(every, 0, every.mean[0, 0] - 0.01 * VDD)
    assert below == pytest.approx(0.47) and not inside
    falling = duty.Table(every.codes, every.duty, every.mean[:, ::-1])
    with pytest.raises(measure.MeasureError):
        duty.in_duty(falling, 0, 0.35)


def test_worst_distance_in_both_orders():
    print("worst distance from 50%, unequal values in both orders", flush=True)
    assert duty.worst_distance([-0.003, 0.006], ["a", "b"]) == (pytest.approx(0.6), "b")
    assert duty.worst_distance([0.006, -0.003], ["b", "a"]) == (pytest.approx(0.6), "b")
    assert duty.worst_distance([-0.008, 0.006], ["a", "b"]) == (pytest.approx(0.8), "a")
    assert duty.worst_distance([0.006, -0.008], ["b", "a"]) == (pytest.approx(0.8), "a")
    with pytest.raises(measure.MeasureError):
        duty.worst_distance([0.01, np.nan], ["a", "b"])
    with pytest.raises(measure.MeasureError):
        duty.worst_distance([], [])


# Interpolation between the measured codes

def full_table(corner):
    path = ROOT / f"tests/cases/duty_full_table_{corner}.csv"
    if not path.exists():
        pytest.fail(f"{path.name} is missing: run the duty bench's full mode at {corner}")
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith(("#", "phase"))]
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        pytest.fail(f"{path.name} is garbled")
    if values.shape != (duty.PHASES * duty.CODES, 4):
        pytest.fail(f"{path.name} holds {values.shape[0]} rows, {duty.PHASES * duty.CODES} expected")
    shape = (duty.PHASES, duty.CODES)
    return duty.Table(np.arange(duty.CODES), values[:, 2].reshape(shape), values[:, 3].reshape(shape))


def test_interpolation_holds_against_a_full_table():
    print("the measured codes against every code of seed 1 at tt", flush=True)
    full = full_table("tt")
    measured = sorted(set(duty.MEASURED))
    subset = duty.Table(np.array(measured), full.duty[:, measured], full.mean[:, measured])
    between = duty.full_table(subset)
    error = np.abs(between.duty - full.duty).max() * 100
    step = np.diff(full.duty, axis=1).max() * 100
    print(f"largest interpolation error {error:.4f}% against a largest step of {step:.4f}%", flush=True)
    assert error < INTERPOLATION_LIMIT_PCT

    # The search lands on the same code from either table
    for phase in range(duty.PHASES):
        for offset in np.linspace(-6e-3, 6e-3, 25):
            for centre in np.linspace(-4e-3, 4e-3, 9):
                thresholds = (centre + offset, centre - offset)
                exact, _ = duty.calibrate(full.mean[phase] - VDD / 2, thresholds)
                replayed, _ = duty.calibrate(between.mean[phase] - VDD / 2, thresholds)
                assert abs(exact - replayed) <= 1
                assert abs(full.duty[phase, exact] - full.duty[phase, replayed]) * 100 <= step
