"""Known answers for the duty bench"""

import io
import multiprocessing
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from mpclk import measure, spice
from mpclk.benches import duty

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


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



# Trim lines

def test_line_levels_follow_the_buffer_ports():
    print("trim lines of codes 0, 8, 37 and 63, enables active low", flush=True)
    assert duty.LINES == ("th7n", "th6n", "th5n", "th4n", "th3n", "th2n", "th1n", "lsb2n", "lsb1n", "lsb0n")
    assert duty.line_levels(0) == (1,) * 10
    assert duty.line_levels(63) == (0,) * 10
    assert duty.line_levels(8) == (1, 1, 1, 1, 1, 1, 0, 1, 1, 1)
    assert duty.line_levels(37) == (1, 1, 1, 0, 0, 0, 0, 0, 1, 0)
    assert duty.line_levels(7) == (1, 1, 1, 1, 1, 1, 1, 0, 0, 0)
    for code in (-1, 64, 3.0, None):
        with pytest.raises(ValueError):
            duty.line_levels(code)


def test_trim_sources_step_each_line():
    print("one source a line, stepped only where it changes", flush=True)
    codes = [[32, 33, 32]] + [[32, 32, 32]] * 7
    sources = duty.trim_sources(codes, [0.0, 1e-9, 2e-9], VDD)
    assert len(sources) == 80
    assert sources[9].startswith("Vt0_lsb0n t0_lsb0n 0 pwl(")
    assert sources[3] == "Vt0_th4n t0_th4n 0 0"
    assert sources[10] == "Vt1_th7n t1_th7n 0 0.7"
    with pytest.raises(ValueError):
        duty.trim_sources([[32, 33]] * 8, [0.0, 1e-9, 2e-9], VDD)


# Composition from cells and units

def known_table(offset=0.0, gain=1.0):
    """A table in which every cell and unit adds its own amount, each segment's units their own weights."""
    cell = 0.01 * (1 + 0.1 * np.arange(1, 8))
    unit = {m: {1: 0.0011 + 0.0001 * m, 2: 0.0024 - 0.0001 * m, 4: 0.0049 + 0.0002 * m} for m in range(8)}
    table = np.empty(64)
    for code in range(64):
        m, low = code >> 3, code & 7
        table[code] = 0.45 + cell[:m].sum() + sum(unit[m][bit] for bit in (1, 2, 4) if low & bit)
    return offset + gain * table


def test_compose_rebuilds_a_known_table():
    print("composition of every code from the cells and units runs", flush=True)
    truth = known_table()
    cells = {code: truth[code] for code in (*range(0, 64, 8), 63)}
    # The units run reads with an offset and a gain against the table run, both of which must cancel
    other = known_table(offset=0.004, gain=1.07)
    units = {code: other[code] for code in duty.unit_codes([2, 3]) + duty.unit_codes([7])}
    found = duty.compose(cells, units)
    for code in range(64):
        if code >> 3 in (2, 3, 7) or code % 8 == 0 or code == 63:
            assert found[code] == pytest.approx(truth[code], abs=1e-12), code
        else:
            assert np.isnan(found[code]), code
    assert found[29] - found[28] == pytest.approx(truth[29] - truth[28])


def test_compose_refuses_a_falling_or_missing_table():
    print("composition fails on a missing cell or a falling segment", flush=True)
    truth = known_table()
    cells = {code: truth[code] for code in (*range(0, 64, 8), 63)}
    units = {code: truth[code] for code in duty.unit_codes([1])}
    with pytest.raises(measure.MeasureError):
        duty.compose({code: value for code, value in cells.items() if code != 40}, units)
    with pytest.raises(measure.MeasureError):
        duty.compose({**cells, 40: np.nan}, units)
    with pytest.raises(measure.MeasureError):
        duty.compose(cells, {**units, 16: units[8] - 0.001})
    with pytest.raises(measure.MeasureError):
        duty.compose(cells, {**units, 10: np.nan})


