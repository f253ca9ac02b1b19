"""Phase noise and jitter from sensitivities and device noise"""

import math

import numpy as np

from mpclk import loop

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """A set of shifts, spectra or edges that can't be turned into noise figures."""


def _finite(values, name, least=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not numeric") from None
    if values.size < least:
        raise NoiseError(f"{name}: {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name}: not finite")
    return values


# Charge kicks

def kick_pwl(times, charge, width):
    """PWL text of a current source with one triangular pulse of the given charge at each time."""
    times = _finite(times, "kick times")
    if not (width > 0 and math.isfinite(charge)):
        raise NoiseError("a kick needs a positive width and a finite charge")
    if np.any(np.diff(times) <= width):
        raise NoiseError("kicks must rise in time and be further apart than their width")
    peak = 2 * charge / width
    points = ["0 0"]
    for at in times:
        points += [f"{at:.9e} 0", f"{at + width / 2:.9e} {peak:.6e}", f"{at + width:.9e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_shifts(edges, reference, kicks, settle, slow_times=tuple(np.geomspace(0.05e-9, 0.5e-9, 11))):
    """Edge shift caused by each kick, against a run without kicks.

    edges and reference are the ring's zero crossings of the two runs, one to one. Each kick moves the later edges
    by a step and by a slow part that grows as 1 - exp(-t / slow_time) (a bias node that the kick disturbs and
    that relaxes); edges within settle after a kick in either run are left out. The slow time that fits best is kept; longer ones
    than the kicks' spacing trade places with the later kicks' steps, so the default stops at 0.5 ns, and shorter
    ones than settle are skipped. With none left the model is the steps alone. Returns the
    whole shifts (step plus slow part, s), their slow parts (s), the slow time (s) and the fit's residual rms (s).
    """
    edges, reference = _finite(edges, "edges", least=8), _finite(reference, "reference edges", least=8)
    kicks = _finite(kicks, "kick times")
    if edges.shape != reference.shape:
        raise NoiseError(f"{edges.size} edges against {reference.size} reference edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must rise in time")
    if kicks[0] <= reference[0] or kicks[-1] + settle >= reference[-1]:
        raise NoiseError("every kick must fall between the first and last edge")
    difference = edges - reference
    spacing = np.median(np.diff(reference))
    if np.max(np.abs(difference)) > spacing / 2:
        raise NoiseError("an edge moved by more than half the edge spacing, so the runs can't be paired")
    unsettled = np.zeros(reference.size, dtype=bool)
    for at in kicks:
        # The earlier kicks may have moved an edge across this one's start, so test both runs' times
        unsettled |= (np.maximum(edges, reference) > at) & (np.minimum(edges, reference) < at + settle)
    keep = ~unsettled
    for number, at in enumerate(kicks):
        following = kicks[number + 1] if number + 1 < kicks.size else np.inf
        if not np.any(keep & (reference >= at + settle) & (reference < following)):
            raise NoiseError(f"kick {number} at {at:.4e} s has no settled edge before the next kick")
    times = reference[keep]
    steps = np.column_stack([(times >= at + settle).astype(float) for at in kicks])
    best = None
    # Skip slow times under the settling time: their part would be another step
    for slow_time in [time for time in slow_times if time >= settle] or [None]:
        slow = np.column_stack([steps[:, number] * (1 - np.exp(-np.maximum(times - at, 0) / slow_time))
                                for number, at in enumerate(kicks)]) if slow_time else np.zeros((times.size, 0))
        matrix = np.column_stack([np.ones(times.size), steps, slow])
        solution, _, rank, _ = np.linalg.lstsq(matrix, difference[keep], rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = float(np.sqrt(np.mean((difference[keep] - matrix @ solution) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, slow_time, solution)
    if best is None:
        raise NoiseError("the edges do not determine every kick's shift")
    residual, slow_time, solution = best
    count = kicks.size
    step = solution[1:1 + count]
    slow = solution[1 + count:] if slow_time else np.zeros(count)
    return step + slow, slow, slow_time or 0.0, residual


def kick_phases(rises, kicks, width):
    """Phase in cycles, 0 to 1, of each kick's centre after the latest rising reference edge before it."""
    rises = _finite(rises, "reference edges", least=2)
    kicks = _finite(kicks, "kick times") + width / 2
    phases = []
    for at in kicks:
        earlier = np.flatnonzero(rises <= at)
        if earlier.size == 0 or earlier[-1] + 1 >= rises.size:
            raise NoiseError(f"kick at {at:.4e} s is not inside a reference cycle")
        start, end = rises[earlier[-1]], rises[earlier[-1] + 1]
        phases.append((at - start) / (end - start))
    return np.array(phases)


def sensitivity(shifts, charge, period):
    """Phase change per injected charge (rad/C); a later edge is a negative phase change."""
    shifts = _finite(shifts, "shifts")
    if not (charge != 0 and period > 0):
        raise NoiseError("the sensitivity needs a charge and a positive period")
    return -2 * np.pi * shifts / (period * charge)


def linearity(small, large, ratio=2.0):
    """Largest deviation of large / ratio from small, as a fraction of the largest small value."""
    small, large = _finite(small, "small kicks"), _finite(large, "large kicks")
    if small.size != large.size:
        raise NoiseError("the two kick sets differ in length")
    scale = np.max(np.abs(small))
    if not scale > 0:
        raise NoiseError("the small kicks moved nothing")
    return float(np.max(np.abs(large / ratio - small)) / scale)


def at_phases(phases, values, targets):
    """Periodic linear interpolation of values at phases (cycles) to the target phases."""
    phases = _finite(phases, "phases", least=2) % 1.0
    values, targets = _finite(values, "values", least=2), _finite(targets, "target phases") % 1.0
    if values.shape != phases.shape:
        raise NoiseError("values must be one a phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples share a phase")
    wrapped = np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1]))
    return np.interp(targets, wrapped, np.concatenate((values[-1:], values, values[:1])))


def on_grid(phases, values, points=256):
    """Periodic linear interpolation of values at phases (cycles) onto a uniform grid of points from 0."""
    phases = _finite(phases, "phases", least=2) % 1.0
    values = np.asarray(values, dtype=float)
    if values.shape[0] != phases.size or not np.all(np.isfinite(values)):
        raise NoiseError("values must be finite and one a phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples share a phase")
    grid = np.arange(points) / points
    wrapped = np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1]))
    padded = np.concatenate((values[-1:], values, values[:1]))
    if padded.ndim == 1:
        return grid, np.interp(grid, wrapped, padded)
    return grid, np.column_stack([np.interp(grid, wrapped, padded[:, column]) for column in range(padded.shape[1])])


