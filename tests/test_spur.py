"""Spur bench measurements"""

import math

import numpy as np
import pytest

from mpclk import measure, spice
from mpclk.benches import spur

PERIOD = 4e-9


def show(label, value):
    print(f"  {label} = {value:.6g}")


def ripple(amplitudes, phases, cycles=12, mean=0.3, slope=0.0, start=1e-9, points=997):
    """A record of harmonics k = 1, 2, ... of 250 MHz, on an uneven grid, from 0 to past the window."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, points * (cycles + 2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= (start + (cycles + 1) * PERIOD) / time[-1]
    volts = mean + slope * time
    for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        volts = volts + amplitude * np.cos(2 * np.pi * k * (time - start) / PERIOD + phase)
    return time, volts


# Harmonic amplitude

def test_harmonic_of_known_amplitude_and_phase():
    time, volts = ripple([1e-3, 0.25e-3], [0.7, -1.1])
    amplitudes, phases, mean = spur.harmonics(time, volts, 1e-9, PERIOD, 8, 4, points=2000)
    show("a1_uv", amplitudes[0] * 1e6)
    show("a2_uv", amplitudes[1] * 1e6)
    # Peak amplitude, not the one-sided rms or the half-amplitude bin
    assert amplitudes[0] == pytest.approx(1e-3, rel=2e-3)
    assert amplitudes[1] == pytest.approx(0.25e-3, rel=5e-3)
    assert amplitudes[2] < 1e-6 and amplitudes[3] < 1e-6
    assert phases[0] == pytest.approx(0.7, abs=5e-3)
    assert phases[1] == pytest.approx(-1.1, abs=2e-2)
    assert mean == pytest.approx(0.3, abs=1e-6)


def test_harmonic_ignores_a_steady_drift():
    time, volts = ripple([0.2e-3], [0.0], slope=2e3)
    amplitudes, _, _ = spur.harmonics(time, volts, 1e-9, PERIOD, 8, 3, points=2000)
    show("a1_uv_with_drift", amplitudes[0] * 1e6)
    # 2 mV/us is 8 uV a period, which would leak 2.5 uV into the fundamental uncorrected
    assert amplitudes[0] == pytest.approx(0.2e-3, rel=2e-3)


def test_harmonic_window_must_be_whole_periods():
    time, volts = ripple([1e-3], [0.0])
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, volts, 1e-9, PERIOD, 7.5, 2)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, volts, 1e-9, PERIOD, 1, 2)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, volts, 1e-9, PERIOD, None, 2)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, volts, 1e-9, "4n", 8, 2)

    # A window of whole periods at a wrong period leaks: the reading falls well short
    amplitudes, _, _ = spur.harmonics(time, volts, 1e-9, PERIOD * 1.0625, 8, 2, points=2000)
    show("a1_uv_wrong_period", amplitudes[0] * 1e6)
    assert amplitudes[0] < 0.9e-3


def test_harmonic_refuses_missing_garbled_or_short_records():
    time, volts = ripple([1e-3], [0.0], cycles=4)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, volts, 1e-9, PERIOD, 8, 2)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(None, volts, 1e-9, PERIOD, 2, 2)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, volts[:-5], 1e-9, PERIOD, 2, 2)
    broken = volts.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, broken, 1e-9, PERIOD, 2, 2)
    with pytest.raises(measure.MeasureError):
        spur.harmonics(time, ["a"] * time.size, 1e-9, PERIOD, 2, 2)


# Narrow-band FM

def test_dbc_against_a_hand_value():
    # 1.2 GHz/V x 1 mV / (2 x 250 MHz) = 2.4e-3, -52.40 dBc
    value = spur.spur_dbc(1.2e9, 1e-3, 1)
    show("dbc", value)
    assert value == pytest.approx(-52.396, abs=1e-3)
    # The second harmonic has half the phase deviation
    assert spur.spur_dbc(1.2e9, 1e-3, 2) == pytest.approx(value - 20 * math.log10(2), abs=1e-9)
    # Ten times the amplitude is 20 dB more
    assert spur.spur_dbc(1.2e9, 1e-2, 1) == pytest.approx(value + 20, abs=1e-9)


def test_dbc_refuses_bad_input():
    for arguments in ((1.2e9, 0.0, 1), (1.2e9, -1e-3, 1), (0.0, 1e-3, 1), (1.2e9, math.nan, 1),
                      (1.2e9, 1e-3, 0), (1.2e9, 1e-3, 1.5), (None, 1e-3, 1), ("1.2e9", 1e-3, 1)):
        with pytest.raises(measure.MeasureError):
            spur.spur_dbc(*arguments)


# Worst harmonic

def test_worst_spur_in_both_orders():
    assert spur.worst_spur([(-60.0, 1), (-55.0, 2)]) == (-55.0, 2)
    assert spur.worst_spur([(-55.0, 2), (-60.0, 1)]) == (-55.0, 2)
    assert spur.worst_spur([(-70.0, 3), (-41.5, 1), (-80.0, 2)]) == (-41.5, 1)


def test_worst_spur_refuses_missing_or_garbled():
    with pytest.raises(measure.MeasureError):
        spur.worst_spur([])
    with pytest.raises(measure.MeasureError):
        spur.worst_spur([(math.nan, 1)])
    with pytest.raises(measure.MeasureError):
        spur.worst_spur([("loud", 1)])


# Pump on-time, balance and the steady-state check

def test_high_time_of_a_known_pulse():
    time = np.array([0.0, 1.0, 1.1, 1.35, 1.45, 4.0, 5.0, 5.1, 5.2, 5.3, 8.0]) * 1e-9
    volts = np.array([0, 0, 0.7, 0.7, 0, 0, 0, 0.7, 0.7, 0, 0])
    # Crossings of 0.35 at 1.05 and 1.40 ns, then 5.05 and 5.25 ns
    width = spur.high_time(time, volts, 0.35, 0.5e-9, 4.5e-9)
    show("width_ps", width * 1e12)
    assert width == pytest.approx(0.35e-9, rel=1e-9)
    assert spur.high_time(time, volts, 0.35, 0.5e-9, 7.5e-9) == pytest.approx(0.55e-9, rel=1e-9)
    # Starting inside a pulse counts its remainder
    assert spur.high_time(time, volts, 0.35, 1.2e-9, 4.5e-9) == pytest.approx(0.2e-9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        spur.high_time(time, volts, 0.35, 0.5e-9, 9e-9)


def test_balance_error_sign():
    # 200 uA: +1 fC at 10 ps late means the charge is zero at 5 ps late
    assert spur.balance_error([10e-12, 10e-12], [1e-15, 1e-15], 200e-6) == pytest.approx(5e-12)
    assert spur.balance_error([-2e-12], [-1e-15], 200e-6) == pytest.approx(3e-12)
    with pytest.raises(measure.MeasureError):
        spur.balance_error([1e-12], [], 200e-6)
    with pytest.raises(measure.MeasureError):
        spur.balance_error([1e-12], [1e-15], 0.0)


def test_periodic_difference_in_both_orders():
    assert spur.periodic_difference_db([-70.0, -80.0], [-70.5, -78.0]) == pytest.approx(2.0)
    assert spur.periodic_difference_db([-70.5, -78.0], [-70.0, -80.0]) == pytest.approx(2.0)
    # A harmonic far below the loudest is left out
    assert spur.periodic_difference_db([-70.0, -120.0], [-70.5, -110.0]) == pytest.approx(0.5)
    assert spur.periodic_difference_db([-70.5, -110.0], [-70.0, -120.0]) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        spur.periodic_difference_db([-70.0], [])
    with pytest.raises(measure.MeasureError):
        spur.periodic_difference_db([-70.0], [math.inf])


def test_leakage_ripple_against_a_hand_value():
    # 2 uA cancelled once a cycle: a 4 uA fundamental into 464 ohm is 1.856 mV
    assert spur.leakage_ripple(2e-6, 464.0 + 0j) == pytest.approx(1.856e-3)
    assert spur.leakage_ripple(-2e-6, 464.0) == pytest.approx(1.856e-3)


# Pump currents across the window

def write_pump_raw(path, names):
    vcp = np.linspace(0.15, 0.50, 36)
    columns = {"v(vcp)": vcp, "leakage": -1e-9 + 2e-9 * vcp, "upward": 200e-6 - 100e-6 * (vcp - 0.3),
               "down": 201e-6 + 0 * vcp}
    names = [name for name in columns if name in names]
    lines = ["Title: pump", "Plotname: DC transfer characteristic", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {vcp.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(vcp.size):
        lines.append(f" {point}\t" + "\n\t".join(f"{columns[name][point]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_pump_window_reads_the_sweep(tmp_path, capsys):
    write_pump_raw(tmp_path / "pump.raw", ("v(vcp)", "leakage", "upward", "down"))
    bench = spice.Bench(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, "tt", 0.7, 25, {})
    spur.pump_window(bench)
    line = capsys.readouterr().out
    print(f"  {line.strip()}")
    # -1 nA + 2 nA/V x 0.15 V = -0.7 nA; up 215 uA at 0.15 V and 180 uA at 0.50 V
    assert "0.15 V: leakage into vcp -0.700 nA, up 215.0 uA, down 201.0 uA" in line
    assert "0.50 V: leakage into vcp 0.000 nA, up 180.0 uA" in line


def test_pump_window_refuses_a_missing_vector(tmp_path):
    write_pump_raw(tmp_path / "pump.raw", ("v(vcp)", "leakage", "down"))
    bench = spice.Bench(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, "tt", 0.7, 25, {})
    with pytest.raises(spice.SimulationError):
        spur.pump_window(bench)
    with pytest.raises(spice.SimulationError):
        spur.pump_window(spice.Bench(tmp_path, tmp_path, tmp_path / "none", "tt", 0.7, 25, {}))