def test_segments_cover_every_code_the_searches_visit():
    print("the units run's segments hold every code that the replay trials", flush=True)
    assert duty.unit_codes([2, 3]) == [16, 17, 18, 20, 24, 25, 26, 28, 32]
    assert duty.unit_codes([7]) == [56, 57, 58, 60, 63]
    bases = np.arange(8) * 8e-3 - 20e-3
    assert duty.segments(bases, [(-1e-3, 2e-3), (5e-3, 6e-3)]) == [2, 3]
    assert duty.segments(bases, [(5e-3, 6e-3), (-1e-3, 2e-3)]) == [2, 3]
    assert duty.segments(bases, [(-40e-3, -30e-3), (-35e-3, -30e-3)]) == [0]
    assert duty.segments(bases, [(40e-3, 44e-3), (45e-3, 50e-3)]) == [7]
    generator = np.random.default_rng(5)
    for _ in range(300):
        table = np.cumsum(generator.uniform(0.2e-3, 1.6e-3, 64)) - generator.uniform(0, 60e-3)
        thresholds = {}
        for k in range(duty.PHASES):
            for chop in (0, 1):
                centre, width = generator.normal(0, 8e-3), generator.uniform(-1e-3, 7e-3)
                thresholds[(k, chop)] = duty.Threshold(centre + width / 2, centre - width / 2)
        levels = np.tile(table, (duty.PHASES, 1))
        for k in range(duty.PHASES):
            bases = table[::8]
            chosen = duty.segments(bases, [sorted(thresholds[(k, chop)]) for chop in (0, 1)])
            keep = np.zeros(64, bool)
            keep[::8] = keep[63] = True
            for m in chosen:
                keep[8 * m:8 * m + 8] = True
            levels[k, ~keep] = np.nan
        for raw in (0, 1):
            duty.calibrate(levels, duty.Comparator(thresholds, raw=raw))


# Search replayed as the logic runs it

def test_search_bit_order_and_ends():
    print("search: bit order, both ends and crossings beyond the range", flush=True)
    trials = []

    def above(code):
        trials.append(code)
        return code > 20.3

    assert duty.search(above) == 20
    assert trials == [32, 16, 24, 20, 22, 21]
    trials.clear()
    assert duty.search(lambda code: trials.append(code) or True) == 0
    assert trials == [32, 16, 8, 4, 2, 1]
    trials.clear()
    assert duty.search(lambda code: trials.append(code) or False) == 63
    assert trials == [32, 48, 56, 60, 62, 63]
    assert duty.search(lambda code: code > -7.5) == 0
    assert duty.search(lambda code: code > 80.2) == 63
    for crossing in np.arange(-0.5, 64, 0.7):
        assert duty.search(lambda code: code > crossing) == int(np.clip(np.floor(crossing), 0, 63))


def test_mean_code_rounds_and_caps():
    print("mean of two chop results: rounding and the cap at 63", flush=True)
    assert duty.mean_code(14, 15) == 15
    assert duty.mean_code(15, 14) == 15
    assert duty.mean_code(14, 14) == 15
    assert duty.mean_code(13, 16) == 15
    assert duty.mean_code(0, 0) == 1
    assert duty.mean_code(63, 61) == 63
    assert duty.mean_code(62, 63) == 63
    assert duty.mean_code(63, 63) == 63


def test_confirm_in_all_three_outcomes():
    print("confirmation: both above, both below, split", flush=True)
    assert duty.confirm(10, True, True) == 9
    assert duty.confirm(0, True, True) == 0
    assert duty.confirm(10, False, False) == 11
    assert duty.confirm(63, False, False) == 63
    assert duty.confirm(10, True, False) == 10
    assert duty.confirm(10, False, True) == 10


def test_comparator_is_sticky_inside_its_band():
    print("hysteresis: a level inside the band keeps the last decision, in both directions and through chop", flush=True)
    thresholds = {(0, 0): duty.Threshold(2e-3, -2e-3), (0, 1): duty.Threshold(3e-3, -1e-3)}
    comparator = duty.Comparator(thresholds, raw=0)
    assert [comparator.above(0, 0, level) for level in (1e-3, 3e-3, 1e-3, -1e-3, -3e-3, 1e-3)] == \
        [False, True, True, True, False, False]
    # Above in chop 0 leaves the raw output high, which chop 1 reads as below: inside its band it stays below
    comparator = duty.Comparator(thresholds, raw=0)
    assert comparator.above(0, 0, 5e-3) and comparator.raw == 1
    assert not comparator.above(0, 1, 2e-3) and comparator.raw == 1
    assert comparator.above(0, 1, 4e-3) and comparator.raw == 0
    assert comparator.above(0, 1, 0.0)
    assert not comparator.above(0, 1, -2e-3)
    # A raw output that starts high reads above in chop 0
    assert duty.Comparator(thresholds, raw=1).above(0, 0, 0.0)
    assert not duty.Comparator(thresholds, raw=0).above(0, 0, 0.0)


