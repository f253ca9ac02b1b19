"""Jitter bench measurements on known answers"""

import math

import numpy as np
import pytest

from mpclk import fit, loop, measure, noise, spice
from mpclk.benches import jitter

KT = noise.BOLTZMANN * 300.15
CARRIER = 3.25e9
PERIOD = 1 / CARRIER


def show(label, value):
    print(f"  {label} = {value:.6g}")


# Kicks

def synthetic_runs(kicks, steps, slows, settle, slow_time=0.2e-9, count=600):
    """A quiet run of eight edges a period with fixed slot offsets and a slow drift, and the same run kicked.

    Each kick moves the later edges by its step and by a slow part that grows with slow_time. Edges inside a
    kick's settling window are spoiled, as a kick's own transient spoils them.
    """
    offsets = np.arange(8) / 8 * PERIOD + np.array([0, 1, -2, 0.5, 3, -1, 0, 2]) * 1e-13
    index = np.arange(count)
    quiet = 1e-9 + (index // 8) * PERIOD + offsets[index % 8] + 1e-18 * (index // 8) ** 2
    kicked = quiet.copy()
    spoiled = np.zeros(count, dtype=bool)
    for at, step, slow in zip(kicks, steps, slows):
        after = quiet >= at + settle
        kicked += np.where(after, step + slow * (1 - np.exp(-(quiet - at) / slow_time)), 0.0)
        spoiled |= (quiet > at) & (quiet < at + settle)
    return kicked + np.where(spoiled, 0.3e-12, 0.0), quiet


KICKS = 1e-9 + PERIOD * (3 + np.arange(12) * 2.05)
STEPS = np.array([1.2, -0.8, 0.3, -1.5, 0.0, 0.6, -0.05, 0.9, -0.4, 1.0, -1.1, 0.2]) * 1e-12
SLOWS = np.array([0.1, -0.2, 0.05, 0.3, -0.1, 0.0, 0.02, -0.15, 0.1, 0.2, -0.05, 0.1]) * 1e-12


def test_kick_shifts_recovers_both_signs():
    kicked, quiet = synthetic_runs(KICKS, STEPS, SLOWS, 0.5 * PERIOD)
    found, slow, slow_time, residual = noise.kick_shifts(kicked, quiet, KICKS, 0.5 * PERIOD,
                                                         slow_times=(0.05e-9, 0.2e-9, 0.5e-9))
    show("largest error (fs)", np.max(np.abs(found - STEPS - SLOWS)) * 1e15)
    assert slow_time == 0.2e-9
    assert np.allclose(found, STEPS + SLOWS, atol=1e-17)
    assert np.allclose(slow, SLOWS, atol=1e-17)
    assert residual < 1e-17


def test_kick_shifts_on_the_default_slow_times():
    kicked, quiet = synthetic_runs(KICKS, STEPS, SLOWS, 0.5 * PERIOD)
    found, _, slow_time, _ = noise.kick_shifts(kicked, quiet, KICKS, 0.5 * PERIOD)
    show("slow time (ns)", slow_time * 1e9)
    assert 0.15e-9 < slow_time < 0.25e-9
    assert np.max(np.abs(found - STEPS - SLOWS)) < 0.02e-12
    kicked, quiet = synthetic_runs(KICKS, STEPS, np.zeros(KICKS.size), 0.5 * PERIOD)
    steps_only, slow, slow_time, _ = noise.kick_shifts(kicked, quiet, KICKS, 0.5 * PERIOD, slow_times=())
    assert slow_time == 0 and not np.any(slow)
    assert np.allclose(steps_only, STEPS, atol=1e-17)


def test_kick_shifts_at_the_bench_spacing():
    # Kicks at the bench's spacing, slow parts of 0.16 ns, the bench's slow times up to the spacing
    kicks = jitter.kick_times(12, PERIOD, start=1e-9 + 3 * PERIOD)
    spacing = (jitter.KICK_SPACING + 1 / jitter.KICKS) * PERIOD
    slow_times = [time for time in jitter.SLOW_TIMES if time <= spacing]
    shortest = min(time for time in slow_times if time >= 0.5 * PERIOD)
    kicked, quiet = synthetic_runs(kicks, STEPS, SLOWS, 0.5 * PERIOD, slow_time=shortest)
    found, slow, slow_time, residual = noise.kick_shifts(kicked, quiet, kicks, 0.5 * PERIOD, slow_times)
    show("slow times tried", len(slow_times))
    show("largest error (fs)", np.max(np.abs(found - STEPS - SLOWS)) * 1e15)
    assert max(slow_times) <= spacing < jitter.SLOW_TIMES[-1]
    assert slow_time == shortest
    assert np.allclose(found, STEPS + SLOWS, atol=1e-17)
    assert residual < 1e-17


def test_kick_phases_cover_the_cycle_at_the_bench_spacing():
    kicks = jitter.kick_times(jitter.KICKS, PERIOD)
    steps = np.sort(np.round((kicks - kicks[0]) / PERIOD % 1 * jitter.KICKS).astype(int) % jitter.KICKS)
    show("kick spacing (periods)", (kicks[1] - kicks[0]) / PERIOD)
    assert np.array_equal(steps, np.arange(jitter.KICKS))


def test_kick_shifts_leave_out_an_edge_moved_past_a_kick():
    # Earlier kicks delay the edges by 4 ps, so the quiet edge 2 ps before the last kick comes after it when
    # kicked, and that kick's own transient spoils it
    quiet = 1e-9 + np.arange(400) * PERIOD / 8
    kicks = np.array([quiet[40] + 0.3 * PERIOD, quiet[100] + 0.3 * PERIOD, quiet[200] + 2e-12])
    steps = np.array([2e-12, 2e-12, -1e-12])
    kicked = quiet + sum(np.where(quiet >= at + 0.5 * PERIOD, step, 0.0) for at, step in zip(kicks, steps))
    kicked[200] = quiet[200] + 4e-12 + 0.3e-12
    for at in kicks:
        kicked[(quiet > at) & (quiet < at + 0.5 * PERIOD)] += 0.3e-12
    assert quiet[200] < kicks[2] < kicked[200]
    found, _, _, residual = noise.kick_shifts(kicked, quiet, kicks, 0.5 * PERIOD, slow_times=())
    show("largest error (fs)", np.max(np.abs(found - steps)) * 1e15)
    assert np.allclose(found, steps, atol=1e-17) and residual < 1e-17


def test_kick_shifts_refuses_garbled_edges():
    kicked, quiet = synthetic_runs(KICKS[:4], STEPS[:4], SLOWS[:4], 0.5 * PERIOD)
    bad = kicked.copy()
    bad[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(bad, quiet, KICKS[:4], 0.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(kicked[:100], quiet, KICKS[:4], 0.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(kicked[::-1], quiet[::-1], KICKS[:4], 0.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(kicked, quiet, np.append(KICKS[:4], quiet[-1] + 1e-9), 0.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(np.roll(kicked, 1), quiet, KICKS[:4], 0.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([], quiet, KICKS[:4], 0.5 * PERIOD)


def test_kick_phases_from_rising_edges():
    rises = 1e-9 + np.arange(10) * PERIOD
    kicks = rises[[2, 5]] + np.array([0.25, 0.75]) * PERIOD - 2e-12
    phases = noise.kick_phases(rises, kicks, 4e-12)
    assert np.allclose(phases, [0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(rises, [rises[-1] + 1e-12], 4e-12)


def test_kick_pwl_carries_the_charge():
    text = noise.kick_pwl([1e-9, 2e-9], 0.5e-15, 4e-12)
    numbers = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(numbers[:, 1], numbers[:, 0])
    show("charge (fC)", charge * 1e15)
    assert charge == pytest.approx(1.0e-15, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.kick_pwl([1e-9, 1e-9 + 2e-12], 0.5e-15, 4e-12)


# Impulse sensitivity

def test_sensitivity_from_a_synthetic_shift_set():
    phases = np.arange(32) / 32
    known = 2e13 * np.cos(2 * np.pi * phases) - 0.5e13
    charge = 0.5e-15
    # A positive sensitivity advances the edges: a negative time shift
    shifts = -known * charge * PERIOD / (2 * np.pi)
    found = noise.sensitivity(shifts, charge, PERIOD)
    assert np.allclose(found, known)
    assert noise.sensitivity([1e-12], 1e-15, PERIOD)[0] < 0


def test_linearity_picks_the_worst_in_either_order():
    small = np.array([1.0, -2.0, 0.5, 4.0])
    exact = 2 * small
    assert noise.linearity(small, exact) == 0
    spoiled_first = exact + np.array([0.4, 0.0, 0.0, 0.1])
    spoiled_last = exact + np.array([0.1, 0.0, 0.0, 0.4])
    assert noise.linearity(small, spoiled_first) == pytest.approx(0.2 / 4)
    assert noise.linearity(small, spoiled_last) == pytest.approx(0.2 / 4)
    with pytest.raises(noise.NoiseError):
        noise.linearity(small, exact[:3])
    with pytest.raises(noise.NoiseError):
        noise.linearity(np.zeros(4), exact)


def test_periodic_grid_wraps():
    phases = (np.arange(16) / 16 + 0.03) % 1
    values = np.cos(2 * np.pi * phases)
    grid, found = noise.on_grid(phases, values, 64)
    assert np.max(np.abs(found - np.cos(2 * np.pi * grid))) < 0.03
    table = np.column_stack([values, 2 * values])
    _, both = noise.on_grid(phases, table, 64)
    assert np.allclose(both[:, 1], 2 * both[:, 0])
    with pytest.raises(noise.NoiseError):
        noise.on_grid([0.1, 0.1], [1, 2])


# Phase noise

def test_white_noise_matches_hajimiri_lee():
    frequency = np.array([1e6, 1e7])
    gamma_rms, qmax, current = 0.5, 20e-15, 2e-22
    isf = np.full(64, gamma_rms / qmax)
    psd = noise.phase_psd(frequency, [(isf, np.full(64, current))], [])
    # L = Gamma_rms^2 in^2 / (2 qmax^2 dw^2)
    expected = 10 * np.log10(gamma_rms ** 2 * current / (2 * qmax ** 2 * (2 * np.pi * frequency) ** 2))
    assert np.allclose(noise.dbc(psd), expected)
    eight = noise.phase_psd(frequency, [(isf, np.full(64, current))] * 8, [])
    assert np.allclose(eight, 8 * psd)


def test_flicker_goes_through_the_mean():
    frequency = np.array([1e5, 1e6])
    grid = np.arange(64) / 64
    odd = 1e13 * np.sin(2 * np.pi * grid)
    table = np.outer(np.ones(64), 1e-18 / frequency)
    none = noise.phase_psd(frequency, [], [(odd, table)])
    assert np.max(none) < 1e-20
    offset = odd + 3e12
    some = noise.phase_psd(frequency, [], [(offset, table)])
    assert np.allclose(some, (3e12) ** 2 * 1e-18 / frequency / (2 * np.pi * frequency) ** 2)
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(frequency, [], [(odd, np.ones((64, 3)))])
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(frequency, [(odd, np.zeros(32))], [])
    with pytest.raises(noise.NoiseError):
        noise.phase_psd(frequency, [], [])


def test_source_sensitivity_is_the_difference_of_its_nodes():
    first, supply = np.array([2.0, -1.0, 0.5]), np.array([0.5, 0.5, 0.25])
    nodes = {"r0": first, "vring": supply}
    assert np.allclose(noise.source_sensitivity(nodes, "vring", "r0"), [1.5, -1.5, 0.25])
    assert np.allclose(noise.source_sensitivity(nodes, "r0", "vring"), [-1.5, 1.5, -0.25])
    assert np.allclose(noise.source_sensitivity(nodes, "0", "r0"), first)
    assert np.allclose(noise.source_sensitivity(nodes, "r0", "0"), -first)
    with pytest.raises(noise.NoiseError):
        noise.source_sensitivity(nodes, "r0", "r5")
    with pytest.raises(noise.NoiseError):
        noise.source_sensitivity(nodes, "vss", "r0")
    with pytest.raises(noise.NoiseError):
        noise.source_sensitivity(nodes, "0", "0")
    with pytest.raises(noise.NoiseError):
        noise.source_sensitivity({"r0": first, "vring": supply[:2]}, "vring", "r0")


def test_current_noise_through_the_tail_gain():
    psd = noise.current_phase_psd([1e6], [1e-22], 1e12)
    assert psd[0] == pytest.approx((1e12 / 1e6) ** 2 * 1e-22)


# Integration

def test_integration_of_a_flat_spectrum():
    frequency = np.geomspace(1e3, 1e9, 61)
    level = 1e-14
    found = noise.integrate_jitter(frequency, np.full(61, level), CARRIER)
    expected = math.sqrt(level * (125e6 - 1e6)) / (2 * math.pi * CARRIER)
    show("flat (fs)", found * 1e15)
    assert found == pytest.approx(expected, rel=1e-4)


def test_integration_of_a_falling_spectrum():
    frequency = np.geomspace(1e3, 1e9, 61)
    # -100 dBc/Hz at 1 MHz, falling 20 dB a decade
    psd = 2 * 10 ** (-100 / 10) * (1e6 / frequency) ** 2
    found = noise.integrate_jitter(frequency, psd, CARRIER)
    expected = math.sqrt(2e-10 * 1e12 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * CARRIER)
    show("falling (fs)", found * 1e15)
    assert found == pytest.approx(expected, rel=1e-4)


def test_integration_refuses_bad_grids():
    frequency = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(frequency[:30], np.ones(30), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(frequency, -np.ones(61), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(frequency, np.full(61, np.nan), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(frequency[::-1], np.ones(61), CARRIER)


def test_reference_density_holds_the_edge_variance():
    sigma, fref = 0.3e-12, 250e6
    psd = noise.reference_phase_psd(sigma, fref)
    assert psd * fref / 2 == pytest.approx((2 * math.pi * fref * sigma) ** 2)


def test_edge_jitter_from_a_flat_window():
    step, sensitivity, density = 1e-12, 1e3, 1e-22
    rows = np.full((2, 50), sensitivity)
    found = noise.edge_jitter(rows, np.full((2, 50), density), step)
    assert found == pytest.approx(math.sqrt(2 * 50 * step * sensitivity ** 2 * density / 2))
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(rows, np.full((2, 49), density), step)


# Loop shaping

def test_transfers_at_the_ends():
    case = loop.Loop(n=13, kvco=1.3e9)
    assert abs(complex(noise.reference_transfer(case, 1e3))) == pytest.approx(13, rel=1e-3)
    assert abs(complex(noise.vco_transfer(case, 1e3))) < 1e-3
    assert abs(complex(noise.vco_transfer(case, 1e9))) == pytest.approx(1, rel=0.02)
    pump = noise.pump_phase_psd(case, np.array([1e3]), np.array([1e-22]), 200e-6)
    assert pump[0] == pytest.approx(13 ** 2 * (2 * math.pi / 200e-6) ** 2 * 1e-22, rel=1e-3)


def test_filter_noise_integrates_to_kt_over_c():
    case = loop.Loop(r3=0.0, c3=1e-21)
    frequency = np.geomspace(1e-2, 1e15, 20001)
    psd = noise.filter_vctrl_psd(case, frequency, 27.0)
    total = np.trapezoid(psd * frequency, np.log(frequency))
    series = case.c1 * case.c2 / (case.c1 + case.c2)
    expected = KT * series / case.c2 ** 2
    show("integrated (uV^2)", total * 1e12)
    assert total == pytest.approx(expected, rel=0.01)


def test_supply_jitter_of_a_known_sine():
    case = loop.Loop(n=13, kvco=1.3e9)
    shaping = abs(complex(noise.vco_transfer(case, 1e6)))
    # 100 MHz/V and 10 mV give 1 MHz peak at 1 MHz: 1 rad peak
    time = np.linspace(0, 1e-6, 100001)
    phase = 1e8 * 0.01 / 1e6 * np.sin(2 * np.pi * 1e6 * time)
    direct = np.sqrt(np.mean(phase ** 2)) / (2 * math.pi * CARRIER) * shaping
    found = noise.supply_jitter(1e8, 0.01, 1e6, case, CARRIER)
    assert found == pytest.approx(direct, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.supply_jitter(1e8, 0.01, 0, case, CARRIER)


# Bench helpers

REFBUF = """* buffer
.subckt refbuf in out vdd vss
N1 mid in vss vss nmos_rvt l=20n nfin=3
N2 mid in vdd vdd pmos_rvt l=20n nfin=3
N3 out mid vss vss nmos_rvt l=20n nfin=8
N4 out mid vdd vdd pmos_rvt l=20n nfin=8
Cmid mid vss {cwire}
.ends refbuf
"""


def test_opened_cell_exposes_internal_nets():
    text, ports, internal = jitter.opened(REFBUF, "refbuf")
    assert ports == ["in", "out", "vdd", "vss"] and internal == ["mid"]
    assert text.startswith(".subckt refbuf_open in out vdd vss mid\n")
    with pytest.raises(spice.SimulationError):
        jitter.opened(REFBUF.replace("refbuf", "other"), "refbuf")
    with pytest.raises(spice.SimulationError):
        jitter.opened(REFBUF.replace("Cmid", "Ymid"), "refbuf")


def write_noise_raw(path, names, table):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row, values in enumerate(table):
        lines.append(f" {row}\t{values[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_densities_split_devices_and_flicker(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xring.x1.n1", "onoise_n.xring.x1.n1_1overf",
             "onoise_n.xring.x1.n1_id", "onoise_n.xcp.nup_src"]
    table = np.array([[1e6, 2e-12, 1e-12, 0.5e-12, 0.8e-12, 1.5e-12], [1e7, 1.5e-12, 0.9e-12, 0.2e-12, 0.8e-12, 1e-12]])
    raw = tmp_path / "noise.raw"
    write_noise_raw(raw, names, table)
    frequency, total, devices, flicker = jitter.densities(raw)
    assert np.allclose(frequency, [1e6, 1e7])
    assert np.allclose(total, table[:, 1] ** 2)
    assert set(devices) == {"n.xring.x1.n1", "n.xcp.nup_src"}
    assert np.allclose(flicker["n.xring.x1.n1"], table[:, 3] ** 2)
    with pytest.raises(spice.SimulationError):
        jitter.densities(tmp_path / "missing.raw")
    raw.write_text(raw.read_text()[:200])
    with pytest.raises(spice.SimulationError):
        jitter.densities(raw)


def test_wire_load_is_read_from_the_included_file(tmp_path):
    wires = tmp_path / "wire_doubled.sp"
    wires.write_text("* Wire load estimate\n.param cwire=0.30f\n")
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.param vdd=0.7\n.include "{wires}"\n')
    bench = spice.Bench(header, tmp_path / "cells.spice", tmp_path, "tt", 0.7, 25, {})
    assert jitter.wire_load(bench) == "0.30f"
    wires.write_text("* no value\n")
    with pytest.raises(spice.SimulationError):
        jitter.wire_load(bench)
    header.write_text("* tt\n")
    with pytest.raises(spice.SimulationError):
        jitter.wire_load(bench)


def test_phase_noise_table_reads_and_refuses(tmp_path):
    from mpclk import plots

    lines = ["# jitter bench at tt, transistor schematic with cwire = 0.15f: model-shaped estimate",
             "offset_hz,ring_dbc_hz,total_dbc_hz", "1000,-140.0,-100.0", "1e+06,-105.5,-91.6"]
    (tmp_path / "phase_noise.csv").write_text("\n".join(lines) + "\n")
    run, offset, sources = plots.phase_noise_table(tmp_path)
    assert run.startswith("jitter bench at tt")
    assert np.allclose(offset, [1e3, 1e6]) and np.allclose(sources["total"], [-100.0, -91.6])
    (tmp_path / "phase_noise.csv").write_text("\n".join(lines[:3] + ["1e+06,-105.5"]) + "\n")
    with pytest.raises(ValueError):
        plots.phase_noise_table(tmp_path)
    (tmp_path / "phase_noise.csv").unlink()
    with pytest.raises(FileNotFoundError):
        plots.phase_noise_table(tmp_path)


# Ring sources

RING = """.subckt ring r0 r1 r2 r3 r4 r5 r6 r7 vring vss
X1 r3 r7 r0 r4 vring vss cell
X2 r0 r4 r5 r1 vring vss cell
X3 r5 r1 r2 r6 vring vss cell
X4 r2 r6 r7 r3 vring vss cell
.ends ring
"""
CELL = """.subckt cell inp inn outp outn vring vss
N1 outp inp vss vss nmos_slvt l=20n nfin=4     $ 4 fins
N2 outp inp vring vring pmos_slvt
+ l=20n nfin=4
N3 outn inn vss vss nmos_slvt l=20n nfin=4
N4 outn inn vring vring pmos_slvt l=20n nfin=4
C1 outp vss {30f*cscale}
.ends cell
"""


def test_terminals_follow_the_netlist():
    nets = jitter.terminals(RING + CELL)
    print(f"  {len(nets)} devices")
    assert len(nets) == 16
    assert nets["n.xring.x1.n1"] == {"d": "r0", "g": "r3", "s": "0", "b": "0"}
    assert nets["n.xring.x1.n2"] == {"d": "r0", "g": "r3", "s": "vring", "b": "vring"}
    assert nets["n.xring.x2.n4"] == {"d": "r1", "g": "r4", "s": "vring", "b": "vring"}
    # A cascode node inside the cell keeps its own name, so it has no sensitivity
    cascode = CELL.replace("N2 outp inp vring vring", "N2 outp inp mid vring").replace(
        ".ends cell", "N9 mid inp vring vring pmos_slvt l=20n nfin=4\nR1 mid vss 1k\n.ends cell")
    nets = jitter.terminals(RING + cascode)
    assert nets["n.xring.x1.n2"]["s"] == "xring.x1.mid" and nets["r.xring.x1.r1"] == {"1": "xring.x1.mid", "2": "0"}
    with pytest.raises(spice.SimulationError):
        jitter.terminals(RING + CELL.replace("C1 outp", "L1 outp"))
    with pytest.raises(spice.SimulationError):
        jitter.terminals(RING.replace("X2 r0 r4 r5", "X2 r0 r5") + CELL)
    with pytest.raises(spice.SimulationError):
        jitter.terminals(CELL)


def ring_spectra(devices, points=16, frequency=(1e6, 1e8)):
    """Noise runs at each bias point: each (device, generator) carries its density at every frequency."""
    frequency = np.array(frequency)
    spectra = []
    for _ in range(points):
        found = {key: np.full(frequency.size, density) for key, density in devices.items()}
        spectra.append((frequency, sum(found.values()), found))
    return spectra


GRID_POINTS = 256
FLAT_R0, FLAT_VRING = 2e13, 1e13


def flat(pair, copy):
    nodes = jitter.ring_sensitivities(np.full(GRID_POINTS, FLAT_R0), np.full(GRID_POINTS, FLAT_VRING), copy)
    return noise.source_sensitivity(nodes, *pair)


def white_total(listed, frequency):
    white = [source for _, _, _, _, sources, _ in listed for source in sources]
    return noise.phase_psd(frequency, white, [])


def test_ring_sources_take_the_difference_of_their_nodes():
    nets = jitter.terminals(RING + CELL)
    pmos, nmos = 3e-22, 1e-22
    spectra = ring_spectra({("n.xring.x1.n2", "id"): pmos, ("n.xring.x1.n1", "id"): nmos})
    frequency = spectra[0][0]
    listed = jitter.ring_sources(spectra, nets, flat)
    found = white_total(listed, frequency)
    # Eight copies of each: the pmos between r0 and vring, the nmos between r0 and ground
    expected = 8 * (pmos * (FLAT_R0 - FLAT_VRING) ** 2 + nmos * FLAT_R0 ** 2) / (2 * np.pi * frequency) ** 2
    show("ring white at 1 MHz (dBc/Hz)", noise.dbc(found[0]))
    assert np.allclose(found, expected)
    assert {(device, pair) for device, _, pair, _, _, _ in listed} == {("n.xring.x1.n2", ("r0", "vring")),
                                                                       ("n.xring.x1.n1", ("r0", "0"))}

    # The pmos turned round (source at r0) gives the same noise
    turned = {**nets, "n.xring.x1.n2": {"d": "vring", "g": "r3", "s": "r0", "b": "vring"}}
    assert np.allclose(white_total(jitter.ring_sources(spectra, turned, flat), frequency), expected)

    # vring's sensitivity larger than r0's, in the other order, gives its own difference
    def swapped(pair, copy):
        nodes = jitter.ring_sensitivities(np.full(GRID_POINTS, FLAT_VRING), np.full(GRID_POINTS, 3 * FLAT_R0), copy)
        return noise.source_sensitivity(nodes, *pair)
    other = white_total(jitter.ring_sources(spectra, nets, swapped), frequency)
    assert np.allclose(other, 8 * (pmos * (FLAT_VRING - 3 * FLAT_R0) ** 2 + nmos * FLAT_VRING ** 2)
                       / (2 * np.pi * frequency) ** 2)


def test_ring_sources_refuse_unmeasured_nodes():
    cascode = CELL.replace("N2 outp inp vring vring", "N2 outp inp mid vring")
    nets = jitter.terminals(RING + cascode)
    spectra = ring_spectra({("n.xring.x1.n2", "id"): 3e-22, ("n.xring.x1.n1", "id"): 1e-22})
    with pytest.raises(noise.NoiseError):
        jitter.ring_sources(spectra, nets, flat)
    nets = jitter.terminals(RING + CELL)
    # A generator away from r0 that still reaches the probe, or one with no rule, can't be placed
    with pytest.raises(spice.SimulationError):
        jitter.ring_sources(ring_spectra({("n.xring.x1.n3", "id"): 1e-22}), nets, flat)
    with pytest.raises(spice.SimulationError):
        jitter.ring_sources(ring_spectra({("n.xring.x1.n1", "corl"): 1e-22}), nets, flat)
    with pytest.raises(spice.SimulationError):
        jitter.ring_sources(ring_spectra({("n.xtail.n1", "id"): 1e-22}), nets, flat)
    # A trace far under the probe's density is left out
    listed = jitter.ring_sources(ring_spectra({("n.xring.x1.n1", "id"): 1e-22, ("n.xring.x1.n3", "id"): 1e-30}),
                                 nets, flat)
    assert [device for device, *_ in listed] == ["n.xring.x1.n1"]


def test_ring_sources_count_a_source_between_ring_nodes_once():
    nets = jitter.terminals(RING + CELL)
    gate = 1e-22
    spectra = ring_spectra({("n.xring.x2.n1", "igd"): gate})
    listed = jitter.ring_sources(spectra, nets, flat)
    assert listed[0][2] == ("r0", "r5") and listed[0][3] == 0.5
    # r0 and r5 share r0's flat sensitivity, so the gate current moves nothing
    assert np.max(white_total(listed, spectra[0][0])) < 1e-30

    def r0_alone(pair, copy):
        nodes = jitter.ring_sensitivities(np.where(np.arange(GRID_POINTS) < 32, FLAT_R0, 0.0),
                                          np.zeros(GRID_POINTS), copy)
        return noise.source_sensitivity(nodes, *pair)
    found = white_total(jitter.ring_sources(spectra, nets, r0_alone), spectra[0][0])
    # r0 sees FLAT_R0 for an eighth of the cycle, r5 for another eighth: half of eight copies of two eighths
    expected = 0.5 * 8 * gate * FLAT_R0 ** 2 * (2 / 8) / (2 * np.pi * spectra[0][0]) ** 2
    assert np.allclose(found, expected)


def test_ring_sensitivities_rotate_vring_against_the_copies():
    grid = np.arange(GRID_POINTS) / GRID_POINTS
    first, supply = np.zeros(GRID_POINTS), np.sin(2 * np.pi * grid)
    density = np.zeros(GRID_POINTS)
    density[0] = 1.0
    total = sum(np.mean(noise.source_sensitivity(jitter.ring_sensitivities(first, supply, copy), "vring", "r0") ** 2
                        * density) for copy in range(8))
    # Copy k meets vring at k eighths of a cycle: the sum of sin^2 over eight eighths is 4
    assert total == pytest.approx(4 / GRID_POINTS)
    nodes = jitter.ring_sensitivities(np.sin(2 * np.pi * grid), supply, 0)
    assert nodes["r2"][64] == pytest.approx(nodes["r0"][0], abs=1e-12)
    assert nodes["r4"][128 + 10] == pytest.approx(nodes["r0"][10])
    with pytest.raises(noise.NoiseError):
        jitter.ring_sensitivities(np.zeros(250), np.zeros(250), 0)


def test_generators_are_split_by_device(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xring.x1.n1", "onoise_n.xring.x1.n1_1overf",
             "onoise_n.xring.x1.n1_id", "onoise_r.xring.x1.r_top_thermal"]
    table = np.array([[1e6, 2e-12, 1e-12, 0.5e-12, 0.8e-12, 1.5e-12], [1e7, 1.5e-12, 0.9e-12, 0.2e-12, 0.8e-12, 1e-12]])
    raw = tmp_path / "noise.raw"
    write_noise_raw(raw, names, table)
    frequency, total, found = jitter.generators(raw)
    assert set(found) == {("n.xring.x1.n1", "1overf"), ("n.xring.x1.n1", "id"), ("r.xring.x1.r_top", "thermal")}
    assert np.allclose(found["n.xring.x1.n1", "1overf"], table[:, 3] ** 2)
    assert np.allclose(total, table[:, 1] ** 2)
    write_noise_raw(raw, names[:3], table[:, :3])
    with pytest.raises(spice.SimulationError):
        jitter.generators(raw)


# Supply sensitivity

def test_ripple_fit_recovers_amplitude_and_phase():
    phases = np.array([0.0, 120.0, 240.0])
    values = 3.25e9 + 12e6 * np.sin(np.radians(phases - 40))
    mean, amplitude, shift = jitter.ripple_fit(phases, values)
    show("amplitude (MHz)", amplitude / 1e6)
    assert mean == pytest.approx(3.25e9) and amplitude == pytest.approx(12e6) and shift == pytest.approx(-40)
    _, amplitude, shift = jitter.ripple_fit([10, 100, 190, 280], 5 - 2 * np.sin(np.radians([10, 100, 190, 280])))
    assert amplitude == pytest.approx(2) and abs(shift) == pytest.approx(180)
    with pytest.raises(measure.MeasureError):
        jitter.ripple_fit([0, 360, 120], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        jitter.ripple_fit([0, 120, 240], [1, np.nan, 3])


def test_ripple_agreement_in_both_orders():
    assert jitter.ripple_agreement(1.0e9, 1.2e9) == pytest.approx(0.2)
    assert jitter.ripple_agreement(1.0e9, 0.8e9) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        jitter.ripple_agreement(1.0e9, 1.3e9)
    with pytest.raises(measure.MeasureError):
        jitter.ripple_agreement(1.3e9, 0.9e9)
    with pytest.raises(measure.MeasureError):
        jitter.ripple_agreement(1.0e9, np.nan)


def test_ac_table_reads_and_refuses(tmp_path):
    path = tmp_path / "supply_ac.txt"
    path.write_text(" frequency current_re current_im\n 1e3 6e-4 -1e-6\n 1e6 2.4e-4 -2.1e-4\n")
    frequency, current = jitter.read_ac(path)
    assert np.allclose(frequency, [1e3, 1e6]) and current[1] == pytest.approx(2.4e-4 - 2.1e-4j)
    path.write_text(" frequency current_re\n 1e3 6e-4\n 1e6 2.4e-4\n")
    with pytest.raises(spice.SimulationError):
        jitter.read_ac(path)
    path.write_text(" frequency current_re current_im\n 1e3 6e-4 x\n 1e6 2.4e-4 1\n")
    with pytest.raises(spice.SimulationError):
        jitter.read_ac(path)
    with pytest.raises(spice.SimulationError):
        jitter.read_ac(tmp_path / "missing.txt")


DECK = """
Vdd vdd 0 {vdd}
xtail band6 iref_band vctrl vmid vdd vring vdd 0 vcotail
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring
xbuf0 r0 vdd 0 0 0 0 ph0 vdd 0 phbuf
xtap0 ph0 vdd 0 divload
Cspine0 ph0 0 {25f*cscale}
Cw_vring vring 0 {cwire}
Cw_r0 r0 0 {cwire}
.nodeset v(r0)=0 v(r4)=0.4 v(xbias.enb)=0 v(xbias.core_n)=0.2 v(xbias.core_b)=0.2
.control
op
.endc
"""


def test_tail_deck_holds_vring_without_the_ring():
    deck = jitter.without_ring(DECK, 0.33)
    assert "xring" not in deck and "xbuf0" not in deck and "Cspine0" not in deck and "Cw_r0" not in deck
    assert ".nodeset v(xbias.enb)=0 v(xbias.core_n)=0.2 v(xbias.core_b)=0.2\n" in deck and "Cw_vring vring 0" in deck
    assert "Vhold_vring vring 0 dc 0.33\n.control" in deck
    with pytest.raises(spice.SimulationError):
        jitter.without_ring(DECK.replace("xring", "xcore"), 0.33)
    with pytest.raises(spice.SimulationError):
        jitter.without_ring(DECK + "Cextra r3 0 1f\n", 0.33)


# Kick edges and decks

def test_fine_crossings_beat_straight_lines_on_coarse_samples():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(2.0e-12, 3.0e-12, 4000))
    values = 0.35 * np.tanh(2.5 * np.sin(2 * np.pi * CARRIER * time + 0.3))
    exact = (np.arange(1, 2 * int(time[-1] * CARRIER) + 4) * np.pi - 0.3) / (2 * np.pi * CARRIER)
    inside = (time[5], time[-5])
    exact = exact[(exact > inside[0]) & (exact < inside[1])]
    fine = measure.fine_crossings(time, values, "both", least=10)
    linear = measure.crossings(time, values, 0.0, "both")
    fine, linear = (found[(found > inside[0]) & (found < inside[1])] for found in (fine, linear))
    show("straight line error (fs)", np.max(np.abs(linear - exact)) * 1e15)
    show("cubic error (fs)", np.max(np.abs(fine - exact)) * 1e15)
    assert fine.size == exact.size
    assert np.max(np.abs(fine - exact)) < 0.05 * np.max(np.abs(linear - exact))
    rises = measure.fine_crossings(time, values, "rise", least=10)
    assert np.all(np.diff(rises) > 0.9 * PERIOD)

    # A repeated time point next to a crossing keeps that crossing's straight line
    first = int(np.flatnonzero(np.diff(np.sign(values)) != 0)[5])
    repeated_time = np.insert(time, first, time[first])
    repeated = np.insert(values, first, values[first])
    found = measure.fine_crossings(repeated_time, repeated, "both", least=10)
    assert np.all(np.isfinite(found)) and found.size == measure.fine_crossings(time, values, "both").size
    with pytest.raises(measure.MeasureError):
        measure.fine_crossings(time[:50], values[:50], "rise", least=10)


def test_transient_keeps_only_what_it_writes():
    text = jitter.transient(3e-12, 1.23456789e-8, "v(r0) v(vring)")
    show("control lines", text.count("\n") + 1)
    assert text.splitlines() == ["save v(r0) v(vring)", "tran 3e-12 1.23456789e-08 0 3e-12",
                                 "write {raw} v(r0) v(vring)"]


def test_kick_step_keeps_the_jitter_rule_or_its_note():
    points = PERIOD / jitter.KICK_STEP
    show("points a cycle", points)
    assert points >= 100
    assert 2 * jitter.KICK_CHARGE * 1e15 <= 0.25


def test_values_at_phases_wrap_around_the_cycle():
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    found = noise.at_phases(phases, values, [0.1, 0.225, 0.975, 1.35, -0.15])
    show("value at 0.975", found[2])
    assert np.allclose(found, [1.0, 1.5, 2.5, 2.0, 4.0])
    with pytest.raises(noise.NoiseError):
        noise.at_phases([0.1, 0.1], [1.0, 2.0], [0.5])


# Detector in lock

class DetectorBench:
    """A stand-in bench that answers the detector deck with two cycles of known timing."""

    vdd = 0.7

    def __init__(self, late_flag=False):
        self.late_flag, self.decks = late_flag, []

    def run(self, name, deck, stop=None):
        self.decks.append((name, deck, stop))
        time = np.arange(0, stop, 0.5e-12)
        waves = {"time": time, "v(ref)": 0 * time, "v(fb)": 0 * time, "v(up)": 0 * time, "v(dn)": 0 * time,
                 "v(xpfd.clear)": np.full(time.size, self.vdd), "v(late)": 0 * time, "v(early)": 0 * time}
        for ref in (0.5e-9, 1.5e-9):
            fb, clear = ref + 10e-12, ref + 10e-12 + 60e-12 + 70e-12
            for key, start, end in (("v(ref)", ref, ref + 0.5e-9), ("v(fb)", fb, fb + 0.5e-9),
                                    ("v(up)", ref + 50e-12, clear + 40e-12), ("v(dn)", fb + 60e-12, clear + 40e-12)):
                waves[key] = np.maximum(waves[key], np.where((time >= start) & (time < end), self.vdd, 0.0))
            waves["v(xpfd.clear)"] = np.where((time >= clear) & (time < clear + 70e-12), 0.0, waves["v(xpfd.clear)"])
            if self.late_flag:
                waves["v(late)"] = np.where(time >= ref + 0.2e-9, self.vdd, waves["v(late)"])
        return spice.Result("", {}, waves)


def test_detector_in_lock_reads_two_cycles():
    bench = DetectorBench()
    fitted = fit.Fit(corner="tt")
    jitter.detector_in_lock(bench, fitted)
    (name, deck, stop), = bench.decks
    show("stop (ns)", stop * 1e9)
    assert name == "detector" and stop == pytest.approx(2.5e-9)
    assert deck == fit.detector_deck([0.0, 0.0], fit.DETECTOR_STEPS[0])
    assert fitted.pfd_tcq_s == pytest.approx(55e-12, abs=1e-12)
    assert fitted.pfd_treset_s == pytest.approx(70e-12, abs=1e-12)
    assert fitted.pfd_treset_q_s == pytest.approx(40e-12, abs=1e-12)


def test_detector_in_lock_refuses_a_flag():
    with pytest.raises(measure.MeasureError):
        jitter.detector_in_lock(DetectorBench(late_flag=True), fit.Fit(corner="tt"))
