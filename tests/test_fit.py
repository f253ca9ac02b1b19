"""Fit measurements and the model bench's helpers"""

import math
from pathlib import Path

import numpy as np
import pytest

from mpclk import fit, loop, measure
from mpclk.benches import model

ROOT = Path(__file__).resolve().parent.parent


def show(label, value):
    print(f"  {label} = {value:.6g}")


# Band search replay

def linear_table(low=2.0e9, step=20e6):
    return {code: low + step * code for code in range(128)}


def test_search_keeps_highest_slow_code():
    table = linear_table()
    code = fit.search(table, 3.25e9)
    show("code", code)
    assert table[code] < 3.25e9 <= table[code + 1]
    assert fit.search(table, 1.0e9) == 0
    assert fit.search(table, 9.0e9) == 127


def test_first_trials_are_the_top_three_levels():
    assert fit.trials(0, 6, 3) == [64, 32, 96, 16, 48, 80, 112]
    assert fit.trials(40, 2, 2) == [44, 42, 46]


def replay_runs(table, targets):
    """The fit's runs on a known table: the first run's trials, then the expected trials until none is missing."""
    measured, runs = {}, []
    wanted = fit.trials(0, fit.BITS - 1, fit.FIRST_DEPTH)
    while wanted:
        runs.append(wanted)
        measured.update({code: table[code] for code in wanted})
        wanted = fit.next_trials(measured, {}, dict(enumerate(targets)))
        assert len(runs) <= fit.BITS
    return measured, runs


@pytest.mark.parametrize("target", [2.5e9, 2.75e9, 3.0e9, 3.25e9, 2.0e9, 4.6e9])
def test_estimated_runs_match_whole_search(target):
    table = linear_table()
    table[64] += 5e6
    measured, runs = replay_runs(table, [target])
    print(f"  target {target / 1e9:.2f} GHz: runs {runs}")
    assert fit.search(measured, target) == fit.search(table, target)
    assert len(runs) == 2


def test_estimated_runs_on_a_curved_table():
    print("four targets on a table curved like the ring's, with a ripple the estimate cannot follow")
    table = {code: 1.8e9 * (1 + code / 40) ** 0.75 * (1 + 0.002 * math.sin(code)) for code in range(128)}
    targets = [n * 250e6 for n in (10, 11, 12, 13)]
    measured, runs = replay_runs(table, targets)
    print(f"  runs {runs}")
    for target in targets:
        assert fit.search(measured, target) == fit.search(table, target)
    assert len(measured) < 7 + 4 * 4 + 8


def test_expected_trials_adds_the_other_path_of_a_close_trial():
    table = {code: 2.0e9 + 20e6 * code for code in fit.trials(0, 6, 3)}
    # Band 40 is estimated at exactly 2.8 GHz: both of its decisions' paths are wanted
    both = fit.expected_trials(table, 2.8e9 * (1 + 1e-4))
    one = fit.expected_trials(table, 2.8e9 * (1 + 1e-4), close=0.0)
    assert {40, 44, 36} <= both and not {36, 44} <= one
    assert fit.expected_trials({**table, **{code: 2.0e9 + 20e6 * code for code in range(128)}}, 2.8e9) == set()


def test_fast_zone_follows_both_decisions_of_a_measured_trial():
    print("a search that reads slow up to 2% fast: band 40 (1% fast) may be kept, so 44, 42 and 41 are wanted")
    table = {code: 2.0e9 + 20e6 * code for code in range(128) if not 41 <= code <= 47}
    target = 2.8e9 / 1.01
    assert fit.expected_trials(table, target) == set()
    assert fit.expected_trials(table, target, fast=0.02) == {41, 42, 44}
    assert fit.next_trials(table, {}, {13: target}, {13: 0.02}) == [41, 42, 44]
    assert fit.next_trials(table, {}, {13: target}, {10: 0.02}) == []


def test_expected_trials_use_rough_readings_but_want_them_again():
    print("rough readings of bands 33 to 47 steer the estimate, and the path's bands among them are wanted again")
    table = {code: 2.0e9 + 20e6 * code for code in fit.trials(0, 6, 3)}
    rough = {code: 2.0e9 + 20e6 * code for code in range(33, 48)}
    assert fit.expected_trials(table, 2.71e9, rough) == {34, 35, 36, 40}
    assert fit.search(linear_table(), 2.71e9) == 35


