"""Phase spacing under threshold mismatch at 3.25 GHz"""

import math
import os
import re

import numpy as np

from mpclk import measure, mismatch, spice
from mpclk.benches.common import (PARENTS, TRIM_CODES, TRIM_PINS, TRIM_RESET, band_sources, search_band, spine_loads,
                                  trim_levels, wire_loads)

TARGET = 3.25e9
MID_CODE = TRIM_RESET
# Least time points in any cycle that a run reads: for a frequency, and for edge timing such as the spacings
FREQUENCY_POINTS = 50
TIMING_POINTS = 200
# The tuning reads a frequency (154 points a cycle). The spacing runs take their step from the tuned frequency,
# 205 and three eighths points a cycle, so that every 8-cycle window meets each edge at eight phases of the step
# spread evenly. At 1.5 ps (205.04 points a cycle) the spacings read cycle by cycle beat by +-0.04 ps against the
# step, and the 8-cycle means kept up to 0.02 ps of it.
TUNE_STEP = 2e-12
SPACING_POINTS = 205 + 3 / 8
STEP = 1 / (TARGET * SPACING_POINTS)
# A seed run settles at the band search's step, since nothing is read there, and its windows then go on at the
# spacing step from every node's voltage at the end of the settling
SETTLE_STEP = 4e-12
# Each measured run reads its last cycles and checks them against as many cycles before them
CYCLES = 8
SETTLED = 0.1e-12
# What the self-bias may still move after the last window, from the move between the windows and its time constant
REMAINING = 0.02e-12
# Time constants of the self-bias that a measured run settles for before its two windows
SETTLE_TIME_CONSTANTS = 5
# Cycles a measured run lets the ring start before its two windows, however fast the self-bias settles
START_CYCLES = 4
# Spare cycles at the spacing step ahead of the two windows, so that they hold 2 CYCLES whole cycles of ph0
SPARE_CYCLES = 2
# The gates' offset from their final levels at which the fit of their settling stops
GATE_FLOOR = 0.05e-3
# Cycles of the gates' settling that the fit takes, the last before the offset reaches GATE_FLOOR
TAIL_CYCLES = 4
TUNE_CYCLES = 12
TUNE_WINDOW = 7
NOMINAL_CYCLES = 28
VCTRL_WINDOW = (0.15, 0.50)
VCTRL_START = (0.30, 0.33)
VCTRL_TRIES = 10
TOLERANCE = 2e-3
# The split by source runs fewer seeds than the figure, to save CPU time, and only when this variable is 1
SPLIT_SEEDS = mismatch.SEEDS[:4]
SPLIT_VARIABLE = "MPCLK_PHASE_SPLIT"
# Find each operating point first with 1 Gohm from every node to ground, and start the run itself from it. From a
# bare start the point is found only by gmin stepping, and at ff and -40 C the off devices' internal nodes (the
# divider dummies' gate loads first) carry so little current that the last steps' matrix is near-singular: the
# point failed or not with the last digit of vctrl. The shunt itself raised the frequency by 0.13% at ff, so no
# measured run keeps it.
SHUNT = 1e9
# Nodes whose shunted operating point starts a run's own
GUESSED = ("xbias.", "xtail.", "xbuf", "xtap", "ph", "vring", "vmid", "iref_")
RING = tuple(f"r{k}" for k in range(8))
# The top's own wire loads on the nets this deck shares with it
WIRED = ("iref_band", "iref_cp", "vmid", "vctrl", "vring", *(f"r{k}" for k in range(8)))
# Blocks varied, by the duty bench's instance paths. The figure varies all; the others split the spread by source.
# Mismatch in the bias and tail moves only the frequency (by up to 17% at the held vctrl), which the loop takes
# back, so those two stay nominal and every seed runs near 3.25 GHz.
SOURCES = {
    "all": ("xring", "buffers"),
    "ring": ("xring",),
    "buffers": ("buffers",),
}


def trim_sources(code, vdd):
    return "\n".join(f"V{pin} {pin} 0 {vdd if high else 0}" for pin, high in zip(TRIM_PINS, trim_levels(code)))


