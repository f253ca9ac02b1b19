"""Known answers for the phase bench's reductions"""

import math

import numpy as np
import pytest

from mpclk import measure
from mpclk.benches import phase

PERIOD = 1 / 3.25e9
LEVEL = 0.35
STEP = 0.1e-12


def square_waves(skews, cycles=16):
    """Eight phases T/8 apart, phase k late by skews[k], sampled finely."""
    t = np.arange(0, cycles * PERIOD, STEP)
    waves = []
    for k in range(8):
        position = ((t - k * PERIOD / 8 - skews[k]) / PERIOD) % 1
        waves.append(np.where(position < 0.5, 0.7, 0.0))
    return t, waves


@pytest.mark.parametrize("skew", [1.5e-12, -0.8e-12])
def test_skew_on_one_phase_moves_its_two_spacings(skew):
    print(f"ph3 late by {skew * 1e12:+.1f} ps", flush=True)
    skews = np.zeros(8)
    skews[3] = skew
    t, waves = square_waves(skews)
    result = measure.phase_spacing(t, waves, LEVEL, cycles=phase.CYCLES)
    expected = np.zeros(8)
    expected[2], expected[3] = skew, -skew
    assert result.errors == pytest.approx(expected, abs=0.05e-12)
    assert result.err_max == pytest.approx(abs(skew), abs=0.05e-12)
    assert result.worst in ("ph2->ph3", "ph3->ph4")


def test_worst_over_seeds_takes_the_largest_in_either_order():
    print("seeds 1 and 2 with 0.4 and 1.1 ps, then swapped", flush=True)
    assert phase.worst_over_seeds({1: 0.4e-12, 2: 1.1e-12}) == (pytest.approx(1.1e-12), 2)
    assert phase.worst_over_seeds({1: 1.1e-12, 2: 0.4e-12}) == (pytest.approx(1.1e-12), 1)
    assert phase.worst_over_seeds({1: -1.3e-12, 2: 1.1e-12}) == (pytest.approx(1.3e-12), 1)


def test_trim_shift_is_the_largest_move_of_either_sign():
    print("one spacing moved by +0.2 ps, another by -0.5 ps", flush=True)
    low = np.full(8, PERIOD / 8)
    high = low.copy()
    high[1] += 0.2e-12
    high[6] -= 0.5e-12
    assert phase.trim_shift(low, high) == pytest.approx(0.5e-12)
    assert phase.trim_shift(high, low) == pytest.approx(0.5e-12)
    assert phase.trim_shift(low, low) == 0


def test_missing_or_garbled_input_fails():
    print("no seeds, seven spacings, a NaN, a missing phase, an extra edge", flush=True)
    with pytest.raises(measure.MeasureError):
        phase.worst_over_seeds({})
    with pytest.raises(measure.MeasureError):
        phase.trim_shift(np.zeros(7), np.zeros(7))
    with pytest.raises(measure.MeasureError):
        phase.trim_shift(np.zeros(8), np.full(8, np.nan))
    with pytest.raises(measure.MeasureError):
        phase.trim_shift(None, np.zeros(8))
    t, waves = square_waves(np.zeros(8))
    with pytest.raises(measure.MeasureError):
        measure.phase_spacing(t, waves[:7], LEVEL, cycles=phase.CYCLES)
    glitched = waves[5].copy()
    glitched[len(t) // 2:len(t) // 2 + 5] = 0.7 - glitched[len(t) // 2]
    with pytest.raises(measure.MeasureError):
        measure.phase_spacing(t, waves[:5] + [glitched] + waves[6:], LEVEL, cycles=phase.CYCLES)


class FakeBench:
    vdd = 0.7

    def __init__(self, netlist):
        self.netlist = netlist


def test_deck_varies_ring_and_buffers_at_mid_trim(tmp_path):
    print("deck for seed 3 at band 47 and trim 32, then trim 0 and 63", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((phase.spice.ROOT / f"analog/{cell}.sp").read_text()
                             for cell in ("bias", "vcotail", "delaycell", "phbuf")))
    text = phase.deck(FakeBench(cells), 47, 0.314, seed=3, varied=phase.SOURCES["all"])
    assert "xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring_s3_xring" in text
    assert ".subckt delaycell_s3_xring_x4 " in text
    assert all(f" phbuf_s3_xbuf{k}\n" in text and f" divload_s3_xtap{k}\n" in text for k in range(8))
    assert " vcotail\n" in text and " bias\n" in text
    assert "Vth5n th5n 0 0.7" in text and "Vth4n th4n 0 0\n" in text and "Vth1n th1n 0 0\n" in text
    assert "Vlsb2n lsb2n 0 0.7" in text and "Vlsb0n lsb0n 0 0.7" in text
    assert " r0 th7n th6n th5n th4n th3n th2n th1n lsb2n lsb1n lsb0n ph0 vdd 0 phbuf_s3_xbuf0\n" in text
    assert "Vband5 band5 0 0.7" in text and "Vband4 band4 0 0\n" in text
    assert "Vctrl vctrl 0 0.314000" in text
    nominal = phase.deck(FakeBench(cells), 47, 0.314, code=0)
    assert "delvtrand" not in nominal and "Vth1n th1n 0 0.7" in nominal and "Vlsb0n lsb0n 0 0.7" in nominal
    top = phase.deck(FakeBench(cells), 47, 0.314, code=63)
    assert "Vth7n th7n 0 0\n" in top and "Vlsb0n lsb0n 0 0\n" in top


def shifted_waves(skew, cycles):
    """Eight phases T/8 apart with sloped edges, ph3 late by skew(t), sampled finely."""
    t = np.arange(0, cycles * PERIOD, STEP)
    waves = []
    for k in range(8):
        late = skew(t) if k == 3 else 0
        waves.append(0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * (t - k * PERIOD / 8 - late) / PERIOD)))
    return t, waves