def test_sized_step_keeps_the_least_points():
    assert fit.sized_step([3.0e9, 3.3e9]) == fit.STEP
    step = fit.sized_step([5.0e9])
    assert fit.points_a_cycle(5.0e9 * fit.STEP_MARGIN, step) == pytest.approx(fit.MIN_POINTS)


# Pump

def test_pump_figures_known_answer():
    vcp = np.linspace(0.15, 0.50, 36)
    up = 200e-6 + 40e-6 * (vcp - 0.30)
    down = 210e-6 - 20e-6 * (vcp - 0.30)
    leak = np.where(vcp < 0.4, 1e-10, -3e-10)
    found = fit.pump_figures(vcp, up, down, leak)
    assert found[0] == pytest.approx(200e-6) and found[1] == pytest.approx(210e-6)
    assert found[2] == pytest.approx(3e-10)
    assert fit.pump_figures(vcp, up, down, -leak)[2] == pytest.approx(3e-10)


@pytest.mark.parametrize("vcp", [np.linspace(0.50, 0.15, 36), np.linspace(0.35, 0.50, 36), np.linspace(0.15, 0.5, 35)])
def test_pump_figures_refuse_garbled_sweep(vcp):
    values = np.full(36, 1e-4)
    with pytest.raises(ValueError):
        fit.pump_figures(vcp, values, values, values)


# Detector

def test_flag_threshold_midpoint_in_any_order():
    offsets = np.array([20, 25, 30, 35, 40]) * 1e-12
    flags = offsets > 32e-12
    assert fit.flag_threshold(offsets, flags) == pytest.approx(32.5e-12)
    assert fit.flag_threshold(offsets[::-1], flags[::-1]) == pytest.approx(32.5e-12)


@pytest.mark.parametrize("flags", [[False] * 5, [True] * 5, [False, True, False, True, True]])
def test_flag_threshold_refuses_no_edge_or_a_gap(flags):
    with pytest.raises(measure.MeasureError):
        fit.flag_threshold(np.array([20, 25, 30, 35, 40]) * 1e-12, flags)


def pulse(time, rise, fall, vdd=0.7):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_detector_timing_known_answer():
    time = np.arange(0, 4e-9, 0.5e-12)
    ref, fb = 1.0e-9, 1.02e-9
    up_rise, dn_rise = ref + 50e-12, fb + 60e-12
    clear_fall = dn_rise + 70e-12
    end = clear_fall + 40e-12
    waves = {"up": pulse(time, up_rise, end), "dn": pulse(time, dn_rise, end),
             "clear": 0.7 - pulse(time, clear_fall, end + 30e-12)}
    tcq, treset, treset_q = fit.detector_timing(time, waves, [ref], [fb], 0.35)
    assert tcq == pytest.approx(55e-12, abs=1e-12)
    assert treset == pytest.approx(70e-12, abs=1e-12)
    assert treset_q == pytest.approx(40e-12, abs=1e-12)


# Divider

def divider_edges(delay, extra, n=13, release=2.3e-9):
    period = 1 / (n * 250e6)
    clock = 0.01e-9 + period * np.arange(60)
    first_clock = clock[clock > release][0]
    first = first_clock + (n - 1 + extra) * period + delay
    return clock, np.array([first, first + n * period]), release, n, period


@pytest.mark.parametrize("delay, extra", [(57e-12, 1), (120e-12, 0)])
def test_divider_timing_known_answer(delay, extra):
    clock, fb, release, n, period = divider_edges(delay, extra)
    found = fit.divider_timing(clock, fb, release, n, period)
    assert found[0] == pytest.approx(delay, abs=1e-15)
    assert found[1] == extra


def test_divider_timing_refuses_wrong_ratio_or_missing_edge():
    clock, fb, release, n, period = divider_edges(57e-12, 0)
    with pytest.raises(measure.MeasureError):
        fit.divider_timing(clock, fb, release, n - 1, period)
    with pytest.raises(measure.MeasureError):
        fit.divider_timing(clock, fb[:1], release, n, period)