def deck(bench, band, vctrl, code=MID_CODE, seed=None, varied=(), stop=TUNE_CYCLES / TARGET, level=None, guess=None,
         analysis=None, probes=(), shunt=False, step=STEP, state=None, last=False):
    """Bias, tail, ring and buffers with their spines, divider dummies and wire loads, at a held vctrl.

    With level, the ring's eight nodes are held at that voltage while the operating point is found. guess (node
    to volts) gives the operating point's starting values, probes are further vectors for the transient to keep
    besides the eight phases, and analysis replaces the transient. shunt puts SHUNT from every node to ground.
    state (node to volts) holds every node at its voltage while the operating point is found, in place of guess
    and level, and last keeps every node's voltage over the transient's last steps only.
    """
    names = {}
    copies = ""
    if seed is not None:
        texts = [bench.netlist.read_text()] + [(spice.ROOT / parent).read_text() for parent in PARENTS]
        shifts = mismatch.Mismatch(seed, *texts)
        for cell, path in (("bias", "xbias"), ("vcotail", "xtail"), ("ring", "xring")):
            if path in varied:
                names[path] = shifts.instance(cell, path)
        for k in range(8 if "buffers" in varied else 0):
            names[f"xbuf{k}"] = shifts.instance("phbuf", f"xbuf{k}")
            names[f"xtap{k}"] = shifts.instance("divload", f"xtap{k}")
        print(shifts.summary(), flush=True)
        copies = shifts.text()

    def name(path, cell):
        return names.get(path, cell)

    trims = " ".join(TRIM_PINS)
    buffers = "\n".join(f"xbuf{k} r{k} {trims} ph{k} vdd 0 {name(f'xbuf{k}', 'phbuf')}\n"
                        f"xtap{k} ph{k} vdd 0 {name(f'xtap{k}', 'divload')}" for k in range(8))
    saved = " ".join([f"v(ph{k})" for k in range(8)] + list(probes))

    # Leave the ring to the solver unless it is held. With a nodeset on r0 and r4 the nominal operating point
    # failed at ff with the wires doubled.
    start = nodesets(guess or {"xbias.enb": 0, "xbias.core_n": 0.2, "xbias.core_b": 0.2})

    # Hold the ring at its running level for the operating point. Left free, a mismatched ring's operating
    # point can latch (stage outputs alike, alternating from stage to stage), and its start then puts a step
    # on each buffer's coupling capacitor.
    if level is not None:
        start += "\n.ic " + " ".join(f"v(r{k})={level:.6g}" for k in range(8))

    # Go on from a settled run's last voltages
    if state is not None:
        start = held(state)

    # Keep only the vectors that the transient reads
    save = ""
    if analysis is None and last:
        analysis = f"tran {step:.6g} {stop:.9g} {stop - 3 * step:.9g} {step:.6g}\nwrite {{raw}} all"
    elif analysis is None:
        save = f".save {saved}"
        analysis = f"tran {step:.6g} {stop:.9g} 0 {step:.6g}\nwrite {{raw}} {saved}"
    return f"""
* varied copies
{copies}
* supply, band, trim and control voltage
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{band_sources(band, bench.vdd)}
{trim_sources(code, bench.vdd)}
Vctrl vctrl 0 {vctrl:.6f}

* bias with a stand-in for the pump's reference diode
xbias en iref_band iref_cp vmid vdd 0 {name('xbias', 'bias')}
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4

* tail, ring and buffers, each phase with its spine and divider dummy
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid 0 vring vdd 0 {name('xtail', 'vcotail')}
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 {name('xring', 'ring')}
{buffers}
{spine_loads()}
{wire_loads(WIRED)}

{start}
{save}
.options {f"rshunt={SHUNT:.3g} " if shunt else ""}method=trap reltol=1e-3
.control
{analysis}
.endc
"""


def nodesets(guess):
    items = sorted(guess.items())
    return "\n".join(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in items[start:start + 8])
                     for start in range(0, len(items), 8))


def held(state):
    items = sorted(state.items())
    return "\n".join(".ic " + " ".join(f"v({node})={volts:.9g}" for node, volts in items[start:start + 8])
                     for start in range(0, len(items), 8))


def final_voltages(waves):
    """Every plain node's voltage at the last time point of a run."""
    found = {name[2:-1]: float(value[-1]) for name, value in waves.items()
             if name.startswith("v(") and re.fullmatch(r"v\([\w.]+\)", name)}
    if not all(f"ph{k}" in found and f"r{k}" in found for k in range(8)):
        raise spice.SimulationError("the settling run holds no voltage on some phase or ring node")
    return found


