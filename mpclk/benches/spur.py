"""Reference spur on transistors"""

import math
import os
import re

import numpy as np

from mpclk import behave, fit, loop, measure, spice
from mpclk.benches import common
from mpclk.benches import loop as loop_bench

N = 13
FREF = 250e6
PERIOD = 1 / FREF

# Cycles of the balance run, then of the spur run: settling and two groups compared
BALANCE_CYCLES = 10
# The pump's charge in the first cycles still carries the start, which shifted the balance found by up to 0.5 ps
BALANCE_FROM = 6
# Started at the balance, the phase error comes within 0.05 ps of its final value in four cycles at tt (3.28 to
# 3.13 ps, then 3.08 ps); the groups' 1 dB check guards the rest
SETTLE_CYCLES = 4
GROUP_CYCLES = 8
HARMONICS = 4
POINTS = 500
PERIODIC_DB = 1.0
PERIODIC_SPAN_DB = 30.0
WINDOW_POINTS = (0.15, 0.30, 0.50)
ENABLE_TIME = 0.5e-9
SAVED = "v(clk_ref) v(fb) v(ph0) v(vctrl) v(vcp) v(xlpf.vc1) v(up) v(dn)"

RUNS = {
    "balance": f"the loop bench's hybrid (transistor reference buffer, detector, pump, filter and bias with the "
               f"fitted oscillator and XSPICE divider) at N = {N}, started in lock by .ic, {BALANCE_CYCLES} cycles "
               "for the phase error at which the pump's charge a cycle is zero",
    "spur": f"the same hybrid started at that balance, {SETTLE_CYCLES} cycles to settle, then two groups of "
            f"{GROUP_CYCLES} cycles whose control-voltage ripple must agree within {PERIODIC_DB:g} dB",
}


def report(message):
    print(message, flush=True)


# Ripple and spur

def harmonics(time, volts, start, period, cycles, count, points=POINTS):
    """Peak amplitude and phase of harmonics 1 to count of the ripple over cycles whole periods from start.

    The record is resampled on points a period. A steady drift is taken out first, from the means of the first
    and last periods, so that it does not leak into the harmonics. Harmonic k is A_k cos(2 pi k (t - start) /
    period + phase_k).
    """
    time, volts = measure.check_waveform(time, volts, name="ripple")
    try:
        whole = not isinstance(cycles, bool) and float(cycles).is_integer() and cycles >= 2
        timing = math.isfinite(period) and period > 0 and math.isfinite(start)
    except (TypeError, ValueError):
        whole = timing = False
    if not whole:
        raise measure.MeasureError(f"the window must be a whole number of periods, at least 2, not {cycles}")
    if not timing:
        raise measure.MeasureError("the period must be positive and the start finite")
    cycles = int(cycles)
    if not 1 <= count < points // 2:
        raise measure.MeasureError(f"{count} harmonics cannot be read from {points} points a period")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")

    # Resample and take out the drift
    grid = start + period * np.arange(cycles * points) / points
    values = np.interp(grid, time, volts)
    slope = (values[-points:].mean() - values[:points].mean()) / ((cycles - 1) * period)
    values = values - slope * (grid - start)

    # Read the harmonics
    spectrum = np.fft.rfft(values) / values.size
    bins = cycles * np.arange(1, count + 1)
    amplitudes = 2 * np.abs(spectrum[bins])
    phases = np.angle(spectrum[bins])
    return amplitudes, phases, float(values.mean())


def spur_dbc(kvco, amplitude, harmonic, fref=FREF):
    """Narrow-band FM sideband of a control-voltage tone of peak amplitude at harmonic k of fref."""
    values = (kvco, amplitude, fref)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise measure.MeasureError("the spur needs a finite gain, amplitude and reference")
    if isinstance(harmonic, bool) or not float(harmonic).is_integer() or harmonic < 1:
        raise measure.MeasureError(f"harmonic {harmonic} is not a whole number from 1")
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise measure.MeasureError("the spur needs a positive gain, amplitude and reference")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * fref))


def worst_spur(spurs):
    """The largest spur (dBc) and its harmonic from (dBc, harmonic) pairs."""
    return measure.worst(spurs, "max")