# Filter values from the netlist

def test_filter_values_from_lpf():
    parts = fit.filter_values((ROOT / "analog/lpf.sp").read_text())
    assert parts == pytest.approx({"r1": 2.5e3, "c1": 47e-12, "c2": 0.7e-12, "r3": 4e3, "c3": 0.2e-12})


@pytest.mark.parametrize("change", [("R3 vcp vctrl {4k*rscale}", "R3 vcp vctrl 4k"),
                                    ("C1 vc1 vss {47p*cscale}", "C1 vc1 vss {47p*rscale}"),
                                    (".subckt lpf", ".subckt filter")])
def test_filter_values_refuse_garbled_netlist(change):
    text = (ROOT / "analog/lpf.sp").read_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        fit.filter_values(text.replace(*change))


# Fit record

def complete_fit():
    result = fit.Fit("tt")
    for n in fit.N_VALUES:
        result.bands[n], result.f0_hz[n], result.kvco_hz_per_v[n] = 40, n * 250e6, 1.2e9
    result.band_table = {40: 3.0e9}
    result.icp_up_a, result.icp_dn_a, result.leak_a = 210e-6, 190e-6, 1e-10
    result.pfd_tcq_s, result.pfd_treset_s, result.pfd_treset_q_s, result.pfd_tw_s = 50e-12, 70e-12, 40e-12, 85e-12
    result.div_tcq_s = 60e-12
    return result


def test_fit_delay_and_current():
    result = complete_fit().check()
    assert result.td_s() == pytest.approx(2.11e-9)
    assert result.icp_a == pytest.approx(200e-6)


@pytest.mark.parametrize("change", [("kvco_hz_per_v", {10: 1e9}), ("icp_up_a", math.nan), ("div_tcq_s", -1e-12),
                                    ("icp_dn_a", 0.0)])
def test_fit_check_refuses_missing_or_bad_value(change):
    result = complete_fit()
    setattr(result, *change)
    with pytest.raises(ValueError):
        result.check()


def test_loop_at_corner_keeps_measured_current():
    # A resistive filter gives bandwidth = Icp R1 Kvco / (2 pi N), with R1 at the corner
    case = loop.at_corner(240e-6, 1.2e9, 12, 0.0, rscale=1.2, cscale=1.2, c1=math.inf, c2=0.0, r3=0.0, c3=0.0)
    expected = 240e-6 * 2.5e3 * 1.2 * 1.2e9 / (2 * math.pi * 12) / 1e6
    assert loop.bw_mhz(case) == pytest.approx(expected, rel=1e-6)


# Model bench helpers

def test_visited_codes_at_mid_cycle():
    time = np.linspace(0, 40e-9, 40001)
    code = np.where(time < 12.05e-9, 64.0, np.where(time < 24.05e-9, 96.0, 80.0))
    ref = 4e-9 * np.arange(9)
    assert model.visited_codes(time, code, ref) == [64, 80, 96]


def test_visited_codes_refuses_fractional_code():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(measure.MeasureError):
        model.visited_codes(time, np.full(401, 63.5), 4e-9 * np.arange(5))


def test_band_source_holds_its_ends():
    result = complete_fit()
    result.band_table = {16: 2.3e9, 48: 3.3e9}
    line = model.band_source(result)
    assert line.startswith("Bfband fband 0 V=pwl(v(code), ")
    numbers = [float(word) for word in line.split("(v(code), ")[1].rstrip(")").split(", ")]
    assert numbers == pytest.approx([-1, 2.3, 16, 2.3, 48, 3.3, 128, 3.3])


def cold_waves(vctrl=0.30, lock_at=1.3e-6):
    """A locked cold start: fb at 250 MHz, the band table's code held, locked rising at lock_at."""
    time = np.linspace(0, 1.4e-6, 140001)
    fb = ((time * 250e6) % 1.0 < 0.5).astype(float)
    return {"time": time, "v(lockm)": (time >= lock_at).astype(float), "v(calfailm)": np.zeros_like(time),
            "v(code)": np.full_like(time, 22.0), "v(fbm)": fb, "v(vctrl)": np.full_like(time, vctrl)}