def node_voltages(waves, prefixes):
    """Operating point voltages of the plain nodes that begin with one of prefixes."""
    found = {}
    for name, value in waves.items():
        node = name[2:-1] if name.startswith("v(") else ""
        if node.startswith(prefixes) and re.fullmatch(r"[\w.]+", node):
            found[node] = float(value[0])
    return found


def nominal_point(bench, band, vctrl, code=MID_CODE, name=None, ring=False):
    """The shunted nominal deck's operating point on every node inside the bias, tail and buffers, as a guess.

    At ff the mismatched decks' operating points diverged from the default guess (seed 6 with the ring's
    nodeset, seed 8 without it), with the buffers' internal nodes at hundreds of volts before gmin and source
    stepping gave up. The nominal point at the same trim code leads them in; a point from another code failed
    at ff too. With ring, the ring's nodes (at its balance point) are in the guess as well.
    """
    name = name or f"point{code}"
    waves = bench.run(name, deck(bench, band, vctrl, code=code, shunt=True, analysis="op\nwrite {raw} all"),
                      parents=PARENTS).waves
    guess = node_voltages(waves, GUESSED + RING if ring else GUESSED)
    if len(guess) < 8 * 20 or "xbias.enb" not in guess:
        raise spice.SimulationError(f"{name}: the operating point holds {len(guess)} buffer and bias nodes")
    return guess


def simulate(bench, name, band, vctrl, cycles, **options):
    """One run of the deck over a whole number of target cycles: its waves."""
    stop = cycles / TARGET
    return bench.run(name, deck(bench, band, vctrl, stop=stop, **options), stop=stop, parents=PARENTS).waves


def phases(waves):
    return [waves[f"v(ph{k})"] for k in range(8)]


def ring_probes():
    return [f"v(r{k})" for k in range(8)]


def points_a_cycle(t, edges):
    """Fewest time points in any of the cycles that edges bound, each cycle from its first edge up to its next."""
    time = np.asarray(t, dtype=float)
    edges = measure.check_edges(edges, 2, "cycle edges")
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise measure.MeasureError("time must rise")
    if not (time[0] <= edges[0] and edges[-1] <= time[-1]):
        raise measure.MeasureError("the cycles are not inside the run")
    counts = np.searchsorted(time, edges[1:], "left") - np.searchsorted(time, edges[:-1], "left")
    return int(counts.min())


def check_points(name, waves, level, cycles, least, reading):
    """Time points a cycle over the last cycles of ph0, which must be at least least: the count."""
    edges = measure.crossings(waves["time"], waves["v(ph0)"], level, "rise", cycles + 1, f"{name} ph0")
    points = points_a_cycle(waves["time"], edges[-cycles - 1:])
    if points < least:
        raise measure.MeasureError(f"{name}: {points} time points in a cycle of its last {cycles}, "
                                   f"at least {least} needed for {reading}")
    print(f"{name}: at least {points} time points a cycle over its last {cycles} cycles ({least} needed for "
          f"{reading})", flush=True)
    return points


def window_mean(t, v, start, stop, name="waveform"):
    """Time average of v from start to stop."""
    time, volts = measure.check_waveform(t, v, name)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"{name}: window {start:.6g} to {stop:.6g} is not inside the run")
    times = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(times, time, volts)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def ring_level(t, ring, start, stop):
    """Mean of the ring's eight nodes from start to stop."""
    if ring is None or len(ring) != 8:
        raise measure.MeasureError("eight ring nodes needed")
    return float(np.mean([window_mean(t, node, start, stop, "ring node") for node in ring]))


def running_level(bench, waves):
    """The ring's mean level over the last whole cycles of ph0."""
    edges = measure.crossings(waves["time"], waves["v(ph0)"], bench.vdd / 2, "rise", CYCLES + 1, "ph0")
    return ring_level(waves["time"], [waves[f"v(r{k})"] for k in range(8)], edges[-CYCLES - 1], edges[-1])


def gate_probes():
    return [f"v(xbuf{k}.gate)" for k in range(8)]