def high_time(time, volts, level, start, stop):
    """Time that volts spends at or above level between start and stop."""
    time, volts = measure.check_waveform(time, volts, name="pulse")
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"the interval {start:.6g} to {stop:.6g} s lies outside the record")
    edges = measure.crossings(time, volts, level, "both", least=0, name="pulse")
    edges = edges[(edges > start) & (edges < stop)]
    bounds = np.concatenate(([start], edges, [stop]))
    high = np.interp(start, time, volts) >= level
    durations = np.diff(bounds)
    return float(durations[0 if high else 1::2].sum())


def balance_error(errors, charges, current):
    """The phase error at which the pump's charge a cycle is zero, from cycles near it.

    With fb late by e, the up pulse lasts e longer, so the charge rises by the up current for each second of
    error.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.size != charges.size:
        raise measure.MeasureError("errors and charges missing or of unequal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("errors or charges not finite")
    if not (math.isfinite(current) and current > 0):
        raise measure.MeasureError(f"pump current {current} is not positive")
    return float(np.mean(errors - charges / current))


def periodic_difference_db(first, second, span=PERIODIC_SPAN_DB):
    """Largest difference in dB between two groups' spurs, harmonic by harmonic.

    A harmonic more than span below the loudest one in both groups is left out, so that a spur near the
    simulator's floor cannot fail the check.
    """
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size == 0 or first.size != second.size:
        raise measure.MeasureError("group figures missing or of unequal length")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise measure.MeasureError("group figures not finite")
    loud = np.maximum(first, second) >= max(first.max(), second.max()) - span
    return float(np.max(np.abs(second - first)[loud]))


def leakage_ripple(leak, impedance):
    """Fundamental of the control voltage when the pump cancels a steady leakage with one short pulse a cycle.

    The pulse's charge is the leakage's charge over a period, and an impulse train of charge Q at fref has a
    fundamental of 2 Q fref, so the current's fundamental is twice the leakage.
    """
    return 2 * abs(leak) * abs(impedance)


# Runs

def hybrid_deck(bench, settings, vmid, vlock, osdi, spacing, point, uic, step, cycles):
    """The loop bench's hybrid at N, started in lock by .ic with fb late by step at the first reference edge.

    The circuit and the reference's edges are the loop bench's (mpclk.benches.loop.hybrid_circuit and
    hybrid_edges). Its reference has no edge before the first fb edge, which the detector would otherwise catch
    whenever it falls after the release.
    """
    release_time = loop_bench.HYBRID_RELEASE
    edges = loop_bench.hybrid_edges(settings, step, cycles)
    stop = edges[-1] - PERIOD / 2
    windows = loop_bench.hybrid_windows(edges, stop, uic)
    parameters = behave.loop_parameters(settings, bench.params.get("rscale", 1.0))
    parameters.update(loop_vmid=vmid, loop_release=release_time)
    release = f"pwl(0 {{vdd}} {release_time:.6g} {{vdd}} {release_time + 20e-12:.6g} 0)"
    filter_nodes = f".ic v(vctrl)={vlock:.6g} v(vcp)={vlock:.6g} v(xlpf.vc1)={vlock:.6g}"
    enable = "{vdd}"
    if uic:
        # Hold the pump off while the detector settles into reset: from 0 V its outputs turn the pump on at once
        enable = f"pwl(0 0 {ENABLE_TIME:.6g} 0 {ENABLE_TIME + 20e-12:.6g} {{vdd}})"
        held = " ".join(f"v({net})={bench.vdd:g}" for net in ("vdd", "bias_en", "pfd_rst", "rst", "n1", "n0"))
        start = "\n".join([loop_bench.hybrid_start(point, ".ic"), filter_nodes, f".ic {held} v(preset)=0 v(cp_en)=0"])
    else:
        start = "\n".join([f".nodeset {common.BIAS_GUESS}", filter_nodes])
    body = loop_bench.hybrid_circuit(edges, stop, parameters, release, start, windows, spacing, osdi, SAVED, uic,
                                     enable)
    return body, stop


def hybrid_run(bench, name, settings, vmid, vlock, osdi, point, step, cycles, uic=False):
    """One hybrid run, repeated as the loop bench repeats it, and whether it started by uic.

    A run whose operating point fails starts by uic from the top's point, and a run whose step collapses is
    repeated with a finer comb.
    """
    for spacing in loop_bench.COMBS:
        while True:
            body, stop = hybrid_deck(bench, settings, vmid, vlock, osdi, spacing, point, uic, step, cycles)
            label = name + "_uic" * uic
            try:
                return bench.run(label, body, stop=stop).waves, uic
            except spice.SimulationError as error:
                log = (bench.folder / f"{label}.log").read_text(errors="replace")
                if not uic and "operating point could not be simulated" in log:
                    report(f"{name}: the operating point failed, so the run starts by uic from the top's point")
                    uic = True
                    continue
                if "Timestep too small" not in str(error) or spacing == loop_bench.COMBS[-1]:
                    raise
                report(f"{name}: the time step collapsed with a {spacing * 1e12:.0f} ps comb, so the run is "
                       "repeated with a finer one")
                break
    raise spice.SimulationError(f"{name}: no comb left to try")


def edges_in_lock(waves, vdd, least):
    """Reference and fb edges at the detector's pins after the release, and fb less its reference edge."""
    ref = loop_bench.edges_of(waves, "v(clk_ref)", vdd, least=least)
    fb = loop_bench.edges_of(waves, "v(fb)", vdd, least=least)
    fb = fb[fb > loop_bench.HYBRID_RELEASE]
    nearest, errors = measure.pair_edges(ref, fb)
    if np.any(np.abs(errors) > 0.25 * PERIOD):
        raise measure.MeasureError(f"a fb edge is {np.max(np.abs(errors)) * 1e12:.0f} ps from its reference "
                                   "edge: the loop is not in lock")
    return nearest, errors