@pytest.mark.parametrize("n", [10, 13])
def test_lock_time_known_answer_and_ratio(n):
    result = complete_fit()
    result.band_table = {22: n * 250e6 - 0.05 * 1.2e9}
    waves = cold_waves(vctrl=0.35)
    assert model.lock_time(waves, n, result) == pytest.approx(1.3e-6 - model.RELEASE, abs=2e-11)
    other = 23 - n
    with pytest.raises(measure.MeasureError):
        model.lock_time(waves, other, result)


def test_lock_time_refuses_cal_fail_or_no_lock():
    result = complete_fit()
    result.band_table = {22: 2.5e9}
    waves = cold_waves(lock_at=2e-6)
    with pytest.raises(measure.MeasureError):
        model.lock_time(waves, 10, result)
    waves = cold_waves()
    waves["v(calfailm)"][-10:] = 1.0
    with pytest.raises(measure.MeasureError):
        model.lock_time(waves, 10, result)


def test_fit_settings_and_params_agree():
    result = complete_fit()
    result.f0_hz[13] = 3.24e9
    result.div_start_cycles = 1
    settings = result.to_settings(13)
    params = result.params(13)
    assert settings.frequency == params["vco_fband"] == 3.24e9
    assert settings.icp_up == params["cp_up"] and settings.icp_dn == params["cp_dn"]
    assert settings.div_start == params["div_start"] == 1
    assert params["vco_f0"] == pytest.approx(3.25e9)


def test_pump_mismatch_known_answer():
    print("pump mismatch: the worst difference anywhere in the sweep, either sign")
    vcp = np.linspace(0.15, 0.5, 8)
    up = np.full(8, 200e-6)
    down = up.copy()
    down[2], down[6] = 190e-6, 203e-6
    assert fit.pump_mismatch(vcp, up, down) == pytest.approx(10e-6)
    assert fit.pump_mismatch(vcp, down, up) == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        fit.pump_mismatch(vcp, up[:5], down)


def test_static_offset_known_answer():
    print("static offset: 10 uA over 100 ps of overlap and 2 uA over 4 ns, on 200 uA")
    offset = fit.static_offset_s(10e-6, 2e-6, 200e-6, 100e-12)
    assert offset == pytest.approx(5e-12 + 40e-12)
    assert fit.static_offset_s(10e-6, 0, 100e-6, 100e-12) == pytest.approx(10e-12)
    with pytest.raises(ValueError):
        fit.static_offset_s(10e-6, 2e-6, 0, 100e-12)
    with pytest.raises(ValueError):
        fit.static_offset_s(-1e-6, 2e-6, 200e-6, 100e-12)


def test_core_deck_pushes_the_ring_and_saves_its_nodes():
    print("band deck: the ring pushed through the operating point, only its nodes kept, the step given")
    bench = type("Bench", (), {"vdd": 0.7})()
    deck = fit.core_deck(bench, [16, 17], 0.05, 3e-9, step=3e-12)
    control = deck.index(".control\n")
    assert deck.index(".ic v(r0)=0 v(r4)=0.4") < control
    saved = " ".join(f"v(r{phase})" for phase in range(8))
    assert f"save {saved}\ntran 3e-12 3e-09 0 3e-12\nwrite" in deck
    assert "Voffset vpreset vmid 0.05" in deck


def test_a_picked_band_that_was_never_a_trial_is_measured(monkeypatch):
    # Every trial reads fast for the lowest target, so its search ends at band 0, which no run held
    table = {code: 2.5e9 * (1 + 0.01 * code) for code in range(128)}
    asked = []

    def bands(bench, name, codes, offset=0.0, step=fit.STEP):
        asked.append((name, list(codes)))
        return {code: table[code] + offset * 1.2e9 for code in codes}

    monkeypatch.setattr(fit, "band_frequencies", bands)
    result = fit.Fit(corner="ff")
    fit.fit_oscillator(None, result, targets={10: 2.45e9, 13: 3.25e9})
    assert ("bands_end", [0]) in asked
    assert result.bands[10] == 0
    assert result.f0_hz[10] == pytest.approx(2.5e9)