def self_bias_time_constant(t, gates, edges, floor=GATE_FLOOR):
    """The settling time constant of the buffers' self-bias, from their gates' means over each cycle.

    Each gate's mean per cycle (edges bound the cycles) is compared with its mean over the last CYCLES cycles.
    The root mean square of these offsets over the gates is fitted, on a log scale, over the last TAIL_CYCLES
    cycles before it first falls under floor and after its peak, where the slowest mode is left. None of the
    gates may move by more than ten times floor in its last cycles.
    """
    if gates is None or len(gates) < 2:
        raise measure.MeasureError("two or more gates needed")
    edges = measure.check_edges(edges, CYCLES + 5, "cycle edges")
    centres = (edges[:-1] + edges[1:]) / 2
    offsets = []
    for index, gate in enumerate(gates):
        means = np.array([window_mean(t, gate, start, stop, f"gate {index}")
                          for start, stop in zip(edges[:-1], edges[1:])])
        if np.ptp(means[-CYCLES:]) > 10 * floor:
            raise measure.MeasureError(f"gate {index} still moves by {np.ptp(means[-CYCLES:]) * 1e3:.3g} mV in the "
                                       f"last {CYCLES} cycles")
        offsets.append(means[:-CYCLES] - means[-CYCLES:].mean())
    spread = np.sqrt(np.mean(np.square(offsets), axis=0))

    # Fit the tail, from the second cycle on, since the ring starts in the first
    peak = 1 + int(np.argmax(spread[1:]))
    below = np.flatnonzero(spread[peak:] < floor)
    end = peak + (below[0] if below.size else spread.size - peak)
    begin = max(peak, end - TAIL_CYCLES)
    if end - begin < 3:
        raise measure.MeasureError(f"the gates moved too little to fit their settling ({end - begin} cycles above "
                                   f"{floor * 1e3:.3g} mV)")
    slope = np.polyfit(centres[begin:end], np.log(spread[begin:end]), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("the gates move away from their final levels")
    return float(-1 / slope)


def run_cycles(time_constant):
    """Cycles of a measured run: the ring's start or the self-bias's settling, whichever is longer, then two windows."""
    if not (math.isfinite(time_constant) and time_constant > 0):
        raise measure.MeasureError(f"time constant {time_constant} must be positive")
    return max(START_CYCLES, math.ceil(SETTLE_TIME_CONSTANTS * time_constant * TARGET)) + 2 * CYCLES


def remaining_move(drift, window, time_constant):
    """What an exponential that moved by drift from one window to the next still has to move after the second."""
    if not all(math.isfinite(value) for value in (drift, window, time_constant)) or window <= 0 or time_constant <= 0:
        raise measure.MeasureError(f"drift {drift}, window {window} and time constant {time_constant} needed")
    ratio = math.exp(-window / time_constant)
    return abs(drift) * ratio / (1 - ratio)


def check_settled(name, waves, level, time_constant):
    """Spacing over the last cycles, checked against the cycles before them and the self-bias's time constant.

    Both windows must hold TIMING_POINTS time points in every cycle. The spacing result and that count.
    """
    points = check_points(name, waves, level, 2 * CYCLES, TIMING_POINTS, "edge timing")
    result = measure.settled_spacing(waves["time"], phases(waves), level, CYCLES, SETTLED, name=name)
    remaining = remaining_move(result.drift, CYCLES * result.late.period, time_constant)
    if remaining > REMAINING:
        raise measure.MeasureError(f"{name}: not settled, {result.moved} moved by {result.drift:.4g} between its "
                                   f"windows, so {remaining:.4g} is still to come (at most {REMAINING:.4g})")
    print(f"{name}: spacings moved {result.drift * 1e12:.3f} ps at most ({result.moved}) from the {CYCLES} cycles "
          f"before the last {CYCLES}, {remaining * 1e12:.4f} ps still to come", flush=True)
    return result, points


def settled(bench, name, band, vctrl, level, cycles, time_constant, step=STEP, guess=None, apart=True, **options):
    """Spacing over the last cycles of a run that starts with the ring at its running level, checked for settling.

    With apart, the run settles at SETTLE_STEP up to its last 2 CYCLES + SPARE_CYCLES cycles, which go on at step
    from every node's voltage at the end of the settling; without it, the whole run is at step.
    """
    if not apart:
        waves = simulate(bench, name, band, vctrl, cycles, level=level, guess=guess, step=step, **options)
        return check_settled(name, waves, bench.vdd / 2, time_constant)
    windows = 2 * CYCLES + SPARE_CYCLES
    if cycles <= windows:
        raise measure.MeasureError(f"{name}: {cycles} cycles leave none to settle before the windows")
    lead = simulate(bench, f"{name}_settle", band, vctrl, cycles - windows, level=level, guess=guess,
                    step=SETTLE_STEP, last=True, **options)
    waves = simulate(bench, name, band, vctrl, windows, state=final_voltages(lead), step=step, **options)
    return check_settled(name, waves, bench.vdd / 2, time_constant)


def bracket(readings, target):
    """The two adjacent readings (vctrl, frequency) that straddle target, or None."""
    ordered = sorted(readings)
    for (low, f_low), (high, f_high) in zip(ordered, ordered[1:]):
        if (f_low - target) * (f_high - target) < 0:
            return (low, f_low), (high, f_high)
    return None


def find_vctrl(read, target=TARGET, window=VCTRL_WINDOW, starts=VCTRL_START, tolerance=TOLERANCE,
               tries=VCTRL_TRIES):
    """vctrl in window at which read(vctrl, index) is within tolerance of target: (vctrl, reading).

    Secant steps from starts, each kept inside window and, once the target is bracketed, inside the bracket. The
    bracket is bisected when a secant step leaves it, or when the last step did not halve the error.
    """
    low, high = window
    readings = []
    for index in range(tries):
        if index < len(starts):
            vctrl = starts[index]
        else:
            vctrl = next_vctrl(readings, target, window, index > len(starts))
        if not low <= vctrl <= high:
            raise spice.SimulationError(f"vctrl {vctrl:.4g} V is outside {low:g} to {high:g} V")
        found = read(vctrl, index)
        readings.append((vctrl, found))
        if abs(found / target - 1) < tolerance:
            return vctrl, found
    raise spice.SimulationError(f"vctrl not found for {target / 1e9:g} GHz in {tries} runs: "
                                + ", ".join(f"{f / 1e9:.4f} GHz at {v * 1e3:.1f} mV" for v, f in readings))


def next_vctrl(readings, target, window, stepped=True):
    """The next vctrl: a secant step, or a bisection of the bracket. stepped says the last reading was a step's."""
    low, high = window
    (last_but_one, f_last_but_one), (last, f_last) = readings[-2], readings[-1]
    step = None
    if f_last != f_last_but_one:
        step = last + (target - f_last) * (last - last_but_one) / (f_last - f_last_but_one)
    straddled = bracket(readings, target)

    # Bisect a bracket when the secant leaves it or stalls
    if straddled:
        (left, _), (right, _) = straddled
        stalled = stepped and abs(f_last - target) > abs(f_last_but_one - target) / 2
        if step is None or not left < step < right or stalled:
            return (left + right) / 2
        return step

    # Without a bracket, move toward the target, at most to the window's end
    if step is None:
        raise spice.SimulationError(f"vctrl does not move the frequency ({f_last / 1e9:.4f} GHz at "
                                    f"{last_but_one * 1e3:.1f} and {last * 1e3:.1f} mV)")
    step = min(max(step, low), high)
    if any(abs(step - vctrl) < 1e-9 for vctrl, _ in readings):
        raise spice.SimulationError(f"{target / 1e9:g} GHz is not bracketed between {low:g} and {high:g} V: "
                                    + ", ".join(f"{f / 1e9:.4f} GHz at {v * 1e3:.1f} mV" for v, f in sorted(readings)))
    return step


def spacing_step(frequency):
    """Time step of the spacing runs at this frequency: SPACING_POINTS a cycle."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError(f"frequency {frequency} must be positive")
    return 1 / (frequency * SPACING_POINTS)


def tune(bench, band):
    """vctrl for 3.25 GHz at this band on short runs, the frequency read there, the ring's running level there,
    and the runs' fewest time points a cycle."""
    runs, points = [], []

    def read(vctrl, index):
        name = f"tune{index}"
        guess = nominal_point(bench, band, vctrl, name=f"point_tune{index}", ring=True)
        waves = simulate(bench, name, band, vctrl, TUNE_CYCLES, guess=guess, probes=ring_probes(), step=TUNE_STEP)
        points.append(check_points(name, waves, bench.vdd / 2, TUNE_WINDOW, FREQUENCY_POINTS, "a frequency"))
        found = 1 / measure.phase_spacing(waves["time"], phases(waves), bench.vdd / 2, TUNE_WINDOW, name).period
        print(f"vctrl {vctrl * 1e3:.1f} mV: {found / 1e9:.4f} GHz", flush=True)
        runs.append(waves)
        return found

    vctrl, found = find_vctrl(read)
    return vctrl, found, running_level(bench, runs[-1]), min(points)


def worst_over_seeds(errors):
    """Largest absolute spacing error and its seed, from a mapping of seed to err_max."""
    if not errors:
        raise measure.MeasureError("no seeds")
    return measure.worst(((value, seed) for seed, value in errors.items()), "abs")


def spread(errors):
    """Sigma of all spacing errors about zero, the largest absolute one and its seed, from seed to eight errors."""
    if not errors:
        raise measure.MeasureError("no seeds")
    table = {}
    for seed, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (8,) or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"seed {seed}: eight finite spacing errors needed")
        table[seed] = values
    sigma = float(np.sqrt(np.mean(np.concatenate(list(table.values())) ** 2)))
    largest, seed = worst_over_seeds({seed: np.max(np.abs(values)) for seed, values in table.items()})
    return sigma, largest, seed


