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