@pytest.mark.parametrize("early, late", [(0.3e-12, 0.9e-12), (0.9e-12, 0.3e-12), (-0.2e-12, 0.4e-12)])
def test_settled_spacing_reads_the_last_window_and_its_move(early, late):
    print(f"ph3 late by {early * 1e12:.2f} ps, then {late * 1e12:.2f} ps in the last {phase.CYCLES} cycles", flush=True)
    cycles = 3 * phase.CYCLES + 2
    switch = (cycles - phase.CYCLES - 1.5) * PERIOD
    t, waves = shifted_waves(lambda t: np.where(t < switch, early, late), cycles)
    result = measure.settled_spacing(t, waves, LEVEL, phase.CYCLES, 1e-12)
    assert result.late.errors[2] == pytest.approx(late, abs=0.01e-12)
    assert result.late.errors[3] == pytest.approx(-late, abs=0.01e-12)
    assert result.early_errors[2] == pytest.approx(early, abs=0.01e-12)
    assert result.early_errors[3] == pytest.approx(-early, abs=0.01e-12)
    assert result.drift == pytest.approx(0.6e-12, abs=0.01e-12)
    assert result.moved in ("ph2->ph3", "ph3->ph4")
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_spacing(t, waves, LEVEL, phase.CYCLES, 0.5e-12)


def test_settled_spacing_fails_a_run_still_settling():
    print("ph3 skew decaying from 20 ps with a 1 ns time constant, read after 40 cycles and after 20", flush=True)
    def decaying(t):
        return 20e-12 * np.exp(-t / 1e-9)
    t, waves = shifted_waves(decaying, 40)
    result = measure.settled_spacing(t, waves, LEVEL, phase.CYCLES, phase.SETTLED)
    assert result.drift < 0.01e-12
    short = t < 20 * PERIOD
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_spacing(t[short], [wave[short] for wave in waves], LEVEL, phase.CYCLES, phase.SETTLED)