def trim_shift(low, high):
    """Largest move of any rising-edge spacing between two runs."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (8,) or high.shape != (8,) or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("two sets of eight finite spacings needed")
    return float(np.max(np.abs(high - low)))


def split_asked():
    """Whether SPLIT_VARIABLE asks for the split by source: unset, 0 or 1."""
    value = os.environ.get(SPLIT_VARIABLE, "").strip()
    if value not in ("", "0", "1"):
        raise spice.SimulationError(f"{SPLIT_VARIABLE} must be 0 or 1, not {value!r}")
    return value == "1"


def seed_plan(split):
    """The mismatch runs as (source, seeds): every device on every seed, then the split's sources if asked."""
    plan = [("all", mismatch.SEEDS)]
    if split:
        plan += [("ring", SPLIT_SEEDS), ("buffers", SPLIT_SEEDS)]
    return plan


def run(bench):
    split = split_asked()
    print(f"split by source: {'on' if split else f'off (set {SPLIT_VARIABLE}=1, or run make phase-split)'}",
          flush=True)

    # Pick the band and hold vctrl at 3.25 GHz
    stages = {}
    band = search_band(bench, TARGET)
    stages["band search"] = bench.cpu_min()
    vctrl, found, level, tune_points = tune(bench, band)
    stages["tuning"] = bench.cpu_min()
    step = spacing_step(found)
    print(f"band {band}, vctrl {vctrl * 1e3:.1f} mV, ring running level {level * 1e3:.1f} mV; spacing runs at "
          f"{step * 1e12:.4f} ps, {SPACING_POINTS:g} points a cycle of {found / 1e9:.4f} GHz", flush=True)
    guess = nominal_point(bench, band, vctrl)

    # Nominal spacing, whose gates give the self-bias's time constant
    waves = simulate(bench, "nominal", band, vctrl, NOMINAL_CYCLES, level=level, guess=guess, probes=gate_probes(),
                     step=step)
    edges = measure.crossings(waves["time"], waves["v(ph0)"], bench.vdd / 2, "rise", NOMINAL_CYCLES - 2, "ph0")
    time_constant = self_bias_time_constant(waves["time"], [waves[probe] for probe in gate_probes()], edges)
    cycles = run_cycles(time_constant)
    print(f"self-bias time constant {time_constant * 1e12:.0f} ps, so the other runs last {cycles} cycles",
          flush=True)
    moves, points = {}, {}
    nominal, points["nominal"] = check_settled("nominal", waves, bench.vdd / 2, time_constant)
    moves["nominal"] = nominal.drift
    print(f"nominal: {nominal.late.period * 1e12:.2f} ps, spacings "
          + " ".join(f"{value * 1e12:.2f}" for value in nominal.late.spacings), flush=True)

    # Trim at both ends, each run whole at the spacing step. Their settling moves are the bench's largest at every
    # corner, and a settling at SETTLE_STEP moved them by up to 0.017 ps at tt.
    ends = {}
    for code in (0, TRIM_CODES - 1):
        ends[code], points[f"trim{code}"] = settled(bench, f"trim{code}", band, vctrl, level, cycles, time_constant,
                                                    code=code, guess=nominal_point(bench, band, vctrl, code),
                                                    step=step, apart=False)
        moves[f"trim{code}"] = ends[code].drift
    shift = trim_shift(ends[0].late.spacings, ends[TRIM_CODES - 1].late.spacings)
    stages["nominal and trim runs"] = bench.cpu_min()

    # Seeds with every device varied, then the split by source on fewer seeds when asked
    errors = {source: {} for source in SOURCES}
    for source, seeds in seed_plan(split):
        for seed in seeds:
            name = f"seed{seed}" if source == "all" else f"seed{seed}_{source}"
            result, points[name] = settled(bench, name, band, vctrl, level, cycles, time_constant, seed=seed,
                                           varied=SOURCES[source], guess=guess, step=step)
            late = result.late
            errors[source][seed] = late.errors
            moves[name] = result.drift
            print(f"{name} ({source} varied): {1 / late.period / 1e9:.4f} GHz, worst {late.err_max * 1e12:.3f} ps "
                  f"at {late.worst}, errors " + " ".join(f"{value * 1e12:+.3f}" for value in late.errors),
                  flush=True)
            print(f"  cpu so far {bench.cpu_min():.2f} min", flush=True)
        stages["seeds, every device varied" if source == "all" else "split by source"] = bench.cpu_min()

    # Print each stage's own CPU time
    before = 0
    for stage, total in stages.items():
        print(f"cpu {stage}: {total - before:.2f} min", flush=True)
        before = total

    sigma, worst, seed = spread(errors["all"])
    print(f"every device varied, seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}: sigma {sigma * 1e12:.3f} ps, "
          f"worst {worst * 1e12:.3f} ps (seed {seed})", flush=True)
    if split:
        splits = {source: spread(errors[source]) for source in ("ring", "buffers")}
        alike = spread({seed: errors["all"][seed] for seed in SPLIT_SEEDS})
        first, last = SPLIT_SEEDS[0], SPLIT_SEEDS[-1]
        for source, label in (("ring", "ring stages only"), ("buffers", "buffers and divider dummies only")):
            part_sigma, part_worst, part_seed = splits[source]
            print(f"split, {label}, seeds {first} to {last}: sigma {part_sigma * 1e12:.3f} ps, "
                  f"worst {part_worst * 1e12:.3f} ps (seed {part_seed})", flush=True)
        print(f"split, every device varied, seeds {first} to {last}: sigma {alike[0] * 1e12:.3f} ps against "
              f"{math.hypot(splits['ring'][0], splits['buffers'][0]) * 1e12:.3f} ps from the split's root sum of "
              f"squares", flush=True)
    move, moved = measure.worst(((value, name) for name, value in moves.items()), "abs")
    fewest, fewest_run = min((count, name) for name, count in points.items())
    print(f"worst seed {seed}; largest settling move {move * 1e12:.3f} ps, in {moved}", flush=True)
    print(f"time points a cycle: at least {tune_points} in the tuning runs (step {TUNE_STEP * 1e12:g} ps), at least "
          f"{fewest} in the measured runs (step {step * 1e12:.4f} ps, in {fewest_run})", flush=True)
    spice.figure("spacing_err_max_ps", worst * 1e12)
    spice.figure("spacing_sigma_ps", sigma * 1e12)
    if split:
        spice.figure("spacing_sigma_ring_ps", splits["ring"][0] * 1e12)
        spice.figure("spacing_err_ring_max_ps", splits["ring"][1] * 1e12)
        spice.figure("spacing_sigma_buffers_ps", splits["buffers"][0] * 1e12)
        spice.figure("spacing_err_buffers_max_ps", splits["buffers"][1] * 1e12)
        spice.figure("split_seeds", len(SPLIT_SEEDS))
    spice.figure("sigma_mv_one_fin", mismatch.SIGMA_ONE_FIN * 1e3)
    spice.figure("spacing_err_nominal_ps", nominal.late.err_max * 1e12)
    spice.figure("trim_shift_ps", shift * 1e12)
    spice.figure("settle_move_max_ps", move * 1e12)
    spice.figure("self_bias_time_constant_ps", time_constant * 1e12)
    spice.figure("tune_points_a_cycle", tune_points)
    spice.figure("spacing_points_a_cycle", fewest)


if __name__ == "__main__":
    spice.main(run)
