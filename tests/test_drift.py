"""Drift bench"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mpclk import spice  # noqa: E402
from mpclk.benches import drift  # noqa: E402
from mpclk.benches.slots import EDGE, SETTLE, SLOT  # noqa: E402


def test_first_group_is_not_repeated():
    print("ordering the first group of a run")
    assert drift.sequence({(16, 0.3), (0, 0.3), (127, 0.3)}, None) == [(0, 0.3), (16, 0.3), (127, 0.3)]


def test_present_level_first_and_each_change_repeated():
    print("ordering a group after slots at 0.3 V")
    order = drift.sequence({(40, 0.5), (40, 0.15), (44, 0.15), (44, 0.3), (40, 0.3)}, 0.3)
    assert order == [(40, 0.3), (44, 0.3), (40, 0.15), (40, 0.15), (44, 0.15), (40, 0.5), (40, 0.5)]


def test_a_new_level_repeats_its_first_slot():
    print("ordering a group at a new level")
    assert drift.sequence({(8, 0.5), (9, 0.5)}, 0.3) == [(8, 0.5), (8, 0.5), (9, 0.5)]


def test_slots_start_a_gap_after_the_last_span():
    print("placing the third slot")
    assert drift.slot_start(0) == drift.START
    assert drift.slot_start(2) == pytest.approx(drift.START + 2 * (SLOT + drift.GAP))
    # The pause at the first point past a span comes before the next change at the largest step
    assert drift.GAP > max(step for step, _, _ in drift.ATTEMPTS)


def test_corners_hold_each_level_from_its_slot():
    print("source corners for three slots")
    start = drift.slot_start(2)
    assert drift.corners([0.0, 0.0, 0.7]) == f"0 0 {start:.6g} 0 {start + EDGE:.6g} 0.7"
    assert drift.corners([0.3, 0.3]) == "0 0.3"


def test_source_levels_follow_the_band_bits():
    print("band bits of codes 5 and 64")
    levels = drift.source_levels(0.7, [(5, 0.3), (64, 0.15)])
    assert levels["vband0"] == [0.7, 0.0]
    assert levels["vband2"] == [0.7, 0.0]
    assert levels["vband6"] == [0.0, 0.7]
    assert levels["vctrl"] == [0.3, 0.15]


def test_points_a_cycle_in_a_span():
    print("points a cycle at a 4 ps step and 2.5 GHz")
    time = np.arange(0, drift.slot_start(1), 4e-12)
    assert drift.slot_points(time, drift.START, 2.5e9) == pytest.approx(100, abs=1)
    assert (SLOT - SETTLE) * 2.5e9 == pytest.approx(1.25)


def test_a_stall_is_seen_in_the_output():
    print("checking ngspice output")
    drift.Transient.check("tran simulation interrupted\n")
    with pytest.raises(drift.Stalled):
        drift.Transient.check("doAnalyses: TRAN:  Timestep too small; time = 3e-9\n")


def test_hold_voltage_between_points():
    print("vctrl for 3.0 GHz between 2.8 and 3.2 GHz")
    assert drift.hold_voltage([0.15, 0.3, 0.5], [2.8e9, 3.0e9, 3.2e9], 3.1e9) == pytest.approx(0.4)
    with pytest.raises(spice.SimulationError):
        drift.hold_voltage([0.15, 0.3, 0.5], [2.8e9, 2.7e9, 3.2e9], 3.0e9)


def test_a_fast_slot_shortens_the_step():
    print("step for 7 GHz from 4 ps")
    scale = drift.shorter(4e-12, 7e9)
    assert 1 / (4e-12 * scale * 7e9) == pytest.approx(drift.LEAST_POINTS * 1.02)


def test_an_unshortened_step_is_kept_exactly():
    print("steps of the attempts at full scale")
    transient = drift.Transient.__new__(drift.Transient)
    transient.scale = 1.0
    for attempt, (step, _, _) in enumerate(drift.ATTEMPTS):
        transient.attempt = attempt
        assert transient.step() == step