def filter_capacitance(bench):
    parts = fit.filter_values(bench.netlist.read_text())
    cscale = bench.params.get("cscale", 1.0)
    return parts, {name: parts[name] * cscale for name in ("c1", "c2", "c3")}


def pump_window(bench, points=WINDOW_POINTS):
    """Report the pump fit's leakage and up less down current at points across the vctrl window."""
    waves = spice.read_raw(bench.folder / "pump.raw")
    bare = {re.sub(r"^[vi]\((.*)\)$", r"\1", name): values for name, values in waves.items()}
    if missing := [name for name in ("vcp", "leakage", "upward", "down") if name not in bare]:
        raise spice.SimulationError(f"pump: the sweep wrote no {', '.join(missing)}")
    rows = []
    for volts in points:
        leak, up, down = (float(np.interp(volts, bare["vcp"], bare[name])) for name in ("leakage", "upward", "down"))
        rows.append(f"{volts:.2f} V: leakage into vcp {leak * 1e9:.3f} nA, up {up * 1e6:.1f} uA, "
                    f"down {down * 1e6:.1f} uA")
    report("pump: " + "; ".join(rows))


def fitted_gain(bench):
    """Pump, divider and the oscillator at N alone: what the hybrid and the spur need."""
    result = fit.Fit(corner=bench.corner)
    report("fitting the pump")
    fit.fit_pump(bench, result)
    pump_window(bench)
    report("fitting the divider")
    fit.fit_divider(bench, result, n=N)
    report(f"fitting the oscillator at N = {N}")
    fit.fit_oscillator(bench, result, targets={N: N * FREF})
    for name in ("icp_up_a", "icp_dn_a", "leak_a", "div_tcq_s"):
        value = getattr(result, name)
        if not (math.isfinite(value) and value >= 0):
            raise measure.MeasureError(f"fit: {name} is {value}")
    if not result.kvco_hz_per_v[N] > 0:
        raise measure.MeasureError(f"fit: Kvco is {result.kvco_hz_per_v[N]:.4g} Hz/V")
    report(f"fit at {bench.corner}: band {result.bands[N]}, f0 {result.f0_hz[N] / 1e9:.4f} GHz at vmid, Kvco "
           f"{result.kvco_hz_per_v[N] / 1e9:.3f} GHz/V; pump up {result.icp_up_a * 1e6:.1f} uA, down "
           f"{result.icp_dn_a * 1e6:.1f} uA at vmid, leakage {result.leak_a * 1e9:.2f} nA at most over "
           f"{fit.WINDOW[0]} to {fit.WINDOW[1]} V; divider clock to fb {result.div_tcq_s * 1e12:.1f} ps, start "
           f"{result.div_start_cycles} cycles late; cpu so "
           f"far {bench.cpu_min():.2f} min")
    return result