def test_calibrate_cancels_an_offset_and_refuses_unmeasured_codes():
    print("the chop mean cancels an offset; a code not measured fails", flush=True)
    levels = np.tile((np.arange(64) - 23.4) * 1e-3, (duty.PHASES, 1))
    for offset in (-3e-3, 0.0, 2.2e-3):
        thresholds = {(k, chop): duty.Threshold(*(2 * [offset if chop == 0 else -offset]))
                      for k in range(duty.PHASES) for chop in (0, 1)}
        found = duty.calibrate(levels, duty.Comparator(thresholds))
        assert all(one.code in (23, 24) for one in found)
    assert found[0].results == (25, 21)
    assert found[0].trials[:6] == [(0, 32, True), (0, 16, False), (0, 24, False), (0, 28, True), (0, 26, True),
                                   (0, 25, False)]
    assert [chop for chop, _, _ in found[0].trials[12:]] == [0, 1]
    levels[3, 20:23] = np.nan
    with pytest.raises(measure.MeasureError):
        duty.calibrate(levels, duty.Comparator(thresholds))


def run_rtl_cases(folder):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is needed to run the logic's duty calibration")
    bench = ROOT / "tests/cases/duty_search_tb.sv"
    expected = len(re.findall(r"^\s*calibrate\(\d+,", bench.read_text(), re.M))
    compiled = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl/mpclk_dutycal.sv"), str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, cwd=folder)
    cases = re.findall(r"^case (\d+) offset (-?\d+):((?: -?\d+/\d+){8})$", done.stdout, re.M)
    if not expected or len(cases) != expected or not re.search(r"^done$", done.stdout, re.M):
        pytest.fail(f"the logic's bench printed {len(cases)} of {expected} cases:\n{done.stdout}")
    return cases


def test_replay_matches_the_logic(tmp_path):
    print("replay against mpclk_dutycal in Icarus", flush=True)
    for number, offset, pairs in run_rtl_cases(tmp_path):
        offset = int(offset)
        crossings, codes = zip(*((int(value) for value in pair.split("/")) for pair in pairs.split()))
        levels = np.array([np.arange(64) * 10.0 - crossing for crossing in crossings])
        thresholds = {(k, chop): duty.Threshold(*(2 * [offset if chop == 0 else -offset]))
                      for k in range(duty.PHASES) for chop in (0, 1)}
        found = duty.calibrate(levels, duty.Comparator(thresholds))
        assert [one.code for one in found] == list(codes), f"case {number}"


# Slots

def slot_wave(highs, period=1e-9, step=1e-12, edge=20e-12):
    """One cycle a value of highs, as a trapezoid clock."""
    points = []
    for cycle, high in enumerate(highs):
        start = cycle * period
        points += [(start, 0.0), (start + edge, VDD), (start + edge / 2 + high - edge / 2, VDD),
                   (start + edge / 2 + high + edge / 2, 0.0)]
    points.append((len(highs) * period, 0.0))
    times, values = zip(*points)
    t = np.arange(0, len(highs) * period, step)
    return t, np.interp(t, times, values)


