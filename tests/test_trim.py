"""Trim encoding and the trim sweep's reading"""

import numpy as np
import pytest

from mpclk import measure
from mpclk.benches import common, trim_range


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


# Trim sweep reading

PERIOD = 1 / 3.25e9
VDD = 0.7


def square(time, rises, highs, edge=4e-12):
    """Linear-edged pulses rising at rises (50% points) and staying high for highs."""
    wave = np.zeros_like(time)
    for rise, high in zip(rises, highs):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def sweep_waves(duty_of, codes, starts, skew=None):
    """Eight phases whose duty in each slot is duty_of(phase, code); each phase late by k/8 of a cycle."""
    time = np.arange(0, starts[-1] + trim_range.SLOT_CYCLES * PERIOD, 0.5e-12)
    waves = {"time": time}
    cycles = int(time[-1] / PERIOD) + 1
    for k in range(8):
        rises = (np.arange(-1, cycles) + k / 8) * PERIOD
        slots = np.clip(np.searchsorted(starts, rises, side="right") - 1, 0, len(codes) - 1)
        highs = [duty_of(k, codes[slot]) * PERIOD for slot in slots]
        waves[f"v(ph{k})"] = square(time, rises, highs)
    return waves


def linear_duty(k, code):
    return 0.44 + 0.0019 * code + 0.001 * k


def test_sweep_reads_each_slot_duty_and_mean():
    print("synthetic sweep of codes 0 to 5, duty 44% + 0.19% a code + 0.1% a phase", flush=True)
    codes = np.arange(6)
    starts = trim_range.slot_starts(codes.size, PERIOD)
    sweep = trim_range.read_sweep(sweep_waves(linear_duty, codes, starts), codes, starts, PERIOD, VDD)
    expected = np.array([[linear_duty(k, code) for code in codes] for k in range(8)])
    assert np.allclose(sweep.duty, expected, atol=2e-4)
    # Symmetric linear edges: the mean level is the duty
    assert np.allclose(sweep.mean, expected, atol=2e-4)


def test_sweep_fails_on_a_missing_phase_or_a_flat_slot():
    print("sweep with ph3 missing, then with ph5 stuck low", flush=True)
    codes = np.arange(3)
    starts = trim_range.slot_starts(codes.size, PERIOD)
    waves = sweep_waves(linear_duty, codes, starts)
    del waves["v(ph3)"]
    with pytest.raises(measure.MeasureError):
        trim_range.read_sweep(waves, codes, starts, PERIOD, VDD)
    waves = sweep_waves(linear_duty, codes, starts)
    waves["v(ph5)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        trim_range.read_sweep(waves, codes, starts, PERIOD, VDD)
    with pytest.raises(measure.MeasureError):
        trim_range.read_sweep(sweep_waves(linear_duty, codes, starts), codes, starts[:2], PERIOD, VDD)


def table(step=0.0019):
    codes = np.arange(64)
    duty = np.array([0.44 + step * codes + 0.001 * k for k in range(8)])
    return trim_range.Sweep(codes, duty, duty.copy())


def test_summary_of_a_linear_trim():
    print("summary of a linear 0.19% trim", flush=True)
    found = trim_range.summarise(table())
    assert found.low == (pytest.approx(0.447), "ph7 code 0")
    assert found.high == (pytest.approx(0.44 + 0.0019 * 63), "ph0 code 63")
    assert found.centre == (pytest.approx(0.44 + 0.0019 * 32 + 0.007 - 0.5), "ph7 code 32")
    assert found.step[0] == pytest.approx(0.0019) and found.least_step[0] == pytest.approx(0.0019)
    assert found.offset[0] == pytest.approx(0)


def test_summary_picks_the_worst_in_either_order():
    print("one long step and one mean offset, placed on ph2 then on ph6", flush=True)
    for first, second in ((2, 6), (6, 2)):
        sweep = table()
        sweep.duty[first, 41:] += 0.003
        sweep.mean[first, 41:] += 0.003
        sweep.mean[second, 10] -= 0.0006
        sweep.mean[first, 20] += 0.0004
        found = trim_range.summarise(sweep)
        assert found.step == (pytest.approx(0.0049), f"ph{first} code 40 to 41")
        assert found.offset == (pytest.approx(-0.0006), f"ph{second} code 10")


def test_summary_finds_a_step_back():
    print("code 24 of ph4 lower than code 23", flush=True)
    sweep = table()
    sweep.duty[4, 24] = sweep.mean[4, 24] = sweep.duty[4, 23] - 0.0005
    found = trim_range.summarise(sweep)
    assert found.least_step == (pytest.approx(-0.0005), "ph4 code 23 to 24")
    assert found.step[0] > 0.0019


def test_summary_refuses_garbled_sweeps():
    print("sweeps with a gap in the codes, no reset code, a NaN, a short table", flush=True)
    sweep = table()
    with pytest.raises(measure.MeasureError):
        trim_range.summarise(trim_range.Sweep(np.delete(sweep.codes, 5), sweep.duty[:, 1:], sweep.mean[:, 1:]))
    with pytest.raises(measure.MeasureError):
        trim_range.summarise(trim_range.Sweep(sweep.codes[:20], sweep.duty[:, :20], sweep.mean[:, :20]))
    broken = table()
    broken.mean[3, 7] = np.nan
    with pytest.raises(measure.MeasureError):
        trim_range.summarise(broken)
    with pytest.raises(measure.MeasureError):
        trim_range.summarise(trim_range.Sweep(sweep.codes, sweep.duty[:7], sweep.mean[:7]))
