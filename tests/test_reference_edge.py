"""First reference edges of the behavioural loop and the hybrid"""

import math
import re

import numpy as np
import pytest

from mpclk import behave, measure
from mpclk.benches import loop as loop_bench


def first_edge(text):
    """Time of the first rising edge in a reference PWL."""
    times = [float(time) for time in re.findall(r"([0-9.e+-]+) 0\n", text)]
    assert times[0] == 0.0 and len(times) > 1
    return times[1]


# First counted oscillator edge

@pytest.mark.parametrize("release, f0, expected", [
    # edge exactly at the release: the next one is counted
    (20e-9, 3.25e9, 20.3076923e-9),
    # 30 ns x 3 GHz rounds to just under 90
    (30e-9, 3.0e9, 30.3333333e-9),
    # edge 0.6 ps before the release
    (20e-9, 3.2501e9, 20.3070675e-9),
    # edge 0.6 ps after the release, inside the reset's lag
    (20e-9, 3.2499e9, 20.3083172e-9),
    # edge 30.8 ps after the release
    (20e-9, 3.245e9, 20.0308166e-9),
    # the model bench's fitted band at tt
    (20e-9, 3.2335e9, 20.1020566e-9),
])
def test_first_counted_edge(release, f0, expected):
    found = behave.first_counted_edge(release, f0)
    print(f"  {release * 1e9:g} ns at {f0 / 1e9:.4f} GHz: first counted edge {found * 1e9:.7f} ns")
    assert found == pytest.approx(expected, abs=1e-16)
    assert found >= release + behave.DIVIDER_LAG


def test_first_counted_edge_lag_in_both_orders():
    # Edges 1.45 and 1.55 ps after the release fall either side of the reset's lag
    early, late = 65 / (20e-9 + 1.45e-12), 65 / (20e-9 + 1.55e-12)
    assert behave.first_counted_edge(20e-9, early) == pytest.approx(66 / early, abs=1e-16)
    assert behave.first_counted_edge(20e-9, late) == pytest.approx(65 / late, abs=1e-16)


@pytest.mark.parametrize("release, f0", [(20e-9, 0.0), (20e-9, -3e9), (math.nan, 3e9), (20e-9, math.inf)])
def test_first_counted_edge_rejects_garbled_input(release, f0):
    with pytest.raises(ValueError):
        behave.first_counted_edge(release, f0)


# Reference source of the behavioural loop

@pytest.mark.parametrize("offset_pct, expected", [
    # 3.25 GHz: 66 + 12 cycles, 30 ps divider delay and 150 ps
    (0.0, 24.180e-9),
    # 3.2825 GHz: 66 + 12 cycles
    (1.0, 23.9423762e-9),
    # 3.2175 GHz: 65 + 12 cycles
    (-1.0, 24.1116239e-9),
])
def test_reference_pwl_first_edge(offset_pct, expected):
    settings = behave.Settings(n=13, f0_offset_pct=offset_pct)
    found = first_edge(behave.reference_pwl(settings))
    print(f"  f0 {settings.frequency / 1e9:.4f} GHz: first reference edge {found * 1e9:.7f} ns")
    assert found == pytest.approx(expected, abs=0.01e-12)


def test_reference_pwl_trails_the_first_fb_edge_by_phase():
    # Whole number of cycles at the release, with the divider one cycle late
    settings = behave.Settings(n=13, f0=3.25e9, div_start=1, div_tcq=57.4e-12, phase_s=-97.2e-12)
    found = first_edge(behave.reference_pwl(settings))
    assert found == pytest.approx(20e-9 + 14 / 3.25e9 + 57.4e-12 - 97.2e-12, abs=0.01e-12)


# Reference of the hybrid

def hybrid_settings():
    return behave.Settings(n=13, f0=3.2335e9, div_tcq=57.4e-12, div_start=1)


def test_hybrid_edges_start_at_the_first_fb_edge():
    edges = loop_bench.hybrid_edges(hybrid_settings(), 100e-12, 84)
    # First counted edge 1.5385 ns, 13 cycles to fb, 57.4 ps, less the step and the buffer
    expected = 5 / 3.25e9 + 13 / 3.25e9 + 57.4e-12 - 100e-12 - 15e-12
    print(f"  first reference edge at the source {edges[0] * 1e9:.4f} ns")
    assert edges[0] == pytest.approx(expected, abs=0.01e-12)
    assert edges.size == 85
    assert np.allclose(np.diff(edges), 4e-9, rtol=0, atol=1e-18)
    assert edges[0] - (1.5e-9 + 20e-12) > 3.8e-9


def test_hybrid_edges_follow_the_step_in_both_signs():
    early = loop_bench.hybrid_edges(hybrid_settings(), 100e-12, 4)
    late = loop_bench.hybrid_edges(hybrid_settings(), -100e-12, 4)
    assert late[0] - early[0] == pytest.approx(200e-12, abs=1e-18)


def test_hybrid_edges_refuse_an_edge_near_the_release():
    with pytest.raises(measure.MeasureError):
        loop_bench.hybrid_edges(hybrid_settings(), 3.5e-9, 4)
