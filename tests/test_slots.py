"""Oscillator and lock bench helpers"""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mpclk import measure, spice  # noqa: E402
from mpclk.benches import common, lock  # noqa: E402
from mpclk.benches.slots import SETTLE, SLOT, pwl, pwl_at, slot_frequency, span_frequency  # noqa: E402


def test_control_voltage_changes_once():
    print("counting the vctrl steps of four slots at each of two levels")
    levels = [0.15] * 4 + [0.5] * 4
    # four slots at 0.15 V from 1 ns, 0.8 ns each, then one step with its 20 ps edge
    assert pwl(levels, 1e-9) == "pwl(0 0.15 4.2e-09 0.15 4.22e-09 0.5)"


def test_regular_slots_are_slots_at_their_own_starts():
    print("pwl over regular slots against the same slots given their starts")
    levels = [0.15, 0.15, 0.5, 0.3]
    starts = [2e-9 + index * SLOT for index in range(len(levels))]
    assert pwl(levels, 2e-9) == pwl_at(levels, starts)


def test_slot_frequency_reads_the_span_after_the_settling():
    print("slot frequency of a 3 GHz edge train against the span read directly")
    edges = np.arange(0, 5e-9, 1 / (8 * 3e9))
    assert slot_frequency(edges, 1e-9) == span_frequency(edges, 1e-9 + SETTLE) == pytest.approx(3e9, rel=1e-9)


# Wire loads taken from the top

def test_wire_loads_follow_the_top():
    print("reading the top's wire loads on a ring node and vring")
    lines = common.wire_loads(("r3", "vring")).splitlines()
    assert lines == ["Cw_r3 r3 0 {cwire}", "Cw_vring vring 0 {cwire}"]


def test_core_deck_carries_every_ring_wire():
    print("counting the ring wires in the search's deck")
    bench = type("Bench", (), {"vdd": 0.7})()
    deck = common.core(bench, 47, "op")
    assert all(f"Cw_r{k} r{k} 0 {{cwire}}" in deck for k in range(8))


def test_a_net_the_top_does_not_wire_is_refused():
    print("asking for a net that the top has no wire load on")
    with pytest.raises(spice.SimulationError, match="nowhere"):
        common.wire_loads(("r0", "nowhere"))


# Slope of vctrl over the tail

@pytest.mark.parametrize("rate", [-27e3, 4e3])
def test_slope_of_a_ramp(rate):
    print(f"fitting a ramp of {rate * 1e-3:+g} mV/us with ripple")
    time = np.linspace(440e-9, 480e-9, 4001)
    values = 0.32 + rate * (time - time[0]) + 0.1e-3 * np.sin(2 * np.pi * 250e6 * time)
    assert lock.slope(time, values) == pytest.approx(rate, abs=1e3)


def test_slope_needs_points():
    print("fitting two points")
    with pytest.raises(measure.MeasureError):
        lock.slope([0.0, 1e-9], [0.3, 0.3])


# Closing the loop from the divider's edges

def run_closing(tmp_path, period, first_fb, latency):
    """Replay the lock bench's closing lines on sources: fb as a pulse train, clk_ref as the reference through an RC."""
    release, vdd = 40e-9, 0.7
    parked = f"pulse({vdd} 0 1 20p 20p 1 2)"
    deck = "\n".join([
        "* closing replay",
        f"Vfb xdut.fb 0 pulse(0 {vdd} {first_fb:.6g} 20p 20p {period / 2:.6g} {period:.6g})",
        f"Vsrc src 0 pulse(0 {vdd} 1 30p 30p 1.97n 4n)",
        "Rsrc src clk_ref 1k",
        f"Cref clk_ref 0 {latency / 1e3:.6g}",
        f"Vprst pfd_rst 0 {parked}", f"Vpre vc_preset 0 {parked}", f"Vcpen cp_en 0 pulse(0 {vdd} 1 20p 20p 1 2)",
        ".control",
        f"stop when time > {release + lock.FIRST_PAUSE:.6g}",
        f"tran 1p {release + 40e-9:.6g} 0 1p",
        *lock.closing(vdd, release),
        "delete all", "resume",
        f"write {tmp_path / 'closing.raw'} v(clk_ref) v(xdut.fb) v(pfd_rst) v(vc_preset) v(cp_en)",
        ".endc", ".end"])
    (tmp_path / "closing.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "closing.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    failed = [match.group(0) for match in spice.FAILED_MEASURE.finditer(log)]
    assert done.returncode == 0 and not spice.ERRORS.search(log) and not failed, "\n".join(failed) or log
    close = float(next(line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("close =")))
    return close, spice.read_raw(tmp_path / "closing.raw")


@pytest.mark.parametrize("period, first_fb, latency", [(4.0292e-9, 44.39e-9, 20e-12), (3.9911e-9, 44.05e-9, 60e-12)])
def test_first_compared_error_is_the_initial_error(tmp_path, period, first_fb, latency):
    assert shutil.which("ngspice"), "ngspice is not installed, so the closing lines can't be replayed"
    print(f"closing on a fb period of {period * 1e9:.4f} ns with {latency * 1e12:.0f} ps of reference delay")
    close, waves = run_closing(tmp_path, period, first_fb, latency)
    time = waves["time"]
    fb = measure.crossings(time, waves["v(xdut.fb)"], 0.35, "rise")
    ref = measure.crossings(time, waves["v(clk_ref)"], 0.35, "rise")

    # The detector, preset and pump change together, after the third fb edge and before the fourth's ref edge
    for net, edge in (("v(pfd_rst)", "fall"), ("v(vc_preset)", "fall"), ("v(cp_en)", "rise")):
        assert measure.crossings(time, waves[net], 0.35, edge)[0] == pytest.approx(close + 10e-12, abs=2e-12)
    assert fb[2] < close < ref[1]

    # The first compared pair carries the initial error, fb late, and the free fb period moves the later ones
    feedback, errors = lock.phase_errors(waves, 0.7, start=close, least=3)
    assert feedback[0] == pytest.approx(fb[3])
    assert errors[0] == pytest.approx(lock.INITIAL_ERROR, abs=0.5e-12)
    assert np.diff(errors) == pytest.approx(period - 4e-9, abs=0.5e-12)


def test_closing_without_fb_edges_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so the closing lines can't be replayed"
    print("closing with the divider silent until after the first pause")
    with pytest.raises(AssertionError, match="fb1"):
        run_closing(tmp_path, 4e-9, 60e-9, 20e-12)


# vctrl averaged over reference periods

@pytest.mark.parametrize("rate", [-27e3, 1.5e3])
def test_cycle_means_remove_the_pump_spikes(rate):
    print(f"averaging a ramp of {rate * 1e-3:+g} mV/us under 5 mV pump spikes, period by period")
    time = np.linspace(300e-9, 340e-9, 40001)
    spikes = 5e-3 * np.exp(-((time - 300e-9) % 4e-9) / 50e-12)
    values = 0.313 + rate * (time - time[0]) + spikes
    edges = 300e-9 + 4e-9 * np.arange(10) + 1e-9
    middles, means = lock.cycle_means(time, values, edges)
    assert len(means) == 9
    assert middles[0] == pytest.approx(303e-9)
    assert lock.slope(middles, means) == pytest.approx(rate, rel=1e-3, abs=1.0)
    assert abs(lock.slope(time, values) - rate) > 500


def test_cycle_means_need_edges_inside_the_waveform():
    print("averaging with an edge past the end")
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        lock.cycle_means(time, np.zeros_like(time), [2e-9, 6e-9, 12e-9])
