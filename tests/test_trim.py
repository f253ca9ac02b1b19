"""Trim encoding and the trim sweep's reading"""

import pytest

from mpclk.benches import common


def test_reset_code_ties_the_four_low_cells_in():
    print("reset code 32", flush=True)
    assert common.trim_nets(common.TRIM_RESET) == "vdd vdd vdd 0 0 0 0 vdd vdd vdd"


def test_code_ends_and_the_carry_into_a_cell():
    print("codes 0, 63, 7 and 8", flush=True)
    assert common.trim_levels(0) == [True] * 10
    assert common.trim_levels(63) == [False] * 10
    # 7: every lsb in, no cell; 8: one cell in, every lsb out
    assert common.trim_levels(7) == [True] * 7 + [False] * 3
    assert common.trim_levels(8) == [True] * 6 + [False] + [True] * 3


def test_units_rise_by_one_a_code():
    print("switched units against code", flush=True)
    weights = [8] * 7 + [4, 2, 1]
    for code in range(64):
        units = sum(weight for weight, high in zip(weights, common.trim_levels(code)) if not high)
        assert units == code


def test_a_code_out_of_range_fails():
    print("codes -1, 64, 3.0 and None", flush=True)
    for code in (-1, 64, 3.0, None):
        with pytest.raises(ValueError):
            common.trim_levels(code)