# Oscillator phase noise

def source_sensitivity(sensitivities, source, sink):
    """Phase change per charge (rad/C) of a noise current that carries charge out of node source into node sink.

    sensitivities maps each node to its impulse sensitivity on one phase grid. Ground ("0") moves no phase; any
    other node that is not in the map raises, since a node held in the noise run is not a quiet node in the ring.
    """
    def of(node):
        if node == "0":
            return None
        if node not in sensitivities:
            raise NoiseError(f"no impulse sensitivity was measured at {node}")
        return _finite(sensitivities[node], f"sensitivity at {node}", least=2)

    into, out = of(sink), of(source)
    if into is None and out is None:
        raise NoiseError(f"a source from {source} to {sink} moves no node")
    if into is not None and out is not None and into.shape != out.shape:
        raise NoiseError(f"the sensitivities at {source} and {sink} are not on one grid")
    if out is None:
        return into
    return -out if into is None else into - out


def phase_psd(frequency, white, flicker):
    """One-sided phase noise (rad^2/Hz) of a free-running oscillator from its noise sources.

    white holds (isf, density) pairs on one phase grid: a source's sensitivity (rad/C) and its white density
    (A^2/Hz, one-sided); each enters through the mean of isf^2 x density. flicker holds (isf, table) pairs, the
    table phase x frequency; each enters through the square of the mean of isf x its amplitude.
    """
    frequency = _finite(frequency, "frequency")
    if np.any(frequency <= 0):
        raise NoiseError("frequencies must be positive")
    if not white and not flicker:
        raise NoiseError("no noise source")
    fast = 0.0
    for isf, density in white:
        isf, density = _finite(isf, "isf", least=2), _finite(density, "white density")
        if isf.shape != density.shape or np.any(density < 0):
            raise NoiseError("isf and white density must share a grid, the density non-negative")
        fast += np.mean(isf ** 2 * density)
    slow = np.zeros(frequency.size)
    for isf, table in flicker:
        isf, table = _finite(isf, "isf", least=2), np.asarray(table, dtype=float)
        if table.shape != (isf.size, frequency.size) or np.any(table < 0) or not np.all(np.isfinite(table)):
            raise NoiseError("a flicker density is not a non-negative phase x frequency table")
        slow += np.mean(isf[:, None] * np.sqrt(table), axis=0) ** 2
    return (fast + slow) / (2 * np.pi * frequency) ** 2


