"""Linear loop model and behavioural loop measurements"""

import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from mpclk import behave
from mpclk.loop import (Loop, bw_mhz, crossover, impedance, phase_step, pm_deg,
                        step_figures, worst_pm)

ROOT = Path(__file__).resolve().parent.parent


def show(label, value):
    print(f"  {label} = {value:.6g}")


# Hand-computable loops

def test_resistive_filter_is_pure_integrator():
    loop = Loop(c1=math.inf, c2=0.0, r3=0.0, c3=0.0, td=0.0)
    expected = 200e-6 * 2.5e3 * 1.2e9 / (2 * math.pi * 12)
    show("bw_mhz", bw_mhz(loop))
    assert bw_mhz(loop) == pytest.approx(expected / 1e6, rel=1e-6)
    assert pm_deg(loop) == pytest.approx(90.0, abs=1e-6)


def test_pure_integrator_delay_costs_phase():
    loop = Loop(c1=math.inf, c2=0.0, r3=0.0, c3=0.0, td=2e-9)
    crossing = crossover(loop)
    show("pm_deg", pm_deg(loop))
    assert pm_deg(loop) == pytest.approx(90.0 - 360.0 * crossing * 2e-9, abs=1e-6)


def test_second_order_type_two_closed_form():
    loop = Loop(c2=0.0, r3=0.0, c3=0.0, td=0.0)
    gain = 200e-6 * 1.2e9 / 12 / 47e-12
    tau = 2.5e3 * 47e-12
    square = (gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2
    omega = math.sqrt(square)
    show("bw_mhz", bw_mhz(loop))
    assert bw_mhz(loop) == pytest.approx(omega / (2 * math.pi) / 1e6, rel=1e-6)
    assert pm_deg(loop) == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)


def test_first_order_step_decays_with_crossover():
    loop = Loop(c1=1.0, c2=0.0, r3=0.0, c3=0.0, td=0.0)
    omega = 2 * math.pi * crossover(loop)
    time, error, _ = phase_step(loop, 100e-12, 5 / omega, points=4000)
    at = np.interp(1 / omega, time, error)
    show("error_at_tau_ps", at * 1e12)
    assert at == pytest.approx(-100e-12 / math.e, rel=0.02)


# Architecture figures

def test_bandwidth_and_margin_at_typical():
    loop = Loop()
    show("bw_mhz", bw_mhz(loop))
    show("pm_deg", pm_deg(loop))
    assert bw_mhz(loop) == pytest.approx(7.9, abs=0.5)
    assert pm_deg(loop) == pytest.approx(66.1, abs=1.0)


def test_margin_with_vring_pole_at_typical():
    show("pm_deg", pm_deg(Loop(fpole=300e6)))
    assert pm_deg(Loop(fpole=300e6)) == pytest.approx(64.6, abs=1.0)


def test_filter_impedance_at_reference():
    value = abs(impedance(Loop(), 250e6)[()])
    show("ohm", value)
    assert value == pytest.approx(464, abs=5)


@pytest.mark.parametrize("pole, expected", [(None, 59.7), (300e6, 57.5)])
def test_worst_margin_over_spreads(pole, expected):
    margin, case = worst_pm(Loop(fpole=pole))
    show("worst_pm_deg", margin)
    assert margin == pytest.approx(expected, abs=1.0)
    assert (case.n, case.kvco, case.rscale, case.cscale) == (10, 1.5e9, 1.2, 1.2)


def test_worst_margin_picks_least_in_either_order():
    loop = Loop()
    forward, _ = worst_pm(loop, n_values=(10, 13), kvco_range=(0.9e9, 1.5e9))
    backward, _ = worst_pm(loop, n_values=(13, 10), kvco_range=(1.5e9, 0.9e9))
    low = pm_deg(replace(loop, n=10, kvco=1.5e9, rscale=1.2, cscale=1.2))
    high = pm_deg(replace(loop, n=13, kvco=0.9e9, rscale=0.8, cscale=0.8))
    assert low < high
    assert forward == pytest.approx(low) and backward == pytest.approx(low)


def test_pump_bias_doubled_moves_bandwidth():
    ratio = bw_mhz(Loop(icp=400e-6)) / bw_mhz(Loop())
    show("ratio", ratio)
    assert ratio > 1.5


def test_linear_phase_step_figures():
    peak, settle = step_figures(Loop(n=13))
    show("peak_dev_mhz", peak / 1e6)
    show("settle_ns", settle * 1e9)
    assert 5e6 < peak < 30e6
    assert 50e-9 < settle < 1e-6


# Garbled and missing inputs

@pytest.mark.parametrize("change", [
    {"kvco": -1.2e9}, {"kvco": float("nan")}, {"icp": 0.0}, {"r1": float("inf")},
    {"c2": -1e-12}, {"n": 12.5}, {"n": 0}, {"fpole": 0.0}, {"fpole": float("inf")},
    {"td": -1e-9},
])
def test_bad_value_is_refused(change):
    with pytest.raises(ValueError):
        Loop(**change)