def requested_lock():
    """A lock voltage asked by the sign-off tool's --at spur_vctrl=V, for the crossing runs; None otherwise."""
    text = os.environ.get("SIGNOFF_SPUR_VCTRL")
    if text is None:
        return None
    value = float(text)
    if not fit.WINDOW[0] <= value <= fit.WINDOW[1]:
        raise ValueError(f"spur_vctrl {value} V lies outside the window {fit.WINDOW}")
    return value


# Bench

def run(bench):
    for name, text in RUNS.items():
        report(f"run {name}: {text}")
    report("figures: every figure comes from run spur, the transistor detector, pump and filter with the fitted "
           "oscillator gain")
    fitted = fitted_gain(bench)
    kvco, code = fitted.kvco_hz_per_v[N], fitted.bands[N]
    parts, capacitance = filter_capacitance(bench)

    # Lock voltage, or the band frequency that puts the lock at a requested voltage
    point = common.operating_point(bench, code)
    vmid = loop_bench.point_value(point, "xdut.vmid")
    f0 = fitted.f0_hz[N]
    vlock = vmid + (N * FREF - f0) / kvco
    asked = requested_lock()
    if asked is not None:
        f0 = N * FREF - kvco * (asked - vmid)
        report(f"the lock is moved from {vlock * 1e3:.1f} mV to {asked * 1e3:.1f} mV by an oscillator band "
               f"frequency of {f0 / 1e9:.4f} GHz")
        vlock = asked
    report(f"band {code}, vmid {vmid * 1e3:.1f} mV, Kvco {kvco / 1e9:.3f} GHz/V, so vctrl {vlock * 1e3:.1f} mV "
           "in lock")
    settings = behave.Settings(n=N, corner=bench.corner, f0=f0, kvco=kvco, icp_up=fitted.icp_up_a,
                               icp_dn=fitted.icp_dn_a, leak=fitted.leak_a, div_tcq=fitted.div_tcq_s,
                               div_start=fitted.div_start_cycles)
    osdi = behave.build_oscillator(bench.folder / "vco.osdi")
    vdd = bench.vdd

    # Find the pump's balance
    waves, uic = hybrid_run(bench, "balance", settings, vmid, vlock, osdi, point, 0.0, BALANCE_CYCLES)
    nearest, errors = edges_in_lock(waves, vdd, least=2)
    at = nearest - loop_bench.SAMPLE_BEFORE
    at = at[at < waves["time"][-1]]
    nodes = [(waves["v(xlpf.vc1)"], capacitance["c1"]), (waves["v(vcp)"], capacitance["c2"]),
             (waves["v(vctrl)"], capacitance["c3"])]
    charges = loop_bench.filter_charge(waves["time"], nodes, at)
    for cycle, (error, charge) in enumerate(zip(errors, charges)):
        report(f"balance: cycle {cycle}, phase error {error * 1e12:7.2f} ps, charge {charge * 1e15:7.3f} fC")
    if charges.size <= BALANCE_FROM:
        raise measure.MeasureError(f"balance: {charges.size} whole cycles, more than {BALANCE_FROM} needed")
    balance = balance_error(errors[BALANCE_FROM:charges.size], charges[BALANCE_FROM:], fitted.icp_up_a)
    step = balance - errors[0]
    report(f"balance: the pump's charge a cycle is zero at {balance * 1e12:.2f} ps, so the spur run starts "
           f"{step * 1e12:.2f} ps later")

    # Run in lock
    cycles = SETTLE_CYCLES + 2 * GROUP_CYCLES + 1
    waves, _ = hybrid_run(bench, "spur", settings, vmid, vlock, osdi, point, step, cycles, uic)
    nearest, errors = edges_in_lock(waves, vdd, least=cycles // 2)
    time = waves["time"]
    report("spur: phase errors " + " ".join(f"{error * 1e12:.2f}" for error in errors) + " ps")

    # Two groups of whole cycles, each from midway between reference edges
    starts = [nearest[0] + (SETTLE_CYCLES + group * GROUP_CYCLES) * PERIOD - PERIOD / 2 for group in (0, 1)]
    if starts[1] + GROUP_CYCLES * PERIOD > time[-1]:
        raise measure.MeasureError(f"spur: the run stops at {time[-1] * 1e9:.2f} ns, before its second group ends")
    groups = []
    for group, start in enumerate(starts):
        amplitudes, _, mean = harmonics(time, waves["v(vctrl)"], start, PERIOD, GROUP_CYCLES, HARMONICS)
        spurs = [spur_dbc(kvco, amplitude, k + 1) for k, amplitude in enumerate(amplitudes)]
        inside = (nearest > start) & (nearest < start + GROUP_CYCLES * PERIOD)
        up = [high_time(time, waves["v(up)"], vdd / 2, edge - PERIOD / 2, edge + PERIOD / 2)
              for edge in nearest[inside]]
        down = [high_time(time, waves["v(dn)"], vdd / 2, edge - PERIOD / 2, edge + PERIOD / 2)
                for edge in nearest[inside]]
        groups.append({"amplitudes": amplitudes, "spurs": spurs, "mean": mean, "offset": np.mean(errors[inside]),
                       "up": np.mean(up), "down": np.mean(down)})
        report(f"spur: cycles {SETTLE_CYCLES + group * GROUP_CYCLES} to "
               f"{SETTLE_CYCLES + (group + 1) * GROUP_CYCLES - 1}, vctrl {mean * 1e3:.3f} mV, ripple "
               + ", ".join(f"{amplitude * 1e6:.2f} uV ({spur:.2f} dBc) at {k + 1} fref"
                           for k, (amplitude, spur) in enumerate(zip(amplitudes, spurs)))
               + f"; offset {groups[-1]['offset'] * 1e12:.2f} ps, up on {groups[-1]['up'] * 1e12:.1f} ps, "
               f"dn on {groups[-1]['down'] * 1e12:.1f} ps a cycle")

    # Check the periodic steady state
    difference = periodic_difference_db(groups[0]["spurs"], groups[1]["spurs"])
    if difference > PERIODIC_DB:
        raise measure.MeasureError(f"spur: the two groups' spurs differ by {difference:.2f} dB, more than "
                                   f"{PERIODIC_DB:g} dB, so the ripple is not yet periodic")
    last = groups[1]
    worst, harmonic = worst_spur(zip(last["spurs"], range(1, HARMONICS + 1)))

    # Compare with the leakage alone
    filter_loop = loop.Loop(rscale=bench.params.get("rscale", 1.0), cscale=bench.params.get("cscale", 1.0),
                            **parts)
    impedance = complex(loop.impedance(filter_loop, FREF)[()])
    leak_ripple = leakage_ripple(fitted.leak_a, impedance)
    leak_on = fitted.leak_a / fitted.icp_a * PERIOD
    charge = last["amplitudes"][0] / (2 * FREF * abs(impedance))
    report(f"spur: the filter's transimpedance at fref is {abs(impedance):.1f} ohm; the leakage alone "
           f"({fitted.leak_a * 1e9:.2f} nA) would need {leak_on * 1e12:.3f} ps of extra on-time and give "
           f"{leak_ripple * 1e6:.3f} uV, "
           + (f"{spur_dbc(kvco, leak_ripple, 1):.1f} dBc" if leak_ripple > 0 else "no spur")
           + f"; the ripple found equals an impulse of {charge * 1e15:.3f} fC a cycle")
    report(f"spur: the figure is the transistor detector, pump and filter with the fitted oscillator gain "
           f"({kvco / 1e9:.3f} GHz/V), cycles {SETTLE_CYCLES + GROUP_CYCLES} to "
           f"{SETTLE_CYCLES + 2 * GROUP_CYCLES - 1} of run spur, ripple of the groups within {difference:.2f} dB")

    spice.figure("ref_dbc", last["spurs"][0])
    spice.figure("ref_worst_dbc", worst)
    spice.figure("worst_harmonic", harmonic)
    spice.figure("ripple_uv", last["amplitudes"][0] * 1e6)
    spice.figure("periodic_db", difference)
    spice.figure("offset_ps", last["offset"] * 1e12)
    spice.figure("up_on_ps", last["up"] * 1e12)
    spice.figure("dn_on_ps", last["down"] * 1e12)
    spice.figure("vctrl_mv", last["mean"] * 1e3)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("leak_na", fitted.leak_a * 1e9)
    spice.figure("icp_ua", fitted.icp_a * 1e6)


if __name__ == "__main__":
    spice.main(run)