def test_slot_halves_read_a_known_drift():
    print("a slot's halves: 50% then 51% reads a gap of 1%", flush=True)
    t, v = slot_wave([0.5e-9] * 3 + [0.51e-9] * 3)
    waves = {"time": t, "v(ph2)": v}
    gap = duty.halves_gap(waves, 2, 0.5e-9, 4.5e-9, VDD, "known")
    assert gap == pytest.approx(0.01, abs=1e-6)
    t, v = slot_wave([0.51e-9] * 3 + [0.5e-9] * 3)
    assert duty.halves_gap({"time": t, "v(ph2)": v}, 2, 0.5e-9, 4.5e-9, VDD, "known") == pytest.approx(-0.01, abs=1e-6)
    # Two whole cycles in a window of three, one a half
    t, v = slot_wave([0.5e-9, 0.5e-9, 0.52e-9, 0.5e-9])
    assert duty.halves_gap({"time": t, "v(ph2)": v}, 2, 0.7e-9, 3.7e-9, VDD, "two") == pytest.approx(0.02, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        duty.halves_gap({"time": t, "v(ph2)": v}, 2, 0.7e-9, 2.7e-9, VDD, "one cycle")
    with pytest.raises(measure.MeasureError):
        duty.check_halves(np.array([[0.0, 0.0001], [0.001, 0.0]]), "drifting")
    assert duty.check_halves(np.array([[0.0, 0.0001], [-0.0003, 0.0]]), "steady") == pytest.approx(0.0003)


def test_settling_check_refuses_a_drift():
    print("the mid code at the first and last slot: a drift fails", flush=True)
    first = np.full(8, 0.52)
    assert duty.check_settled(first, first + 0.0004, "steady") == pytest.approx(0.0004)
    assert duty.check_settled(first, first - np.arange(8) * 1e-4, "steady") == pytest.approx(7e-4)
    with pytest.raises(measure.MeasureError):
        duty.check_settled(first, first + np.r_[0, 0, 0.0015, 0, 0, 0, 0, 0], "drifting")
    with pytest.raises(measure.MeasureError):
        duty.check_settled(first, first - 0.0012, "drifting down")
    with pytest.raises(measure.MeasureError):
        duty.check_settled(first, np.r_[first[:7], np.nan], "garbled")
    with pytest.raises(measure.MeasureError):
        duty.check_settled(first, first[:7], "short")
    with pytest.raises(measure.MeasureError):
        duty.check_settled([], [], "empty")


def test_read_slots_reads_known_duties_and_fails_on_missing_waves():
    print("slot reading: known duty a slot, missing and garbled waves fail", flush=True)
    period = 1e-9
    highs = [0.5e-9] * 5 + [0.53e-9] * 5
    t, v = slot_wave(highs + [0.53e-9])
    waves = {"time": t, **{f"v(ph{k})": v for k in range(duty.PHASES)}}
    starts = np.arange(2) * duty.slot_length(period)
    found, mean, gap = duty.read_slots(waves, starts, period, VDD, "known")
    assert found[:, 0] == pytest.approx(0.5, abs=1e-6)
    assert found[:, 1] == pytest.approx(0.53, abs=1e-6)
    assert mean[:, 1] == pytest.approx(0.53 * VDD, rel=1e-3)
    assert np.abs(gap).max() < 1e-6
    with pytest.raises(spice.SimulationError):
        duty.read_slots({key: value for key, value in waves.items() if key != "v(ph5)"}, starts, period, VDD, "missing")
    bad = dict(waves, **{"v(ph3)": np.where(t > 6e-9, np.nan, v)})
    with pytest.raises(measure.MeasureError):
        duty.read_slots(bad, starts, period, VDD, "garbled")
    short = {key: value[: len(t) // 2] for key, value in waves.items()}
    with pytest.raises(measure.MeasureError):
        duty.read_slots(short, starts, period, VDD, "short")


# Worst-of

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


def test_slot_deck_times_its_slots_after_the_lead():
    print("slot deck: lead-in, slot starts, stop and the trim step", flush=True)

    class Bench:
        vdd = VDD

    deck, starts, stop = duty.slot_deck(Bench, 44, 0.32, "", duty.nominal_names(), [[32, 0, 32]] * 8, 1e-9,
                                        ".ic v(ph0)=0", lead=2)
    assert starts == pytest.approx([2e-9, 7e-9, 12e-9])
    assert stop == pytest.approx(17e-9)
    assert "tran 1.5e-12 1.7e-08 0 1.5e-12" in deck
    assert "Vt0_th4n t0_th4n 0 pwl(0 0 7e-09 0 7.01e-09 0.7 1.2e-08 0.7 1.201e-08 0)" in deck
    assert "Vt7_th5n t7_th5n 0 0.7" in deck


def test_final_state_keeps_free_nodes_only():
    print("final state: last point of each free node, driven nets and internal nodes left out", flush=True)
    waves = {"time": np.array([0.0, 1.0]), "v(t3_lsb1n)": np.array([0.0, 0.7]), "v(vdd)": np.array([0.7, 0.7]),
             "v(xbuf0.n1#t)": np.array([0.1, 0.2]), "i(vdd)": np.array([1.0, 2.0])}
    waves.update({f"v(xring.n{index})": np.array([0.0, index * 1e-3]) for index in range(120)})
    state = duty.final_state(waves)
    assert "v(xring.n7)=0.007" in state
    assert "t3_lsb1n" not in state and "v(vdd)" not in state and "#" not in state and "i(" not in state
    assert state.count("v(") == 120
    with pytest.raises(spice.SimulationError):
        duty.final_state({key: value for key, value in waves.items() if not key.startswith("v(xring.n1")})


# Seeds in worker processes

def fake_seed(bench, band, vctrl, seed, period, state, cpu):
    """A seed's run that echoes its inputs and its worker's priority, runs a child process and fails for seed 13."""
    print(f"table_s{seed}: started")
    if seed == 13:
        raise spice.SimulationError(f"table_s{seed}: the transient stopped")
    subprocess.run(["true"], check=True)
    cpu["tables"] += 0.5
    cpu["confirm"] += 0.25
    return {"seed": seed, "band": band, "state": state, "nice": os.getpriority(os.PRIO_PROCESS, 0)}


def test_run_seeds_keeps_seed_order_and_sums_stages(tmp_path, capfd):
    print("run_seeds: five fake seeds, two workers")
    bench = spice.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7, 25.0, {})
    found, cpu = duty.run_seeds(fake_seed, bench, 7, 0.3, (5, 1, 4, 2, 3), 1 / 3.25e9, ".ic v(a)=0", workers=2)
    assert list(found) == [5, 1, 4, 2, 3]
    assert all(found[seed]["seed"] == seed and found[seed]["band"] == 7 and found[seed]["state"] == ".ic v(a)=0"
               for seed in found)
    assert cpu["tables"] == pytest.approx(2.5) and cpu["confirm"] == pytest.approx(1.25)
    assert cpu["tune"] == 0 and cpu["warm"] == 0
    lines = capfd.readouterr().out.splitlines()
    for seed in (1, 2, 3, 4, 5):
        assert f"[seed {seed}] table_s{seed}: started" in lines


def report_priority(count, pids, nice, seen):
    duty.start_worker(count, pids, nice)
    seen.value = os.getpriority(os.PRIO_PROCESS, 0)


def test_start_worker_lowers_every_worker_but_the_first(tmp_path):
    print("start_worker: the first worker keeps its priority, the second takes nice 7")
    context = multiprocessing.get_context("fork")
    own = os.getpriority(os.PRIO_PROCESS, 0)
    count, pids, seen = context.Value("i", 0), context.Array("i", 2), context.Value("i", -99)
    for expected in (own, own + 7):
        child = context.Process(target=report_priority, args=(count, pids, 7, seen))
        child.start()
        child.join()
        assert child.exitcode == 0 and seen.value == expected
    assert count.value == 2 and all(pids)
    bench = spice.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7, 25.0, {})
    found, _ = duty.run_seeds(fake_seed, bench, 7, 0.3, (1,), 1 / 3.25e9, "", workers=1, nice=7)
    assert found[1]["nice"] == own


def test_run_seeds_raises_the_first_failure(tmp_path):
    print("run_seeds: seed 13 fails")
    bench = spice.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7, 25.0, {})
    with pytest.raises(spice.SimulationError, match="table_s13"):
        duty.run_seeds(fake_seed, bench, 7, 0.3, (1, 13, 2), 1 / 3.25e9, "", workers=2)


