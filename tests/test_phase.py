"""Known answers for the phase bench's reductions"""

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
    print("deck for seed 3 at band 47 and trim 16, then trim 0 and 31", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((phase.spice.ROOT / f"analog/{cell}.sp").read_text()
                             for cell in ("bias", "vcotail", "delaycell", "phbuf")))
    text = phase.deck(FakeBench(cells), 47, 0.314, seed=3, varied=phase.SOURCES["all"])
    assert "xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring_s3_xring" in text
    assert ".subckt delaycell_s3_xring_x4 " in text
    assert all(f" phbuf_s3_xbuf{k}\n" in text and f" divload_s3_xtap{k}\n" in text for k in range(8))
    assert " vcotail\n" in text and " bias\n" in text
    assert "Vtrim4 trim4 0 0.7" in text and "Vtrim0 trim0 0 0\n" in text
    assert "Vband5 band5 0 0.7" in text and "Vband4 band4 0 0\n" in text
    assert "Vctrl vctrl 0 0.314000" in text
    nominal = phase.deck(FakeBench(cells), 47, 0.314, code=0)
    assert "delvtrand" not in nominal and "Vtrim4 trim4 0 0\n" in nominal
    assert "Vtrim0 trim0 0 0.7" in phase.deck(FakeBench(cells), 47, 0.314, code=31)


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
    assert ".nodeset v(xbias.enb)=0\n" in held and "v(r4)=0.4" not in held
    free = phase.deck(FakeBench(cells), 47, 0.314)
    assert ".ic" not in free and ".nodeset v(xbias.enb)=0\n" in free and "v(r0)=" not in free
    assert "write {raw} " + " ".join(f"v(ph{k})" for k in range(8)) + " " in held
    assert all(f"v(r{k})" in held.split("write {raw}")[1] for k in range(8))


class PointBench(FakeBench):
    """Hands back a made-up operating point instead of running ngspice."""

    def __init__(self, netlist, waves):
        super().__init__(netlist)
        self.waves = waves

    def run(self, name, body, stop=None, parents=()):
        assert "op\nwrite {raw} all" in body and "tran " not in body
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


def test_nominal_point_refuses_a_short_point(tmp_path):
    print("an operating point without the buffers' nodes", flush=True)
    cells = tmp_path / "cells.spice"
    cells.write_text((phase.spice.ROOT / "analog/phbuf.sp").read_text())
    waves = {"v(xbias.enb)": np.array([0.018]), "v(vring)": np.array([0.37])}
    with pytest.raises(phase.spice.SimulationError):
        phase.nominal_point(PointBench(cells, waves), 47, 0.314)


@pytest.mark.parametrize("cycles", [phase.TUNE_CYCLES, phase.NOMINAL_CYCLES, phase.SEED_CYCLES, 36, 40])
def test_deck_stops_no_earlier_than_the_bench_checks(tmp_path, cycles):
    print(f"tran stop for {cycles} cycles of 3.25 GHz", flush=True)
    stop = cycles / phase.TARGET
    text = phase.deck(FakeBench(tmp_path / "none.spice"), 47, 0.314, stop=stop, level=0.15)
    written = float(text.split("\ntran ")[1].split()[1])
    assert written >= stop * (1 - 1e-6)
    assert written == pytest.approx(stop, rel=1e-6)
