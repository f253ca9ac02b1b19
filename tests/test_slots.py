"""Slot order of the oscillator benches"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mpclk.benches.slots import by_level, pwl  # noqa: E402


def test_levels_are_grouped_and_the_slot_after_a_change_repeats():
    print("grouping four slots over two levels")
    order = by_level([(3, 0.5), (0, 0.15), (3, 0.15), (0, 0.5)])
    assert order == [(0, 0.15), (3, 0.15), (0, 0.5), (0, 0.5), (3, 0.5)]


def test_one_level_gives_no_repeat():
    print("grouping three slots at one level")
    assert by_level({(7, 0.3), (2, 0.3), (5, 0.3)}) == [(2, 0.3), (5, 0.3), (7, 0.3)]


def test_control_voltage_changes_once():
    print("counting the vctrl steps of a grouped run")
    order = by_level([(code, level) for code in range(4) for level in (0.15, 0.5)])
    # four slots at 0.15 V from 1 ns, 0.8 ns each, then one step with its 20 ps edge
    assert pwl([level for _, level in order], 1e-9) == "pwl(0 0.15 4.2e-09 0.15 4.22e-09 0.5)"