@pytest.mark.parametrize("change", [{"icp": None}, {"r1": "2.5k"}, {"fpole": "300M"},
                                    {"kvco": True}])
def test_missing_or_garbled_type_is_refused(change):
    with pytest.raises(TypeError):
        Loop(**change)


@pytest.mark.parametrize("frequency", [[], [float("nan")], [-1.0], [0.0]])
def test_bad_frequency_is_refused(frequency):
    with pytest.raises(ValueError):
        impedance(Loop(), frequency)


def test_no_crossing_is_refused():
    with pytest.raises(ValueError):
        crossover(Loop(), fmin=1e9, fmax=1e10)


# Behavioural loop measurements

def test_phase_error_sign_and_one_shifted_edge():
    ref = 4e-9 * np.arange(1, 11)
    fb = ref + 3e-12
    fb[4] = ref[4] - 7e-12
    errors = behave.phase_errors(ref, fb)
    assert errors[0] == pytest.approx(3e-12) and errors[4] == pytest.approx(-7e-12)
    swapped = behave.phase_errors(fb, ref)
    assert swapped[0] == pytest.approx(-3e-12) and swapped[4] == pytest.approx(7e-12)


def test_phase_error_refuses_missing_edge():
    ref = 4e-9 * np.arange(1, 11)
    with pytest.raises(ValueError):
        behave.phase_errors(ref, np.delete(ref, 5) + 1e-12)
    with pytest.raises(ValueError):
        behave.phase_errors(ref, [])


def locked_edges(n=13, cycles=120, error=1e-12, ratio=1.0):
    ref = 4e-9 * np.arange(1, cycles + 1)
    fb = ref[0] + 4e-9 * ratio * np.arange(cycles) + error
    return ref, fb


def test_lock_needs_phase_and_frequency():
    ref, fb = locked_edges()
    errors = behave.phase_errors(ref, fb)
    assert behave.is_locked(ref, errors, fb, 13, ref[-1] + 1e-9)

    late = errors.copy()
    late[-10] = 6e-12
    assert not behave.is_locked(ref, late, fb, 13, ref[-1] + 1e-9)

    ref, fb = locked_edges(cycles=60, ratio=1.002)
    errors = np.zeros_like(ref)
    assert not behave.is_locked(ref, errors, fb, 13, ref[-1] + 1e-9)


def test_lock_refuses_short_record():
    ref, fb = locked_edges(cycles=30)
    with pytest.raises(ValueError):
        behave.is_locked(ref, np.zeros_like(ref), fb, 13, ref[-1] + 1e-9)


def test_settling_time_known_answer():
    ref = 4e-9 * np.arange(200)
    errors = np.where(ref < 400e-9, 20e-12, 1e-12)
    assert behave.settling_time(ref, errors, 100e-9, 1e-6) == pytest.approx(300e-9)


def test_settling_time_refuses_unsettled():
    ref = 4e-9 * np.arange(200)
    errors = np.full_like(ref, 20e-12)
    with pytest.raises(ValueError):
        behave.settling_time(ref, errors, 0.0, 1e-6)


@pytest.mark.parametrize("first, second", [(3e-12, -5e-12), (-5e-12, 3e-12)])
def test_peak_deviation_picks_larger_in_either_order(first, second):
    period = 4e-9
    intervals = np.full(40, period)
    intervals[10] += first
    intervals[25] += second
    fb = np.concatenate([[0.0], np.cumsum(intervals)])
    peak = behave.peak_deviation(fb, 13, 0.0)
    expected = 13 / (period - 5e-12) - 13 / period
    assert peak == pytest.approx(expected, rel=1e-6)


def test_flags_counted_at_mid_cycle():
    ref = 4e-9 * np.arange(1, 11)
    time = np.linspace(0.0, 50e-9, 50001)
    late = ((time >= ref[2]) & (time < ref[2] + 4e-9)).astype(float)
    early = ((time >= ref[6]) & (time < ref[6] + 8e-9)).astype(float)
    assert behave.flags_set(time, late, early, ref) == 3


# Behavioural loop against the linear model

@pytest.mark.parametrize("n", [12, 13])
def test_behavioural_loop_locks_and_agrees(n, tmp_path):
    for tool in ("ngspice", "openvaf"):
        assert shutil.which(tool), f"{tool} is not installed, so the behavioural loop can't run"
    netlist = ROOT / "analog/lpf.sp"
    assert netlist.exists(), "analog/lpf.sp is missing"
    settings = behave.Settings(n=n)
    bench = behave.hand_bench(settings, tmp_path, netlist)
    figures = behave.analyse(settings, behave.run(settings, bench))
    for name, value in figures.items():
        show(name, value)
    assert figures["lock"] == 1 and figures["relock"] == 1
    assert figures["flags_in_lock"] == 0
    assert abs(figures["initial_error_ps"]) >= 100

    peak, settle = step_figures(Loop(n=n), step_s=settings.step_s)
    assert abs(figures["peak_dev_mhz"]) == pytest.approx(peak / 1e6, rel=0.2)
    assert figures["settle_ns"] == pytest.approx(settle * 1e9, rel=0.2)