def test_settled_spacing_refuses_missing_input():
    print("no phases, seven phases, too few cycles for two windows, no tolerance", flush=True)
    t, waves = square_waves(np.zeros(8), cycles=3 * phase.CYCLES)
    with pytest.raises(measure.MeasureError):
        measure.settled_spacing(t, None, LEVEL, phase.CYCLES, phase.SETTLED)
    with pytest.raises(measure.MeasureError):
        measure.settled_spacing(t, waves[:7], LEVEL, phase.CYCLES, phase.SETTLED)
    short = t < 1.5 * phase.CYCLES * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.settled_spacing(t[short], [wave[short] for wave in waves], LEVEL, phase.CYCLES, phase.SETTLED)
    for tolerance in (0, -1e-13, None, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.settled_spacing(t, waves, LEVEL, phase.CYCLES, tolerance)


@pytest.mark.parametrize("offset", [0.16, 0.08])
def test_ring_level_is_the_mean_over_whole_cycles(offset):
    print(f"eight sines about {offset} V, 0.16 V amplitude, 45 degrees apart", flush=True)
    t = np.arange(0, 10 * PERIOD, STEP)
    ring = [offset + 0.16 * np.sin(2 * np.pi * (t / PERIOD - k / 8)) for k in range(8)]
    assert phase.ring_level(t, ring, 2 * PERIOD, 9 * PERIOD) == pytest.approx(offset, abs=1e-4)
    ring[5] = ring[5] + 0.08
    assert phase.ring_level(t, ring, 2 * PERIOD, 9 * PERIOD) == pytest.approx(offset + 0.01, abs=1e-4)


def test_ring_level_refuses_missing_input():
    print("seven nodes, a window past the run, a NaN", flush=True)
    t = np.arange(0, 10 * PERIOD, STEP)
    ring = [np.full(t.shape, 0.16) for _ in range(8)]
    with pytest.raises(measure.MeasureError):
        phase.ring_level(t, ring[:7], 2 * PERIOD, 9 * PERIOD)
    with pytest.raises(measure.MeasureError):
        phase.ring_level(t, None, 2 * PERIOD, 9 * PERIOD)
    with pytest.raises(measure.MeasureError):
        phase.ring_level(t, ring, 2 * PERIOD, 11 * PERIOD)
    with pytest.raises(measure.MeasureError):
        phase.ring_level(t, ring, 9 * PERIOD, 2 * PERIOD)
    ring[3] = ring[3].copy()
    ring[3][40] = np.nan
    with pytest.raises(measure.MeasureError):
        phase.ring_level(t, ring, 2 * PERIOD, 9 * PERIOD)


def test_deck_holds_the_ring_at_its_level_only_when_asked(tmp_path):
    print("deck with the ring held at 152 mV, and without", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((phase.spice.ROOT / f"analog/{cell}.sp").read_text()
                             for cell in ("bias", "vcotail", "delaycell", "phbuf")))
    held = phase.deck(FakeBench(cells), 47, 0.314, seed=3, varied=phase.SOURCES["all"], level=0.152)
    assert ".ic " + " ".join(f"v(r{k})=0.152" for k in range(8)) in held
    assert ".nodeset v(xbias.core_b)=0.2 v(xbias.core_n)=0.2 v(xbias.enb)=0\n" in held and "v(r4)=0.4" not in held
    free = phase.deck(FakeBench(cells), 47, 0.314)
    assert ".ic" not in free and ".nodeset v(xbias.core_b)=0.2 v(xbias.core_n)=0.2 v(xbias.enb)=0\n" in free and "v(r0)=" not in free
    assert "write {raw} " + " ".join(f"v(ph{k})" for k in range(8)) + "\n" in held


def test_deck_keeps_the_phases_and_only_the_vectors_asked_for(tmp_path):
    print("measured deck at the spacing step, tuning deck with the ring nodes at its own step, operating point", flush=True)
    bench = FakeBench(tmp_path / "none.spice")
    phases = " ".join(f"v(ph{k})" for k in range(8))
    measured = phase.deck(bench, 47, 0.314, level=0.15, stop=22 / phase.TARGET)
    assert f"\n.save {phases}\n" in measured and f"write {{raw}} {phases}\n" in measured
    assert f"tran {phase.STEP:.6g} " in measured and measured.count(".save") == 1
    tuning = phase.deck(bench, 47, 0.314, probes=phase.ring_probes(), step=phase.TUNE_STEP)
    ring = " ".join(f"v(r{k})" for k in range(8))
    assert f"\n.save {phases} {ring}\n" in tuning and f"write {{raw}} {phases} {ring}\n" in tuning
    assert f"tran {phase.TUNE_STEP:.6g} " in tuning
    point = phase.deck(bench, 47, 0.314, shunt=True, analysis="op\nwrite {raw} all")
    assert ".save" not in point


def test_steps_meet_the_point_rules():
    print(f"spacing step at 3.25 GHz and 0.2% either side against {phase.TIMING_POINTS} points a cycle, "
          f"{phase.TUNE_STEP * 1e12:g} ps against {phase.FREQUENCY_POINTS}", flush=True)
    for tuned in (0.998, 1, 1.002):
        for running in (0.998, 1.002):
            period = 1 / (phase.TARGET * tuned * running)
            assert period / phase.spacing_step(phase.TARGET * tuned) >= phase.TIMING_POINTS + 1
            assert period / phase.TUNE_STEP >= phase.FREQUENCY_POINTS + 1
    assert phase.spacing_step(3.2518e9) == pytest.approx(1.4974e-12, abs=1e-16)
    with pytest.raises(measure.MeasureError):
        phase.spacing_step(0)


def lopsided_waves(points, cycles=24):
    """Eight phases T/8 apart, with edges lopsided about the crossing, points a cycle."""
    t = np.arange(0, cycles * PERIOD, PERIOD / points)
    waves = []
    for k in range(8):
        angle = 2 * np.pi * (t - k * PERIOD / 8) / PERIOD
        waves.append(0.35 + 0.35 * np.tanh(4 * np.sin(angle) + 2 * np.cos(angle) ** 2 - 1))
    return t, waves


@pytest.mark.parametrize("points, most", [(phase.SPACING_POINTS, 0.0005e-12), (205, 0.01e-12)])
def test_spacing_step_spreads_the_edges_over_the_step(points, most):
    print(f"exact spacings sampled at {points:g} points a cycle: the step's own error", flush=True)
    t, waves = lopsided_waves(points)
    error = measure.phase_spacing(t, waves, LEVEL, phase.CYCLES).err_max
    print(f"  {error * 1e12:.4f} ps", flush=True)
    assert error < most
    if points == 205:
        assert error > 0.002e-12


@pytest.mark.parametrize("points", [49, 200, 205])
def test_points_a_cycle_counts_the_fewest_in_any_cycle(points):
    print(f"{points} uniform points a cycle, then one cycle thinned to {points - 3}", flush=True)
    t = np.arange(0, 12 * PERIOD, PERIOD / points)
    edges = (np.arange(10) + 0.5 + 0.3 / points) * PERIOD
    assert phase.points_a_cycle(t, edges) == points
    thinned = np.delete(t, np.flatnonzero((t > 3.6 * PERIOD) & (t < 4.4 * PERIOD))[:3])
    assert phase.points_a_cycle(thinned, edges) == points - 3


def test_check_points_fails_a_coarse_run():
    print("eight sloped phases at 2 ps: 154 points a cycle, short of 200 and over 50", flush=True)
    t = np.arange(0, 20 * PERIOD, 2e-12)
    waves = {"time": t, "v(ph0)": 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * t / PERIOD))}
    with pytest.raises(measure.MeasureError, match="200 needed"):
        phase.check_points("run", waves, LEVEL, 2 * phase.CYCLES, phase.TIMING_POINTS, "edge timing")
    assert phase.check_points("run", waves, LEVEL, phase.TUNE_WINDOW, phase.FREQUENCY_POINTS, "a frequency") in (153, 154)
    with pytest.raises(measure.MeasureError):
        phase.points_a_cycle(t, [])
    with pytest.raises(measure.MeasureError):
        phase.points_a_cycle(t[::-1], [PERIOD, 2 * PERIOD])
    with pytest.raises(measure.MeasureError):
        phase.points_a_cycle(t, [PERIOD, 30 * PERIOD])


