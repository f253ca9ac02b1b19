"""Loop bench measurements"""

import math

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


# Hybrid run length

def test_hybrid_cycles_cover_the_allowance_and_the_final_cycles():
    # 180 ns at 1.3 is 234 ns, 58.5 periods, so 59 + 10 + 1
    cycles = loop.hybrid_cycles(180e-9)
    print(f"  {cycles} reference cycles for 180 ns")
    assert cycles == 70
    assert (cycles - loop.FINAL_CYCLES - 1) * PERIOD >= loop.SETTLE_ALLOWANCE * 180e-9
    assert loop.hybrid_cycles(1e-6) == loop.HYBRID_CYCLES
    with pytest.raises(measure.MeasureError):
        loop.hybrid_cycles(math.nan)
    with pytest.raises(measure.MeasureError):
        loop.hybrid_cycles(0.0)


def test_a_run_cut_before_the_settling_is_refused():
    # Settles to 5 ps of the final error after tau ln(20), 120 ns; a run to 140 ns has five cycles inside
    ref, fb, _ = decaying_loop(tau=40e-9, cycles=130)
    short = ref < ref[0] + 140e-9
    with pytest.raises(measure.MeasureError):
        loop.step_response(ref[short], fb[short], N, ref[0], 0.0)
    inside = ref < ref[0] + 120e-9 + (loop.FINAL_CYCLES + 1) * PERIOD
    _, settle = loop.step_response(ref[inside], fb[inside], N, ref[0], 0.0)
    assert settle == pytest.approx(40e-9 * math.log(20), abs=0.2e-9)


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


def test_edge_figures_carry_the_step_error_or_the_fine_step():
    for name in loop.STEP_ERROR:
        line = loop.step_error_line(name, 2.5, loop.TOP_STEP)
        print(f"  {line}")
        assert f"{loop.STEP_ERROR[name]:+.2f} ps" in line and " = " not in line
        assert "edge timing needs" in loop.step_error_line(name, 2.5, loop.FINE_TOP_STEP)
    assert loop.FINE_TOP_STEP <= 1.5e-12


# Hybrid start

class FakeRun:
    def __init__(self, waves):
        self.waves = waves


class FakeBench:
    """Hands back fixed waves in place of an ngspice run, and keeps the deck."""

    def __init__(self, waves):
        self.result, self.decks = FakeRun(waves), []

    def run(self, name, body, stop=None, **_):
        self.decks.append(body)
        return self.result


def test_detector_reset_guides_every_free_node_at_its_last_level():
    waves = {"time": np.array([0.0, 1e-9]), "v(vdd)": np.array([0.7, 0.7]), "v(pfd_rst)": np.array([0.7, 0.7]),
             "v(xpfd.clear)": np.array([0.0, 0.7]), "v(up)": np.array([0.3, 1e-7]), "i(vdd)": np.array([0.0, 1e-6])}
    waves.update({f"v(xpfd.n{k})": np.array([0.0, 0.01 * k]) for k in range(9)})
    bench = FakeBench(waves)
    lines = loop.detector_reset(bench).splitlines()
    print(f"  {len(lines)} nodeset lines")
    assert all(line.startswith(".nodeset ") for line in lines) and len(lines) == 2
    text = " ".join(lines)
    assert "v(xpfd.clear)=0.7" in text and "v(up)=1e-07" in text and "v(xpfd.n8)=0.08" in text
    assert "v(vdd)" not in text and "v(pfd_rst)" not in text and "i(vdd)" not in text
    assert "uic" in bench.decks[0] and "xpfd clk_ref fb pfd_rst" in bench.decks[0]
    with pytest.raises(Exception):
        loop.detector_reset(FakeBench({"time": np.array([0.0, 1e-9]), "v(up)": np.array([0.0, 0.0])}))
