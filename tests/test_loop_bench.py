"""Loop bench measurements"""

import math
import shutil
import subprocess
import re

import numpy as np
import pytest

from mpclk import measure
from mpclk.benches import loop

PERIOD = 4e-9
N = 13


def show(label, value):
    print(f"  {label} = {value:.6g}")


def decaying_loop(step=100e-12, tau=40e-9, offset=0.0, cycles=150, start=10e-9):
    """Reference edges and fb edges whose error decays from step to offset with time constant tau."""
    ref = start + PERIOD * np.arange(cycles)
    errors = offset + (step - offset) * np.exp(-(ref - ref[0]) / tau)
    return ref, ref + errors, errors


# Edge pairing

def test_pairing_takes_the_nearest_reference_edge():
    ref = PERIOD * np.arange(5)
    fb = np.array([0.3e-9, 4.0e-9 - 0.2e-9, 12.1e-9])
    nearest, errors = measure.pair_edges(ref, fb)
    show("errors_ps", errors[1] * 1e12)
    assert np.allclose(nearest, [0.0, 4e-9, 12e-9])
    assert np.allclose(errors, [0.3e-9, -0.2e-9, 0.1e-9])


def test_pairing_refuses_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.pair_edges([4e-9, 0.0], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.pair_edges([0.0, 4e-9], [])


# Divide count

def test_count_of_thirteen_and_one_missed_edge():
    clock = 0.1e-9 + np.arange(200) * PERIOD / N
    fb = clock[[5, 18, 31, 44]] + 50e-12
    assert list(loop.divide_counts(clock, fb)) == [13, 13, 13]
    fb = clock[[5, 18, 30, 44]] + 50e-12
    counts = loop.divide_counts(clock, fb)
    print(f"  counts with a short cycle = {list(counts)}")
    assert list(counts) == [13, 12, 14]


def test_count_refuses_clock_that_does_not_span():
    clock = np.arange(10) * 0.3e-9
    with pytest.raises(measure.MeasureError):
        loop.divide_counts(clock, [0.5e-9, 4.5e-9])


# Filter charge

def test_charge_of_a_known_step_on_each_node():
    time = np.linspace(0, 10e-9, 1001)
    step = (time > 5e-9).astype(float)
    nodes = [(0.3 + 1e-3 * step, 47e-12), (0.3 + 2e-3 * step, 0.7e-12), (0.3 + 0 * step, 0.2e-12)]
    charge = loop.filter_charge(time, nodes, [2e-9, 4e-9, 8e-9])
    expected = 47e-12 * 1e-3 + 0.7e-12 * 2e-3
    show("charge_fc", charge[1] * 1e15)
    assert charge[0] == pytest.approx(0.0, abs=1e-20)
    assert charge[1] == pytest.approx(expected, rel=1e-9)


def test_charge_sign_follows_the_voltage():
    time = np.linspace(0, 10e-9, 101)
    falling = 0.3 - 1e-3 * time / 10e-9
    charge = loop.filter_charge(time, [(falling, 1e-12)], [0.0, 10e-9])
    assert charge[0] == pytest.approx(-1e-15, rel=1e-9)


def test_charge_refuses_missing_or_outside_samples():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop.filter_charge(time, [], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        loop.filter_charge(time, [(np.zeros(11), 1e-12)], [1e-9, 20e-9])
    with pytest.raises(measure.MeasureError):
        loop.filter_charge(time, [(np.zeros(10), 1e-12)], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        loop.filter_charge(time, [(np.zeros(11), -1e-12)], [1e-9, 2e-9])


# Correction sign

def test_fb_late_needs_charge_up_and_vctrl_up():
    assert loop.correction_sign(40e-12, 8e-15, 1e-4, 200e-6) == 1
    assert loop.correction_sign(40e-12, -8e-15, -1e-4, 200e-6) == 0
    assert loop.correction_sign(40e-12, 8e-15, -1e-4, 200e-6) == 0


def test_fb_early_needs_charge_down():
    assert loop.correction_sign(-40e-12, -8e-15, -1e-4, 200e-6) == 1
    assert loop.correction_sign(-40e-12, 8e-15, 1e-4, 200e-6) == 0


def test_a_pump_at_half_its_charge_passes_and_at_a_tenth_fails():
    # 200 uA for 40 ps is 8 fC
    assert loop.correction_sign(40e-12, 4e-15, 1e-4, 200e-6) == 1
    assert loop.correction_sign(40e-12, 0.8e-15, 1e-4, 200e-6) == 0


def test_correction_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        loop.correction_sign(0.0, 8e-15, 1e-4, 200e-6)
    with pytest.raises(measure.MeasureError):
        loop.correction_sign(40e-12, math.nan, 1e-4, 200e-6)


# Step response

def test_settling_of_an_exponential_decay():
    tau = 40e-9
    ref, fb, _ = decaying_loop(tau=tau)
    peak, settle = loop.step_response(ref, fb, N, ref[0], 0.0)
    # the error falls to 5 ps at tau ln(20), interpolated between the cycles around it
    show("settle_ns", settle * 1e9)
    assert settle == pytest.approx(tau * math.log(20), abs=0.2e-9)


def test_settling_is_to_the_final_value_not_to_zero():
    tau = 40e-9
    ref, fb, _ = decaying_loop(step=100e-12, tau=tau, offset=-20e-12)
    _, settle = loop.step_response(ref, fb, N, ref[0], -20e-12)
    show("settle_ns", settle * 1e9)
    assert settle == pytest.approx(tau * math.log(120 / 5), abs=0.2e-9)


def test_peak_deviation_of_a_shortened_interval():
    ref = PERIOD * np.arange(60)
    fb = ref.copy()
    fb[30:] -= 10e-12
    peak, settle = loop.step_response(ref, fb, N, ref[0], -10e-12)
    # one interval 10 ps short: N / (4 ns - 10 ps) - 3.25 GHz is +8.15 MHz
    expected = N / (PERIOD - 10e-12) - N / PERIOD
    show("peak_mhz", peak / 1e6)
    assert peak == pytest.approx(expected, rel=1e-6)
    assert peak > 0


def test_peak_picks_the_larger_deviation_in_either_order():
    ref = PERIOD * np.arange(60)
    for first, second in ((-10e-12, 4e-12), (4e-12, -10e-12)):
        fb = ref.copy()
        fb[20:] += first
        fb[40:] += second
        peak, _ = loop.step_response(ref, fb, N, ref[0], first + second)
        assert peak == pytest.approx(N / (PERIOD - 10e-12) - N / PERIOD, rel=1e-6)


def test_unsettled_step_is_refused():
    ref, fb, _ = decaying_loop(tau=100e-9, cycles=60)
    with pytest.raises(measure.MeasureError):
        loop.step_response(ref, fb, N, ref[0], 0.0)
    ref, fb, _ = decaying_loop(tau=40e-9, offset=-20e-12)
    with pytest.raises(measure.MeasureError):
        loop.step_response(ref, fb, N, ref[0], -10e-12)


def test_too_short_a_record_or_no_final_is_refused():
    ref, fb, _ = decaying_loop(cycles=20)
    with pytest.raises(measure.MeasureError):
        loop.step_response(ref, fb, N, ref[0], 0.0)
    ref, fb, _ = decaying_loop()
    with pytest.raises(measure.MeasureError):
        loop.step_response(ref, fb, N, ref[0], math.nan)


# Pump balance

def test_balance_of_a_straight_pump_line():
    errors = np.linspace(-20e-12, 60e-12, 30)
    charges = 200e-6 * (errors - 2.5e-12)
    balance = loop.equilibrium_error(errors, charges)
    show("balance_ps", balance * 1e12)
    assert balance == pytest.approx(2.5e-12, abs=1e-16)


def test_balance_ignores_cycles_outside_the_window():
    errors = np.concatenate([np.linspace(-10e-12, 10e-12, 11), [80e-12, 100e-12]])
    charges = 200e-6 * (errors + 1e-12)
    charges[-2:] = 0.0
    assert loop.equilibrium_error(errors, charges) == pytest.approx(-1e-12, abs=1e-16)


def test_balance_refuses_a_falling_or_garbled_line():
    errors = np.linspace(-20e-12, 20e-12, 10)
    with pytest.raises(measure.MeasureError):
        loop.equilibrium_error(errors, -200e-6 * errors)
    with pytest.raises(measure.MeasureError):
        loop.equilibrium_error(errors, 200e-6 * errors[:-1])
    with pytest.raises(measure.MeasureError):
        loop.equilibrium_error(np.full(10, 1e-12), 200e-6 * errors)


def test_model_balance_from_mismatch_and_leakage():
    # down 1% over up across a 100 ps overlap: 1 ps late
    assert loop.model_balance(200e-6, 202e-6, 100e-12, 0.0) == pytest.approx(1e-12, rel=1e-9)
    assert loop.model_balance(202e-6, 200e-6, 100e-12, 0.0) == pytest.approx(-2e-6 * 100e-12 / 202e-6, rel=1e-9)
    # 1 nA into vcp for 4 ns needs fb early by 20 fs
    assert loop.model_balance(200e-6, 200e-6, 100e-12, 1e-9) == pytest.approx(-20e-15, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop.model_balance(0.0, 200e-6, 100e-12, 0.0)


# Settled

def test_settled_by_the_lock_bench_rule():
    ref = PERIOD * np.arange(40)
    clock = np.arange(40 * N + 1) * PERIOD / N
    good, spread, offset, frequency = loop.settled(ref, ref + 5e-12, clock, N, ref[-1])
    assert good and spread == pytest.approx(0, abs=1e-15) and offset == pytest.approx(5e-12)
    assert frequency == pytest.approx(3.25e9, rel=1e-9)
    assert not loop.settled(ref, ref + 25e-12, clock, N, ref[-1])[0]
    wobble = ref + 4e-12 * (np.arange(40) % 2)
    assert not loop.settled(ref, wobble, clock, N, ref[-1])[0]
    slow = np.arange(40 * N + 1) * PERIOD / N * 1.001
    assert not loop.settled(ref, ref, slow, N, ref[-1])[0]


# Relative error

def test_relative_error_in_both_orders():
    assert loop.relative_error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert loop.relative_error_pct(10.0, 12.0) == pytest.approx(100 / 6)
    assert loop.relative_error_pct(-12.0, -10.0) == pytest.approx(20.0)
    with pytest.raises(measure.MeasureError):
        loop.relative_error_pct(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.relative_error_pct(math.nan, 1.0)


# Deck pieces

def test_comb_has_increasing_breakpoints_inside_its_windows():
    text = loop.comb_source([(1e-9, 1.05e-9), (2e-9, 2.02e-9)], 8e-12)
    times = [float(word) for word in text.replace("+", " ").split("pwl(")[1].split(")")[0].split()[::2]]
    print(f"  {len(times)} breakpoints")
    assert times[0] == 0.0
    assert np.all(np.diff(times) > 0)
    assert len([t for t in times if 1e-9 <= t < 1.05e-9]) == 7
    assert len([t for t in times if 2e-9 <= t < 2.02e-9]) == 3


def test_lock_point_moves_the_filter_nodes_only():
    point = ".ic v(xdut.vctrl)=0.3 v(xdut.vcp)=0.3 v(xdut.xlpf.vc1)=0.3 v(xdut.vmid)=0.3"
    moved = loop.lock_point(point, 0.34)
    assert "v(xdut.vctrl)=0.34 " in moved and "v(xdut.vcp)=0.34 " in moved and "v(xdut.xlpf.vc1)=0.34 " in moved
    assert "v(xdut.vmid)=0.3" in moved
    with pytest.raises(Exception):
        loop.lock_point(".ic v(xdut.vctrl)=0.3", 0.34)


# Hybrid stop rule

def balanced_loop(step=100e-12, tau=40e-9, final=2e-12, cycles=84, current=200e-6):
    """Errors that decay to final, and a pump whose charge a cycle is a straight line through final."""
    ref, fb, errors = decaying_loop(step=step, tau=tau, offset=final, cycles=cycles)
    return errors, current * (errors[:-1] - final)


def test_stop_comes_ten_cycles_after_the_settling():
    errors, charges = balanced_loop()
    last = loop.stop_cycle(errors, charges)
    inside = np.abs(errors - 2e-12) < 5e-12 - loop.CHECK_MARGIN
    entered = int(np.flatnonzero(~inside)[-1]) + 1
    print(f"  the error enters the band at cycle {entered}, the run may stop at cycle {last}")
    assert last == entered + loop.FINAL_CYCLES - 1
    ref = 10e-9 + PERIOD * np.arange(last + 1)
    peak, settle = loop.step_response(ref, ref + errors[:last + 1], N, ref[0], 2e-12)
    assert settle == pytest.approx(40e-9 * math.log(98 / 5), abs=0.3e-9)


def test_stop_waits_for_the_settled_spread():
    errors, charges = balanced_loop()
    wobble = errors + 3.5e-12 * (np.arange(errors.size) % 2) * (np.arange(errors.size) < 60)
    last = loop.stop_cycle(wobble, charges)
    print(f"  with a 3.5 ps wobble to cycle 59 the run may stop at cycle {last}")
    assert last == 60 + loop.FINAL_CYCLES - 1


def test_no_stop_without_a_balance_or_a_settling():
    errors, charges = balanced_loop(tau=100e-9)
    assert loop.stop_cycle(errors, charges) is None
    errors, charges = balanced_loop()
    assert loop.stop_cycle(errors, -charges) is None
    with pytest.raises(measure.MeasureError):
        loop.stop_cycle(errors, charges[:-1])


def test_stop_checks_pause_after_each_edge_from_the_first_check():
    edges = 5e-9 + PERIOD * np.arange(85)
    text = loop.stop_checks(edges, edges[-1] - PERIOD / 2, 0.7, {"c1": 47e-12, "c2": 0.7e-12, "c3": 0.2e-12},
                            uic=False)
    pauses = [float(value) for value in re.findall(r"stop when time > (\S+)", text)]
    print(f"  {len(pauses)} pauses, {len(text.splitlines())} control lines")
    assert pauses[0] == pytest.approx(edges[loop.FIRST_CHECK] + loop.CHECK_AFTER)
    assert np.allclose(np.diff(pauses), PERIOD)
    assert pauses[-1] < edges[-1] - PERIOD / 2
    assert text.count("meas tran hf") == 84 and text.count("echo stop rule met") == 84 - loop.FIRST_CHECK
    assert text.splitlines()[1].startswith("tran 1p") and "uic" not in text.splitlines()[1]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_stops_where_the_rule_holds(tmp_path):
    # Sources stand in for the pins and the filter: the whole charge goes to vc1. No error lies within 0.2 ps of
    # the band's edge, where the two sides may round differently.
    errors, charges = balanced_loop(tau=38e-9)
    edges = 5e-9 + PERIOD * np.arange(errors.size + 1)
    stop = edges[-1] - PERIOD / 2
    c1 = 47e-12
    stored = 0.3 + np.concatenate([[0.0], np.cumsum(charges)]) / c1

    def pwl(times, levels):
        pairs = " ".join(f"{time:.9e} {level:.9g}" for time, level in zip(times, levels))
        return f"pwl(0 {levels[0]:.9g} {pairs})"

    ramp = np.array([0.0, 20e-12, PERIOD / 2, PERIOD / 2 + 20e-12])
    ref = [edge + offset for edge in edges for offset in ramp]
    fb = [edge + error + offset for edge, error in zip(edges, errors) for offset in ramp]
    pulse = [0, 0.7, 0.7, 0] * len(edges)
    moves = [edges[k] + offset for k in range(1, len(stored)) for offset in (0.2e-9, 0.3e-9)]
    levels = [stored[k + shift] for k in range(len(stored) - 1) for shift in (0, 1)]
    control = loop.stop_checks(edges, stop, 0.7, {"c1": c1, "c2": 1e-12, "c3": 1e-12}, uic=False)
    deck = tmp_path / "stop.sp"
    deck.write_text(f"""* stop rule
.subckt stub
Vc vc1 0 {pwl(moves, levels)}
.ends
xlpf stub
Vref clk_ref 0 {pwl(ref, pulse)}
Vfb fb 0 {pwl(fb, pulse)}
Vcp vcp 0 0.3
Vctrl vctrl 0 0.3
.control
{control}
print time[length(time) - 1]
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    ended = float(re.search(r"time\[[^]]*\]\s*=\s*(\S+)", log).group(1))
    met = [int(cycle) for cycle in re.findall(r"stop rule met at cycle (\d+)", log)]
    expected = loop.stop_cycle(errors, charges)
    print(f"  ngspice stopped at {ended * 1e9:.2f} ns after cycle {met}, Python's rule holds first at {expected}")
    assert met == [expected]
    assert edges[expected] + loop.CHECK_AFTER <= ended < edges[expected] + loop.CHECK_AFTER + 0.1e-9


# Step rule

def test_points_a_cycle_counts_between_the_edges():
    time = np.arange(0, 10e-9, 3e-12)
    clock = np.arange(1, 32) * 0.3e-9
    points = loop.points_a_cycle(time, clock, 0.3e-9, 9.3e-9)
    print(f"  {points:.1f} points a 300 ps cycle at 3 ps")
    assert points == pytest.approx(100, abs=1)
    with pytest.raises(measure.MeasureError):
        loop.points_a_cycle(np.arange(0, 10e-9, 7e-12), clock, 0.3e-9, 9.3e-9)
    with pytest.raises(measure.MeasureError):
        loop.points_a_cycle(time, clock, 9.4e-9, 9.5e-9)


def test_top_transient_keeps_the_step_and_uic():
    lines = loop.top_transient(46.37e-9).splitlines()
    assert lines == ["option klu", "tran 1p 4.637e-08 0 3e-12 uic"]