@pytest.mark.parametrize("value, split", [(None, False), ("0", False), ("1", True), (" 1 ", True)])
def test_split_runs_only_when_asked(monkeypatch, value, split):
    print(f"{phase.SPLIT_VARIABLE} = {value!r}", flush=True)
    if value is None:
        monkeypatch.delenv(phase.SPLIT_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(phase.SPLIT_VARIABLE, value)
    assert phase.split_asked() is split
    plan = phase.seed_plan(split)
    assert plan[0] == ("all", phase.mismatch.SEEDS)
    assert plan[1:] == ([("ring", phase.SPLIT_SEEDS), ("buffers", phase.SPLIT_SEEDS)] if split else [])


def test_split_refuses_another_value(monkeypatch):
    print(f"{phase.SPLIT_VARIABLE} = 'yes'", flush=True)
    monkeypatch.setenv(phase.SPLIT_VARIABLE, "yes")
    with pytest.raises(phase.spice.SimulationError):
        phase.split_asked()


class PointBench(FakeBench):
    """Hands back a made-up operating point instead of running ngspice."""

    def __init__(self, netlist, waves):
        super().__init__(netlist)
        self.waves = waves

    def run(self, name, body, stop=None, parents=()):
        assert "op\nwrite {raw} all" in body and "tran " not in body
        assert f".options rshunt={phase.SHUNT:.3g} " in body
        return phase.spice.Result("", {}, self.waves)


def test_nominal_point_guesses_inner_nodes_only(tmp_path):
    print("an operating point of 8 x 24 buffer nodes, ring nodes, sources and device-internal nodes", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((phase.spice.ROOT / f"analog/{cell}.sp").read_text()
                             for cell in ("bias", "vcotail", "delaycell", "phbuf")))
    waves = {f"v(xbuf{k}.node{index})": np.array([0.001 * index + k]) for k in range(8) for index in range(24)}
    waves.update({"v(xbias.enb)": np.array([0.018]), "v(vring)": np.array([0.37]), "v(r3)": np.array([0.18]),
                  "v(vdd)": np.array([0.7]), "v(n.xbuf0.nfirstn#di)": np.array([0.1]), "i(vdd)": np.array([1e-3])})
    guess = phase.nominal_point(PointBench(cells, waves), 47, 0.314)
    assert guess["xbias.enb"] == pytest.approx(0.018) and guess["vring"] == pytest.approx(0.37)
    assert guess["xbuf5.node7"] == pytest.approx(5.007)
    assert not {"r3", "vdd", "n.xbuf0.nfirstn#di", "i(vdd)"} & set(guess)
    assert len(guess) == 8 * 24 + 2
    lines = phase.nodesets(guess).splitlines()
    assert all(line.startswith(".nodeset ") and line.count("v(") <= 8 for line in lines)
    assert sum(line.count("v(") for line in lines) == len(guess)
    assert "v(xbias.enb)=0.018" in phase.nodesets(guess)
    held = phase.deck(FakeBench(cells), 47, 0.314, level=0.15, guess=guess)
    assert "v(xbias.enb)=0.018" in held and "v(xbias.enb)=0\n" not in held
    free = phase.nominal_point(PointBench(cells, waves), 47, 0.314, ring=True)
    assert free["r3"] == pytest.approx(0.18) and len(free) == len(guess) + 1


def test_nominal_point_refuses_a_short_point(tmp_path):
    print("an operating point without the buffers' nodes", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text((phase.spice.ROOT / "analog/phbuf.sp").read_text())
    waves = {"v(xbias.enb)": np.array([0.018]), "v(vring)": np.array([0.37])}
    with pytest.raises(phase.spice.SimulationError):
        phase.nominal_point(PointBench(cells, waves), 47, 0.314)


@pytest.mark.parametrize("cycles", [phase.TUNE_CYCLES, phase.NOMINAL_CYCLES, phase.run_cycles(0.3e-9), 36, 40])
def test_deck_stops_no_earlier_than_the_bench_checks(tmp_path, cycles):
    print(f"tran stop for {cycles} cycles of 3.25 GHz", flush=True)
    stop = cycles / phase.TARGET
    text = phase.deck(FakeBench(tmp_path / "none.spice"), 47, 0.314, stop=stop, level=0.15)
    written = float(text.split("\ntran ")[1].split()[1])
    assert written >= stop * (1 - 1e-6)
    assert written == pytest.approx(stop, rel=1e-6)


def test_deck_shunts_and_probes_only_when_asked(tmp_path):
    print("deck with the shunt and the gate probes, and without", flush=True)
    bench = FakeBench(tmp_path / "none.spice")
    shunted = phase.deck(bench, 47, 0.314, shunt=True, probes=phase.gate_probes())
    assert f".options rshunt={phase.SHUNT:.3g} method=trap" in shunted
    assert all(f"v(xbuf{k}.gate)" in shunted.split("write {raw}")[1] for k in range(8))
    plain = phase.deck(bench, 47, 0.314, level=0.15)
    assert "rshunt" not in plain and ".gate)" not in plain


def counting(frequency):
    """A reading function for find_vctrl that keeps every vctrl it was asked for."""
    asked = []

    def read(vctrl, index):
        asked.append(vctrl)
        return frequency(vctrl)
    return read, asked


@pytest.mark.parametrize("sign", [1, -1])
def test_find_vctrl_bounds_an_overshooting_secant_and_bisects(sign):
    print(f"steep monotonic frequency ({'rising' if sign > 0 else 'falling'} with vctrl), flat at the starts",
          flush=True)
    # Flat at 0.30 and 0.33 V, so the first secant step lands far past 0.50 V
    def frequency(vctrl):
        return 3.25e9 * (1 + sign * 0.1 * np.tanh((vctrl - 0.46) / 0.03) + sign * 0.001 * vctrl)
    read, asked = counting(frequency)
    vctrl, found = phase.find_vctrl(read)
    assert abs(found / 3.25e9 - 1) < phase.TOLERANCE
    assert frequency(vctrl) == found
    assert vctrl == pytest.approx(0.46, abs=0.002)
    assert all(0.15 <= value <= 0.50 for value in asked)
    assert asked[:3] == [0.30, 0.33, 0.50]
    # Then the secant from 0.33 and 0.50 V overshoots the bracket, so the bracket is halved
    assert asked[3] == pytest.approx((0.33 + 0.50) / 2)


def test_find_vctrl_bisects_when_the_secant_stalls():
    print("convex frequency, where one-sided secant steps creep toward the target", flush=True)
    def frequency(vctrl):
        return 2.6e9 + 0.9e9 * ((vctrl - 0.15) / 0.35) ** 12
    read, asked = counting(frequency)
    vctrl, found = phase.find_vctrl(read)
    assert abs(found / 3.25e9 - 1) < phase.TOLERANCE
    assert len(asked) <= phase.VCTRL_TRIES
    assert all(0.15 <= value <= 0.50 for value in asked)
    brackets = [phase.bracket([(value, frequency(value)) for value in asked[:index]], 3.25e9)
                for index in range(3, len(asked))]
    halves = [(left + right) / 2 for (left, _), (right, _) in filter(None, brackets)]
    assert any(value == pytest.approx(half) for value, half in zip(asked[3:], halves))


@pytest.mark.parametrize("frequency", [lambda vctrl: 3.0e9 + 0.3e9 * vctrl, lambda vctrl: 3.6e9 - 0.3e9 * vctrl])
def test_find_vctrl_fails_when_the_target_is_not_bracketed(frequency):
    print("frequency that misses 3.25 GHz everywhere from 0.15 to 0.50 V", flush=True)
    read, asked = counting(frequency)
    with pytest.raises(phase.spice.SimulationError, match="not bracketed"):
        phase.find_vctrl(read)
    assert all(0.15 <= value <= 0.50 for value in asked)
    assert len(asked) == 3


def test_find_vctrl_fails_on_a_flat_frequency_or_too_few_tries():
    print("frequency that vctrl does not move, and a slow approach with three tries", flush=True)
    read, _ = counting(lambda vctrl: 3.1e9)
    with pytest.raises(phase.spice.SimulationError, match="does not move"):
        phase.find_vctrl(read)
    read, asked = counting(lambda vctrl: 2.6e9 + 2.0e9 * vctrl)
    with pytest.raises(phase.spice.SimulationError, match="in 3 runs"):
        phase.find_vctrl(read, tries=3, tolerance=0)
    assert len(asked) == 3


def test_find_vctrl_takes_a_secant_step_inside_the_first_bracket():
    print("linear frequency bracketed by the two starts: one secant step, no bisection", flush=True)
    read, asked = counting(lambda vctrl: 3.2382e9 + 1.3033e9 * (vctrl - 0.30))
    vctrl, found = phase.find_vctrl(read)
    assert asked == [0.30, 0.33, pytest.approx(0.30 + 0.0118 / 1.3033, abs=1e-6)]
    assert found == pytest.approx(3.25e9)


def test_bracket_picks_the_straddling_pair_in_either_order():
    print("readings 2.9, 3.1, 3.4 GHz at 0.2, 0.3, 0.4 V, given in two orders", flush=True)
    readings = [(0.2, 2.9e9), (0.4, 3.4e9), (0.3, 3.1e9)]
    assert phase.bracket(readings, 3.25e9) == ((0.3, 3.1e9), (0.4, 3.4e9))
    assert phase.bracket(readings[::-1], 3.25e9) == ((0.3, 3.1e9), (0.4, 3.4e9))
    assert phase.bracket(readings, 3.5e9) is None


def settling_gates(constants, cycles=28, offset=0.02, period=PERIOD):
    """Gate waveforms at 0.35 V that settle from offset with the given time constants, with a ripple each cycle."""
    t = np.arange(0, cycles * period, STEP)
    gates = [0.35 + offset * np.exp(-t / constant) + 0.05 * np.sin(2 * np.pi * t / period) for constant in constants]
    edges = np.arange(0, cycles * period, period)[1:]
    return t, gates, edges


@pytest.mark.parametrize("constants, cycles", [((0.4e-9, 0.25e-9), 40), ((0.25e-9, 0.4e-9), 40),
                                               ((1.5e-9, 1.5e-9), 70)])
def test_self_bias_time_constant_takes_the_slowest_gate(constants, cycles):
    print(f"gates settling with {constants[0] * 1e12:.0f} and {constants[1] * 1e12:.0f} ps", flush=True)
    t, gates, edges = settling_gates(constants, cycles=cycles)
    assert phase.self_bias_time_constant(t, gates, edges) == pytest.approx(max(constants), rel=0.05)


def test_self_bias_time_constant_refuses_gates_it_cannot_fit():
    print("gates that never move, a gate that drifts away, one gate, too few cycles, a NaN", flush=True)
    t, gates, edges = settling_gates((0.4e-9, 0.4e-9), offset=0)
    with pytest.raises(measure.MeasureError, match="too little"):
        phase.self_bias_time_constant(t, gates, edges)
    t, gates, edges = settling_gates((0.4e-9, -3e-9), offset=0.002)
    with pytest.raises(measure.MeasureError, match="still moves"):
        phase.self_bias_time_constant(t, gates, edges)
    t, gates, edges = settling_gates((0.4e-9, 0.4e-9))
    with pytest.raises(measure.MeasureError):
        phase.self_bias_time_constant(t, gates[:1], edges)
    with pytest.raises(measure.MeasureError):
        phase.self_bias_time_constant(t, gates, edges[:phase.CYCLES + 2])
    gates[1] = gates[1].copy()
    gates[1][100] = np.nan
    with pytest.raises(measure.MeasureError):
        phase.self_bias_time_constant(t, gates, edges)


@pytest.mark.parametrize("constant, expected", [(1e-9, 0.1e-12 * 0.0854 / 0.9146), (2e-9, 0.1e-12 * 0.2923 / 0.7077)])
def test_remaining_move_follows_the_time_constant(constant, expected):
    print(f"0.1 ps between windows 2.46 ns apart, time constant {constant * 1e9:g} ns", flush=True)
    window = 8 / 3.25e9
    assert phase.remaining_move(0.1e-12, window, constant) == pytest.approx(expected, rel=2e-3)
    assert phase.remaining_move(-0.1e-12, window, constant) == pytest.approx(expected, rel=2e-3)
    for bad in ((float("nan"), window, constant), (0.1e-12, 0, constant), (0.1e-12, window, -1e-9)):
        with pytest.raises(measure.MeasureError):
            phase.remaining_move(*bad)


def test_run_cycles_covers_the_start_and_the_settling():
    print("run length for 0.1, 0.5 and 2 ns time constants", flush=True)
    windows = 2 * phase.CYCLES
    assert phase.run_cycles(0.1e-9) == phase.START_CYCLES + windows
    assert phase.run_cycles(0.5e-9) == math.ceil(phase.SETTLE_TIME_CONSTANTS * 0.5e-9 * 3.25e9) + windows
    assert phase.run_cycles(2e-9) > phase.run_cycles(0.5e-9)
    with pytest.raises(measure.MeasureError):
        phase.run_cycles(0)


def test_check_settled_fails_a_run_with_a_slow_self_bias():
    print("ph3 moving 0.06 ps between windows: settled at a 0.3 ns time constant, not at 3 ns", flush=True)
    cycles = 2 * phase.CYCLES + 4
    switch = (cycles - phase.CYCLES - 1.5) * PERIOD
    t, waves = shifted_waves(lambda t: np.where(t < switch, 0.5e-12, 0.56e-12), cycles)
    named = {"time": t, **{f"v(ph{k})": wave for k, wave in enumerate(waves)}}
    result, points = phase.check_settled("run", named, LEVEL, 0.3e-9)
    assert result.late.errors[2] == pytest.approx(0.56e-12, abs=0.01e-12)
    assert points in (3076, 3077)
    with pytest.raises(measure.MeasureError, match="still to come"):
        phase.check_settled("run", named, LEVEL, 3e-9)


def test_spread_pools_every_spacing_and_names_the_worst_seed():
    print("two seeds of eight errors, the largest -1.2 ps in seed 2, then swapped", flush=True)
    first = np.array([0.3, -0.3, 0.2, -0.2, 0.1, -0.1, 0.4, -0.4]) * 1e-12
    second = np.array([1.2, -1.2, 0, 0, 0, 0, 0, 0]) * 1e-12
    sigma = np.sqrt((np.sum(first ** 2) + np.sum(second ** 2)) / 16)
    assert phase.spread({1: first, 2: second}) == (pytest.approx(sigma), pytest.approx(1.2e-12), 2)
    assert phase.spread({1: second, 2: first}) == (pytest.approx(sigma), pytest.approx(1.2e-12), 1)
    for bad in ({}, {1: first[:7]}, {1: np.full(8, np.nan)}):
        with pytest.raises(measure.MeasureError):
            phase.spread(bad)


def test_deck_goes_on_from_a_held_state_and_keeps_the_last_steps(tmp_path):
    print("settling deck that keeps every node over its last steps, then a deck held at its last voltages", flush=True)
    bench = FakeBench(tmp_path / "none.spice")
    stop = 4 / phase.TARGET
    lead = phase.deck(bench, 47, 0.314, stop=stop, level=0.15, step=phase.SETTLE_STEP, last=True)
    step = phase.SETTLE_STEP
    assert f"tran {step:.6g} {stop:.9g} {stop - 3 * step:.9g} {step:.6g}\nwrite {{raw}} all\n" in lead
    assert ".save" not in lead and ".ic v(r0)=0.15" in lead
    state = {f"xbuf{k}.gate": 0.33 + k * 1e-3 for k in range(8)} | {f"r{k}": 0.16 for k in range(8)}
    state |= {"vdd": 0.7, "ph3": 0.000123456789}
    held = phase.deck(bench, 47, 0.314, stop=18 / phase.TARGET, level=0.15, guess={"xbias.enb": 0.018}, state=state)
    lines = [line for line in held.splitlines() if line.startswith(".ic ")]
    assert sum(line.count("v(") for line in lines) == len(state) and all(line.count("v(") <= 8 for line in lines)
    assert ".nodeset" not in held and "v(r0)=0.15" not in held
    assert "v(xbuf7.gate)=0.337" in held and "v(ph3)=0.000123456789" in held
    assert f"tran {phase.STEP:.6g} {18 / phase.TARGET:.9g} 0 " in held and ".save v(ph0)" in held


def test_final_voltages_take_every_plain_node_at_the_last_point():
    print("a settling run's last point, with device-internal nodes and currents, then one without ph5", flush=True)
    waves = {f"v(ph{k})": np.array([0.0, 0.1 * k]) for k in range(8)}
    waves |= {f"v(r{k})": np.array([0.15, 0.16]) for k in range(8)}
    waves |= {"time": np.array([0.0, 1e-9]), "v(xbuf2.gate)": np.array([0.3, 0.331]),
              "v(n.xbuf0.nfirstn#di)": np.array([0.1, 0.1]), "i(vdd)": np.array([1e-3, 1e-3])}
    state = phase.final_voltages(waves)
    assert state["ph3"] == pytest.approx(0.3) and state["xbuf2.gate"] == pytest.approx(0.331)
    assert not {"time", "n.xbuf0.nfirstn#di", "i(vdd)"} & set(state) and len(state) == 17
    del waves["v(ph5)"]
    with pytest.raises(phase.spice.SimulationError):
        phase.final_voltages(waves)


class SettlingBench(FakeBench):
    """Keeps the decks it is asked to run, and hands back a settling run's last point, then eight phases."""

    def __init__(self, netlist):
        super().__init__(netlist)
        self.runs = []

    def run(self, name, body, stop=None, parents=()):
        self.runs.append((name, body, stop))
        if name.endswith("_settle"):
            waves = {f"v(ph{k})": np.array([0.0, 0.7 * (k % 2)]) for k in range(8)}
            waves |= {f"v(r{k})": np.array([0.15, 0.161]) for k in range(8)}
            return phase.spice.Result("", {}, waves | {"v(xbuf4.gate)": np.array([0.3, 0.3321])})
        t = np.arange(0, stop, phase.STEP)
        waves = [0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * (t - k * PERIOD / 8) / PERIOD)) for k in range(8)]
        return phase.spice.Result("", {}, {"time": t} | {f"v(ph{k})": wave for k, wave in enumerate(waves)})


