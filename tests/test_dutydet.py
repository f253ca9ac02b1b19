"""Duty detector threshold search and figures"""

import pytest

from mpclk import measure
from mpclk.benches import dutydet
from mpclk.benches.dutydet import Threshold

SPAN = (-0.02, 0.02)
RESOLUTION = 0.1e-3


class Comparator:
    """Fake detector: phase k flips at centre + k * step (+ offset in chop 1), up and down hysteresis / 2 apart."""

    def __init__(self, centre, hysteresis, step=0.0, chop_offset=0.0):
        self.centre, self.hysteresis, self.step, self.chop_offset = centre, hysteresis, step, chop_offset
        self.calls = []

    def flip(self, phase, chop, approach):
        level = self.centre + phase * self.step + (self.chop_offset if chop else 0.0)
        return level + self.hysteresis / 2 if approach < 0 else level - self.hysteresis / 2

    def __call__(self, phase, chop, level, approach):
        self.calls.append((phase, chop, level, approach))
        return level > self.flip(phase, chop, approach)


@pytest.mark.parametrize("centre,hysteresis", [(3.2e-3, 1.5e-3), (-7.7e-3, 0.4e-3), (0.05e-3, -0.6e-3)])
def test_flip_from_both_sides(centre, hysteresis):
    print(f"centre {centre * 1e3:+.2f} mV, hysteresis {hysteresis * 1e3:+.2f} mV")
    fake = Comparator(centre, hysteresis)
    found = dutydet.search(fake, SPAN, RESOLUTION, [(0, 0)])[(0, 0)]
    assert found.up == pytest.approx(centre + hysteresis / 2, abs=RESOLUTION / 2)
    assert found.down == pytest.approx(centre - hysteresis / 2, abs=RESOLUTION / 2)
    assert found.hysteresis == pytest.approx(hysteresis, abs=RESOLUTION)
    # Approached from below, every run started from the 'below' side
    assert {approach for *_, approach in fake.calls} == {-1, 1}


@pytest.mark.parametrize("order", [1, -1])
def test_both_orders_of_combinations(order):
    combos = dutydet.all_combos()[::order]
    fake = Comparator(2.0e-3, 0.8e-3, step=0.3e-3, chop_offset=-5.0e-3)
    found = dutydet.search(fake, SPAN, RESOLUTION, combos)
    assert list(found) == combos
    for (phase, chop), threshold in found.items():
        assert threshold.up == pytest.approx(fake.flip(phase, chop, -1), abs=RESOLUTION / 2)
        assert threshold.down == pytest.approx(fake.flip(phase, chop, +1), abs=RESOLUTION / 2)


def test_later_phases_start_near_the_first():
    fake = Comparator(4.0e-3, 0.0, step=0.02e-3)
    dutydet.search(fake, SPAN, RESOLUTION, [(0, 0), (1, 0)])
    later = [call for call in fake.calls if call[0] == 1]
    assert len(later) <= 8
    assert all(abs(level - 4.0e-3) < 1e-3 for _, _, level, _ in later)


def test_guess_far_off_widens_to_the_flip():
    fake = Comparator(-15.0e-3, 0.2e-3)
    found = dutydet.search(fake, SPAN, RESOLUTION, [(0, 0)], guess=12.0e-3)[(0, 0)]
    assert found.centre == pytest.approx(-15.0e-3, abs=RESOLUTION / 2)


@pytest.mark.parametrize("centre", [25e-3, -25e-3])
def test_flip_outside_the_span_fails(centre):
    with pytest.raises(measure.MeasureError, match="span"):
        dutydet.search(Comparator(centre, 0.0), SPAN, RESOLUTION, [(0, 0)])


def test_flip_outside_the_span_fails_from_a_guess():
    with pytest.raises(measure.MeasureError, match="span"):
        dutydet.search(Comparator(30e-3, 0.0), SPAN, RESOLUTION, [(0, 0)], guess=1e-3)


def test_decisions_not_monotonic_fail():
    # Reads below again in a window just above the flip, as a comparator that misfires would
    def erratic(phase, chop, level, approach):
        return level > 5e-3 and not 5.2e-3 < level < 5.35e-3

    with pytest.raises(measure.MeasureError, match="monotonic"):
        dutydet.search(erratic, SPAN, RESOLUTION, [(0, 0)])


def test_inverted_comparator_fails():
    with pytest.raises(measure.MeasureError):
        dutydet.search(lambda phase, chop, level, approach: level < 1e-3, SPAN, RESOLUTION, [(0, 0)])


@pytest.mark.parametrize("span,resolution", [((0.01, -0.01), 1e-4), ((-0.01, 0.01), 0.0), ((float("nan"), 0.01), 1e-4)])
def test_unusable_span_fails(span, resolution):
    with pytest.raises(measure.MeasureError):
        dutydet.search(Comparator(0.0, 0.0), span, resolution, [(0, 0)])


def circuit(offset_mv, hysteresis_mv, worst_phase=3):
    """Thresholds of eight phases: chop 0 centres at +5 mV + offset, chop 1 at -5 mV + offset (offset after the chop
    as given on one phase, 0.1 mV elsewhere), hysteresis as given on one phase, 0.05 mV elsewhere."""
    found = {}
    for phase in range(8):
        offset = offset_mv if phase == worst_phase else 0.1
        hysteresis = hysteresis_mv if phase == worst_phase else 0.05
        for chop, centre in ((0, 5.0 + offset), (1, -5.0 + offset)):
            found[(phase, chop)] = Threshold((centre + hysteresis / 2) * 1e-3, (centre - hysteresis / 2) * 1e-3)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_figures_worst_over_circuits(order):
    results = [("seed 1", circuit(0.4, 0.2)), ("seed 2", circuit(-0.9, 0.7, worst_phase=6))]
    (offset, where), (hysteresis, where_hysteresis) = dutydet.worst_figures(dict(results[::order]))
    assert offset == pytest.approx(0.9)
    assert where == "seed 2 ph6"
    assert hysteresis == pytest.approx(0.7)
    assert where_hysteresis.startswith("seed 2 ph6")


@pytest.mark.parametrize("order", [1, -1])
def test_figures_worst_from_different_circuits(order):
    results = [("seed 4", circuit(0.3, 0.45)), ("seed 5", circuit(0.6, 0.1))]
    (offset, where), (hysteresis, where_hysteresis) = dutydet.worst_figures(dict(results[::order]))
    assert (offset, where) == (pytest.approx(0.6), "seed 5 ph3")
    assert hysteresis == pytest.approx(0.45)
    assert where_hysteresis.startswith("seed 4 ph3")


def test_offset_is_the_mean_of_the_chop_states():
    found = {(0, 0): Threshold(6.2e-3, 5.8e-3), (0, 1): Threshold(-3.9e-3, -4.1e-3)}
    assert dutydet.offsets(found)[0] == pytest.approx(1.0e-3)


def test_missing_chop_state_fails():
    with pytest.raises(measure.MeasureError):
        dutydet.offsets({(0, 0): Threshold(1e-3, 1e-3)})


def test_no_circuits_fail():
    with pytest.raises(measure.MeasureError):
        dutydet.worst_figures({})
