"""Oscillator bench steps, slots and deck"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mpclk import measure  # noqa: E402
from mpclk.benches import osc, slots  # noqa: E402


# Time step from the fastest band of a run

@pytest.mark.parametrize("frequency, step", [(5.25e9, 3.80e-12), (7.56e9, 2.64e-12), (4.95e9, 4.0e-12)])
def test_step_gives_fifty_points_a_cycle(frequency, step):
    print(f"step for {frequency / 1e9:g} GHz")
    assert osc.step_for(frequency) == pytest.approx(step, abs=1e-16)
    assert osc.points_a_cycle(osc.step_for(frequency), frequency) >= osc.POINTS


def test_slow_bands_keep_the_free_step():
    print("step for 2 GHz")
    assert osc.step_for(2e9) == osc.STEP_FREE


def test_the_old_step_misses_the_rule_on_the_top_band():
    print("points a cycle of a 4 ps step at 5.254 and 7.56 GHz")
    assert osc.points_a_cycle(4e-12, 5.254e9) == pytest.approx(47.6, abs=0.1)
    assert osc.points_a_cycle(4e-12, 7.56e9) == pytest.approx(33.1, abs=0.1)


# Expected top frequency of a run

def test_first_run_has_no_ceiling():
    print("ceiling of the first run")
    assert osc.ceiling(np.full((osc.BANDS, 2), np.nan), 0) is None


def test_ceiling_of_a_straight_map_is_its_top_with_margin():
    print("ceiling over a straight map, 20 MHz a band")
    frequency = np.full((osc.BANDS, 2), np.nan)
    frequency[:64, 1] = 2.5e9 + 20e6 * np.arange(64)
    assert osc.ceiling(frequency, 64) == pytest.approx((2.5e9 + 20e6 * 95) * osc.MARGIN)


def test_ceiling_lies_above_a_map_that_bends_down():
    print("ceiling over a square-root map")
    codes = np.arange(osc.BANDS)
    true = 1.7e9 * np.sqrt(1 + codes / 16)
    frequency = np.full((osc.BANDS, 2), np.nan)
    frequency[:96, 1] = true[:96]
    assert osc.ceiling(frequency, 96) > true[127] * osc.MARGIN


# Slots

def test_a_run_reads_every_band_once_at_each_level():
    print("slots of the run from band 32")
    order = osc.slots(32)
    assert len(order) == 2 * osc.GROUP
    assert order[0] == (32, osc.WINDOW_LOW) and order[osc.GROUP] == (32, osc.WINDOW_HIGH)
    assert sorted(set(order)) == sorted(order)


def test_each_slot_settles_for_what_changed_ahead_of_it():
    print("schedule of a run at a 0.15 ns band settling")
    order = osc.slots(0)
    starts, readings, stop = osc.schedule(order, 0.15e-9)
    waits = np.array(readings) - np.array(starts)
    assert starts[0] == osc.START and waits[0] == pytest.approx(osc.SETTLE_START)
    assert waits[osc.GROUP] == pytest.approx(osc.SETTLE_LEVEL)
    others = np.delete(waits, [0, osc.GROUP])
    assert np.allclose(others, 0.15e-9)
    assert np.allclose(np.diff(starts), waits[:-1] + slots.SPAN)
    assert stop == pytest.approx(readings[-1] + slots.SPAN)


def test_reading_after_the_vctrl_step_matches_the_slot_run_twice():
    print("reading after the step of vctrl against the old 0.8 ns slots, and the first reading at 3 ns")
    order = osc.slots(0)
    starts, readings, _ = osc.schedule(order, slots.SETTLE)
    assert readings[osc.GROUP] - starts[osc.GROUP] == pytest.approx(slots.SLOT + slots.SETTLE)
    assert readings[0] == pytest.approx(3e-9)


def test_band_settling_by_corner():
    print("band settling at tt, ss, ff and a corner not measured")
    assert osc.band_settle("ff") < osc.band_settle("tt") < osc.band_settle("ss")
    assert osc.band_settle("sf") == max(osc.SETTLE_BAND.values())


def test_levels_change_at_slot_starts():
    print("pwl of a run over two levels")
    order = osc.slots(0)
    starts, _, _ = osc.schedule(order, 0.1e-9)
    levels = [level for _, level in order]
    at = starts[osc.GROUP]
    assert slots.pwl_at(levels, starts) == f"pwl(0 0.15 {at:.6g} 0.15 {at + slots.EDGE:.6g} 0.5)"


def test_span_reads_only_its_own_edges():
    print("reading a span that follows 0.2 ns at another frequency")
    begin, settled, early = 10e-9, 3.2e9, 2.9e9
    before = begin - 0.2e-9 + np.arange(0, 0.2e-9, 1 / (8 * early))
    after = before[-1] + np.arange(1, 100) / (8 * settled)
    edges = np.concatenate([before, after])
    assert slots.span_frequency(edges, begin) == pytest.approx(settled, rel=1e-9)


def test_span_without_edges_fails():
    print("reading a span with two edges")
    with pytest.raises(measure.MeasureError):
        slots.span_frequency(np.array([1.3e-9, 1.4e-9]), 1e-9)


# Deck

def test_deck_saves_the_measured_nodes_at_its_step():
    print("deck lines for the save, the transient and the raw file")
    bench = type("Bench", (), {"vdd": 0.7})()
    order = osc.slots(96)
    starts, _, _ = osc.schedule(order, 0.15e-9)
    text = osc.deck(bench, order, starts, 50e-9, 3.8e-12)
    nodes = " ".join(f"v(r{phase})" for phase in range(8)) + " v(vring)"
    assert f"save {nodes}\ntran 3.8e-12 5e-08 0 3.8e-12\nrusage tranpoints traniter\nwrite {{raw}} {nodes}" in text


def test_work_counts_are_read_from_the_log():
    print("reading ngspice's counts of time points and iterations")
    log = "No. of Data Rows : 5008\nTransient timepoints = 5008\n\nTransient iterations = 10014\n"
    assert dict(osc.WORK.findall(log)) == {"timepoints": "5008", "iterations": "10014"}


# Runs and their steps

def fake_map(code, level):
    """A map that bends down, with the top run 12% faster than its line, as a design could."""
    frequency = 1.7e9 * np.sqrt(1 + code / 16) * (1.3 if level == osc.WINDOW_HIGH else 1.0)
    return frequency * (1.12 if code >= 96 else 1.0)


def test_a_run_that_outruns_its_ceiling_is_repeated_finer(monkeypatch, capsys):
    print("running the bench on a map whose top run is 12% faster than its line")
    calls = []

    def simulate(bench, name, order, step):
        calls.append((name, step))
        return [fake_map(code, level) for code, level in order]

    monkeypatch.setattr(osc, "simulate", simulate)
    bench = type("Bench", (), {"cpu_min": lambda self: 0.0, "corner": "tt"})()
    osc.run(bench)
    log = capsys.readouterr().out
    names = [name for name, _ in calls]
    assert names == ["osc_0", "osc_32", "osc_64", "osc_96", "osc_96_fine"]
    top = max(fake_map(code, osc.WINDOW_HIGH) for code in range(96, 128))
    assert osc.points_a_cycle(calls[3][1], top) < osc.POINTS <= osc.points_a_cycle(calls[4][1], top)
    assert "points a cycle, repeated at a" in log
    assert f"fmax_ghz = {top / 1e9:.6g}" in log
