"""Tail step bench: loop response to a disturbance and the readings around a fall of the preset"""

import numpy as np
import pytest

from mpclk import spice
from mpclk.benches import tailstep
from mpclk.loop import Loop

STEP = 0.5e-9


def show(label, value):
    print(f"  {label} = {value:.6g}")


def test_ramp_needs_the_pump_current_that_charges_the_filter():
    # A ramp of the oscillator's drive is tracked with a steady error: the pump must charge the filter at its rate
    loop = Loop(td=2e-9)
    slope = 1e4
    time = np.arange(0, 4e-6, STEP)
    error = tailstep.error_response(loop, slope * time, STEP)
    expected = -slope * (loop.c1 + loop.c2 + loop.c3) / loop.icp / tailstep.FREF
    show("steady error (ps)", error[-1] * 1e12)
    assert error[-1] == pytest.approx(expected, rel=0.02)


def test_faster_step_puts_fb_early_then_settles():
    loop = Loop(td=2e-9)
    disturbance = np.full(int(4e-6 / STEP), 0.01)
    error = tailstep.error_response(loop, disturbance, STEP)
    show("peak (ps)", error.min() * 1e12)
    assert error.min() < -1e-12 and error.max() < 0.05 * -error.min()
    assert abs(error[-1]) < 0.01 * -error.min()


def test_slower_step_mirrors_the_faster_one():
    loop = Loop(td=2e-9)
    disturbance = np.full(int(2e-6 / STEP), 0.01)
    assert np.allclose(tailstep.error_response(loop, -disturbance, STEP),
                       -tailstep.error_response(loop, disturbance, STEP))


@pytest.mark.parametrize("disturbance", [np.array([0.0, np.nan, 0.0, 0.0]), np.array([0.0, 0.1]), np.array([])])
def test_garbled_disturbance_fails(disturbance):
    with pytest.raises(ValueError):
        tailstep.error_response(Loop(), disturbance, STEP)


def test_fall_readings_on_a_known_step():
    fall, until, settled = 1e-6, 3e-6, 2e-3
    time = np.arange(0, until, 1e-9)
    current = np.where(time < fall, settled * 0.999, settled * 1.002)
    found = tailstep.fall_figures(time, current, settled, fall, until)
    show("step_pct", found["step_pct"])
    assert found["preset_pct"] == pytest.approx(-0.1, abs=1e-9)
    assert found["step_pct"] == pytest.approx(0.2, abs=1e-9)
    assert found["worst_pct"] == pytest.approx(0.2, abs=1e-9)
    # The disturbance is the change since closing
    assert found["disturbance"][-1] == pytest.approx(0.003, abs=1e-9)


def test_fall_without_points_fails():
    time = np.array([0.0, 1e-6, 3e-6])
    with pytest.raises(spice.SimulationError):
        tailstep.fall_figures(time, np.full(3, 1e-3), 1e-3, 1e-6, 3e-6)