def test_settled_run_settles_at_the_coarse_step_then_reads_at_its_own(tmp_path):
    print("a 22-cycle measured run: 4 cycles of settling, then 18 at the spacing step from the settled point",
          flush=True)
    bench = SettlingBench(tmp_path / "none.spice")
    result, points = phase.settled(bench, "trim0", 47, 0.314, 0.15, 22, 0.36e-9, code=0, guess={"xbias.enb": 0.018})
    (lead_name, lead, lead_stop), (name, body, stop) = bench.runs
    assert lead_name == "trim0_settle" and name == "trim0"
    assert lead_stop == pytest.approx(4 / phase.TARGET) and stop == pytest.approx(18 / phase.TARGET)
    assert f"tran {phase.SETTLE_STEP:.6g} " in lead and ".ic v(r0)=0.15" in lead and "v(xbias.enb)=0.018" in lead
    assert f"tran {phase.STEP:.6g} " in body and "v(xbuf4.gate)=0.3321" in body and "v(r7)=0.161" in body
    assert ".nodeset" not in body and "Vth7n th7n 0 0.7" in body and "Vth7n th7n 0 0.7" in lead
    assert result.late.err_max < 0.01e-12 and points >= phase.TIMING_POINTS
    with pytest.raises(measure.MeasureError, match="none to settle"):
        phase.settled(bench, "seed1", 47, 0.314, 0.15, 2 * phase.CYCLES + phase.SPARE_CYCLES, 0.36e-9)


def test_settled_run_whole_is_one_run_at_its_own_step(tmp_path):
    print("a 22-cycle trim run whole at the spacing step", flush=True)
    bench = SettlingBench(tmp_path / "none.spice")
    result, points = phase.settled(bench, "trim63", 47, 0.314, 0.15, 22, 0.36e-9, code=63, apart=False)
    ((name, body, stop),) = bench.runs
    assert name == "trim63" and stop == pytest.approx(22 / phase.TARGET)
    assert f"tran {phase.STEP:.6g} {22 / phase.TARGET:.9g} 0 " in body and ".ic v(r0)=0.15" in body
    assert "Vth7n th7n 0 0\n" in body and points >= phase.TIMING_POINTS and result.late.err_max < 0.01e-12