def current_phase_psd(frequency, current_psd, hz_per_amp):
    """Phase noise (rad^2/Hz) from a current density (A^2/Hz) that moves the frequency by hz_per_amp."""
    frequency = _finite(frequency, "frequency")
    return (hz_per_amp / frequency) ** 2 * _finite(current_psd, "current density")


# Loop shaping

def vco_transfer(case, frequency):
    """Output phase per VCO phase: 1 / (1 + G)."""
    return 1 / (1 + loop.open_loop(case, frequency))


def reference_transfer(case, frequency):
    """Output phase per reference phase: N G / (1 + G)."""
    gain = loop.open_loop(case, frequency)
    return case.n * gain / (1 + gain)


def pump_phase_psd(case, frequency, current_psd, icp):
    """Output phase noise of a noise current at the pump's output, referred through 2 pi / Icp."""
    return np.abs(reference_transfer(case, frequency)) ** 2 * (2 * np.pi / icp) ** 2 * _finite(current_psd, "pump")


def filter_vctrl_psd(case, frequency, temperature_c):
    """vctrl noise (V^2/Hz) of R1 and R3 with the pump's output open."""
    s = 2j * np.pi * _finite(frequency, "frequency")
    r1, r3 = case.r1 * case.rscale, case.r3 * case.rscale
    c1, c2, c3 = case.c1 * case.cscale, case.c2 * case.cscale, case.c3 * case.cscale
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    shunt = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))
    divider = (1 / (s * c3)) / (shunt + r3 + 1 / (s * c3))
    from_r1 = (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2)) * divider
    return kt4 * (r1 * np.abs(from_r1) ** 2 + r3 * np.abs(divider) ** 2)


def filter_phase_psd(case, frequency, temperature_c):
    vco = np.abs(vco_transfer(case, frequency)) ** 2
    return vco * (case.kvco / np.asarray(frequency)) ** 2 * filter_vctrl_psd(case, frequency, temperature_c)


def reference_phase_psd(edge_jitter_s, fref):
    """One-sided phase density (rad^2/Hz) at the reference of white edge jitter sampled once a period."""
    if not (edge_jitter_s >= 0 and fref > 0):
        raise NoiseError("edge jitter must be non-negative and fref positive")
    return (2 * np.pi * fref * edge_jitter_s) ** 2 / (fref / 2)


# Edges

def edge_jitter(sensitivity_s_per_c, current_psd, step):
    """rms timing of an edge from white currents: each row of sensitivity (s/C) and density (A^2/Hz one-sided)
    is one node on a time grid of step."""
    sensitivity_s_per_c = _finite(sensitivity_s_per_c, "edge sensitivity")
    current_psd = _finite(current_psd, "edge noise")
    if sensitivity_s_per_c.shape != current_psd.shape or np.any(current_psd < 0) or not step > 0:
        raise NoiseError("edge sensitivity and noise must share a grid, with non-negative density")
    return float(np.sqrt(np.sum(sensitivity_s_per_c ** 2 * current_psd / 2) * step))


# Integration

def integrate_jitter(frequency, phase_psd, carrier, low=1e6, high=125e6):
    """rms jitter (s) of a one-sided phase density, integrated log-linearly from low to high."""
    frequency, phase_psd = _finite(frequency, "frequency", least=2), _finite(phase_psd, "phase density", least=2)
    if frequency.shape != phase_psd.shape or np.any(np.diff(frequency) <= 0) or np.any(phase_psd < 0):
        raise NoiseError("the phase density must be non-negative on a rising frequency grid")
    if not (carrier > 0 and frequency[0] <= low < high <= frequency[-1]):
        raise NoiseError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span {low:.3g} to {high:.3g}")
    grid = np.geomspace(low, high, 2000)
    positive = np.maximum(phase_psd, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(positive)))
    area = np.trapezoid(values * grid, np.log(grid))
    return float(np.sqrt(area) / (2 * np.pi * carrier))


def supply_jitter(hz_per_volt, ripple_peak, ripple_hz, case, carrier):
    """rms of the periodic jitter from a supply sine of ripple_peak volts at ripple_hz, through the loop."""
    if not (ripple_hz > 0 and carrier > 0 and math.isfinite(hz_per_volt) and ripple_peak >= 0):
        raise NoiseError("supply jitter needs a finite gain and a positive ripple frequency")
    phase_peak = abs(hz_per_volt) * ripple_peak / ripple_hz
    shaped = phase_peak * abs(vco_transfer(case, ripple_hz)[()])
    return shaped / (2 * np.pi * carrier) / math.sqrt(2)


def dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float) / 2, 1e-300))