def test_restore_priority_reaches_a_worker_and_its_child():
    print("restore_priority: a shell at nice 9 with a sleep below it")
    own = os.getpriority(os.PRIO_PROCESS, 0)
    shell = subprocess.Popen(["sh", "-c", "sleep 30 & wait"], preexec_fn=lambda: os.nice(9))
    try:
        for _ in range(50):
            if len(duty.process_tree(shell.pid)) == 2:
                break
            time.sleep(0.05)
        tree = duty.process_tree(shell.pid)
        assert len(tree) == 2 and all(os.getpriority(os.PRIO_PROCESS, pid) == own + 9 for pid in tree)
        assert duty.restore_priority([shell.pid]) == 2
        assert all(os.getpriority(os.PRIO_PROCESS, pid) == own for pid in tree)
    finally:
        for pid in duty.process_tree(shell.pid)[::-1]:
            os.kill(pid, 9)
        shell.wait()


def test_tagged_stream_tags_whole_lines_only():
    print("Tagged: lines written in pieces")
    out = io.StringIO()
    stream = duty.Tagged(out, "[seed 4] ")
    stream.write("units_s4: ")
    stream.write("ngspice at tt\n  ph0 duty\nat codes\n")
    assert out.getvalue() == "[seed 4] units_s4: ngspice at tt\n[seed 4]   ph0 duty\n[seed 4] at codes\n"


def slow_or_failing_seed(bench, band, vctrl, seed, period, state, cpu):
    """Seed 13 fails at once; every other seed sleeps far longer than the test waits."""
    if seed == 13:
        raise spice.SimulationError(f"table_s{seed}: the transient stopped")
    subprocess.run(["sleep", "60"], check=True)
    return {}


def test_run_seeds_stops_the_running_seeds_on_a_failure(tmp_path):
    print("run_seeds: seed 13 fails while seed 1 sleeps in the other worker")
    bench = spice.Bench(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 0.7, 25.0, {})
    started = time.monotonic()
    with pytest.raises(spice.SimulationError, match="table_s13"):
        duty.run_seeds(slow_or_failing_seed, bench, 7, 0.3, (1, 13), 1 / 3.25e9, "", workers=2)
    assert time.monotonic() - started < 30
