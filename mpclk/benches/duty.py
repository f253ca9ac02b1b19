"""Duty cycle after trim under mismatch"""

import sys
import zlib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mpclk import measure, mismatch, spice
from mpclk.benches.common import BIAS_GUESS, RING_GUESS, band_sources, search_band, spine_loads, wire_loads
from mpclk.benches.slots import ring_edges

TARGET = 3.25e9
PHASES = 8
BITS = 5
CODES = 1 << BITS
RESET_CODE = 16
PARENTS = ("analog/ring.sp", "analog/divider.sp")
WIRED = ("iref_band", "iref_cp", "vmid", "vring", *(f"r{k}" for k in range(8)))
# A 4 ps step moved single-cycle duty readings by up to 0.15%, 2 ps by 0.015%.
STEP = 2e-12

# Oscillator runs
VCTRL_TRIALS = (0.25, 0.40)
FREQUENCY_STOP = 4e-9
FREQUENCY_STEP = 4e-12
# The buffers' self-biased inputs settle within about ten cycles, so the first slot waits for them.
START_CYCLES = 12
# Each code is held for a slot: one cycle to settle, then the whole cycles between the rising edges of the next three.
SLOT_CYCLES = 4
SETTLE_CYCLES = 1
MEASURED = (16, 0, 8, 15, 24, 31, 16)
CONFIRM_SETTLE_CYCLES = 2
CONFIRM_CYCLES = 5

# Detector runs
CLOCK = 4e-9
# The input difference sweeps up from -18 mV to +18 mV and back, after a start in which the kicks of the first clock
# edges settle on the averages and the reference. The comparator's kicks shift the reference by a few millivolts
# with the recent decisions, so the flips of the two directions are averaged.
SWEEP = 0.018
SWEEP_CYCLES = 40
START_DECISIONS = 8
# Decisions are not read while the averages round the top of the ramp.
TURN_DECISIONS = 12


class Table(NamedTuple):
    """Duty and mean level of each phase (rows) at each measured code (columns)."""
    codes: np.ndarray
    duty: np.ndarray
    mean: np.ndarray


# Netlist pieces

def cell_texts(bench):
    """Every subcircuit the decks use, as they stand at run time."""
    return [bench.netlist.read_text(), *((spice.ROOT / parent).read_text() for parent in PARENTS)]


def varied_cells(bench, seed):
    """Copies of ring, buffers, taps and detector with this seed's threshold shifts, keyed by instance path."""
    varied = mismatch.Mismatch(seed, *cell_texts(bench))
    names = {"xring": varied.instance("ring", "xring"), "xdd": varied.instance("dutydet", "xdd")}
    for k in range(PHASES):
        names[f"xbuf{k}"] = varied.instance("phbuf", f"xbuf{k}")
        names[f"xtap{k}"] = varied.instance("divload", f"xtap{k}")
    print(varied.summary(), flush=True)
    return varied.text(), names


def bits(code):
    return [code >> bit & 1 for bit in range(BITS - 1, -1, -1)]


def oscillator(bench, band, vctrl, names, trims):
    """Bias, tail, ring, buffers, taps and spine loads with vctrl held. trims maps phase to its five trim nets."""
    lines = ["* supply, bias and band", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "xbias en iref_band iref_cp vmid vdd 0 bias",
             "* stand-in for the pump's reference diode",
             "Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4",
             band_sources(band, bench.vdd), f"Vctrl vctrl 0 {vctrl:.6g}",
             "* tail with its gate filter bypassed, as from reset until the loop closes",
             "xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid vdd vring vdd 0 vcotail",
             f"xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 {names['xring']}", "* buffers, divider taps and spine"]
    for k in range(PHASES):
        lines.append(f"xbuf{k} r{k} {' '.join(trims[k])} ph{k} vdd 0 {names[f'xbuf{k}']}")
        lines.append(f"xtap{k} ph{k} vdd 0 {names[f'xtap{k}']}")
    lines += [spine_loads(), "* wire loads of the top", wire_loads(WIRED),
              f".nodeset {RING_GUESS} {BIAS_GUESS}", ".options method=trap reltol=1e-3"]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def stepped(levels, times, edge=10e-12):
    """PWL holding levels[i] from times[i]."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(times[index], levels[index - 1]), (times[index] + edge, levels[index])]
    return pwl(points)


# Nominal tuning

def nominal_names():
    names = {"xring": "ring", "xdd": "dutydet"}
    for k in range(PHASES):
        names[f"xbuf{k}"], names[f"xtap{k}"] = "phbuf", "divload"
    return names


def reset_trims():
    return {k: ["vdd"] + ["0"] * (BITS - 1) for k in range(PHASES)}


def frequency_at(bench, band, vctrl, name):
    deck = "\n".join([oscillator(bench, band, vctrl, nominal_names(), reset_trims()), ".control",
                      f"tran {FREQUENCY_STEP:.3g} {FREQUENCY_STOP:.6g} 0 {FREQUENCY_STEP:.3g}",
                      "write {raw} " + " ".join(f"v(r{k})" for k in range(PHASES)), ".endc"])
    waves = bench.run(name, deck, stop=FREQUENCY_STOP, parents=PARENTS).waves
    edges = ring_edges(waves)
    edges = edges[edges > FREQUENCY_STOP / 2]
    if edges.size < 9:
        raise spice.SimulationError(f"{name}: {edges.size} ring edges in the second half, the ring did not run")
    return (edges.size - 1) / (8 * (edges[-1] - edges[0]))


def tune(bench):
    """The band that the search picks for N = 13, then vctrl for 3.25 GHz by a secant through two runs."""
    band = search_band(bench, TARGET)
    low, high = (frequency_at(bench, band, level, f"vctrl{index}") for index, level in enumerate(VCTRL_TRIALS))
    vctrl = VCTRL_TRIALS[0] + (TARGET - low) * (VCTRL_TRIALS[1] - VCTRL_TRIALS[0]) / (high - low)
    print(f"band {band}: {low / 1e9:.4f} GHz at vctrl {VCTRL_TRIALS[0]} V, {high / 1e9:.4f} GHz at {VCTRL_TRIALS[1]} V,"
          f" so vctrl {vctrl:.4f} V for {TARGET / 1e9:g} GHz", flush=True)
    if not 0.15 <= vctrl <= 0.50:
        raise spice.SimulationError(f"vctrl {vctrl:.3f} V for {TARGET / 1e9:g} GHz lies outside the 0.15 to 0.50 V window")
    return band, vctrl


# Trim tables

def slot_starts(count, period):
    return START_CYCLES * period + np.arange(count) * SLOT_CYCLES * period


def node(waves, name):
    """A node voltage from a raw file written by name or with write all."""
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise spice.SimulationError(f"no vector for node {name}")


def table_deck(bench, band, vctrl, names, codes, period):
    """All eight buffers on one trim bus that steps through codes. Every node is written, so a later run can start
    from the last point."""
    trims = {k: [f"trim{bit}" for bit in range(BITS - 1, -1, -1)] for k in range(PHASES)}
    starts = slot_starts(len(codes), period)
    stop = starts[-1] + SLOT_CYCLES * period
    levels = np.array([bits(code) for code in codes]) * bench.vdd
    sources = [f"Vtrim{BITS - 1 - index} trim{BITS - 1 - index} 0 {stepped(list(levels[:, index]), starts)}"
               for index in range(BITS)]
    deck = "\n".join([oscillator(bench, band, vctrl, names, trims), "* trim bus", *sources, ".control",
                      f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}", "write {raw} all", ".endc"])
    return deck, starts, stop


def read_table(bench, waves, codes, starts, period, name):
    """Duty and mean level of each phase in each slot."""
    duty = np.empty((PHASES, len(codes)))
    mean = np.empty((PHASES, len(codes)))
    for k in range(PHASES):
        wave = node(waves, f"ph{k}")
        for index, start in enumerate(starts):
            found = measure.window_duty(waves["time"], wave, bench.vdd / 2, start + SETTLE_CYCLES * period,
                                        start + SLOT_CYCLES * period, f"{name} ph{k} code {codes[index]}")
            duty[k, index], mean[k, index] = found.duty, found.mean
    return duty, mean


def final_state(waves):
    """The last point of every free node, as .ic lines. Driven nets and device-internal nodes are left out."""
    driven = {"vdd", "en", "vctrl", *(f"band{bit}" for bit in range(7)), *(f"trim{bit}" for bit in range(BITS))}
    pairs = []
    for key, values in sorted(waves.items()):
        name = key[2:-1] if key.startswith("v(") else key
        if key == "time" or "#" in name or "(" in name or name in driven:
            continue
        pairs.append(f"v({name})={values[-1]:.6g}")
    if len(pairs) < 100:
        raise spice.SimulationError(f"the table run's last point holds {len(pairs)} nodes")
    return "\n".join(".ic " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def merge(codes, duty, mean):
    """One column a code, a repeated code's later reading kept, sorted by code."""
    order = {}
    for index, code in enumerate(codes):
        order[code] = index
    kept = sorted(order)
    columns = [order[code] for code in kept]
    return Table(np.array(kept), duty[:, columns], mean[:, columns])


def full_table(table):
    """Every code of every phase, linear between the measured codes."""
    every = np.arange(CODES)
    duty = np.array([np.interp(every, table.codes, row) for row in table.duty])
    mean = np.array([np.interp(every, table.codes, row) for row in table.mean])
    return Table(every, duty, mean)


# Logic's search replayed

def search(above):
    """One 5-bit successive approximation as mpclk_dutycal runs it.

    It starts at code 16 with bit 4 on trial, clears the trial bit when the duty reads above 50%, sets the next
    lower bit, and after bit 0 keeps the code. above(code) is the comparator's reading, chop undone.
    """
    trial_code = 1 << (BITS - 1)
    for bit in range(BITS - 1, -1, -1):
        trial = 1 << bit
        kept = trial_code & ~trial if above(trial_code) else trial_code
        trial_code = kept | trial >> 1
    return kept


def mean_code(first, second):
    """The logic's mean of the two chop results: half a code added and a tie rounded up, capped at 31.

    The logic forms the sum in seven bits, so two results of 31 reach the cap (mpclk_dutycal, rounded).
    """
    rounded = (first + second + 2) >> 1
    return CODES - 1 if rounded & 0x20 else rounded


def calibrate(levels, thresholds):
    """Final code of one phase. levels[code] is its mean level less half the supply; thresholds[chop] is the input
    difference at which the comparator flips in that chop state."""
    results = [search(lambda code, chop=chop: levels[code] > thresholds[chop]) for chop in (0, 1)]
    return mean_code(*results), results


# Confirming run

def confirm_deck(bench, band, vctrl, names, codes, state, stop):
    trims = {k: [f"t{k}_{bit}" for bit in range(BITS - 1, -1, -1)] for k in range(PHASES)}
    sources = [f"Vt{k}_{bit} t{k}_{bit} 0 {bench.vdd if codes[k] >> bit & 1 else 0}"
               for k in range(PHASES) for bit in range(BITS - 1, -1, -1)]
    return "\n".join([oscillator(bench, band, vctrl, names, trims), "* trim codes found", *sources,
                      "* start from the table run's last point", state, ".control",
                      f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}",
                      "write {raw} " + " ".join(f"v(ph{k})" for k in range(PHASES)), ".endc"])

# Detector thresholds

def combos():
    """(phase, chop) decided at each clock edge of the threshold run, in turn."""
    return [(phase, chop) for phase in range(PHASES) for chop in (0, 1)]


def threshold_deck(bench, name):
    """Detector alone, every phase input on one slow ramp through half the supply, the averages started by .ic on
    the ramp's settled trajectory.

    The selects and chop move to the next (phase, chop) at every clock cycle. All averages follow the same ramp, so
    a select change shares almost no charge. An ideal copy of one average (avgx), loaded by an eighth of the mux
    node, gives the level the real averages would hold without the detector's own leakage and kicks, so the input
    difference is a phase's mean level less half the supply, as the logic sees it.
    """
    vdd = bench.vdd
    rscale, cscale = bench.params.get("rscale", 1.0), bench.params.get("cscale", 1.0)
    cycles = START_DECISIONS + 2 * SWEEP_CYCLES + TURN_DECISIONS
    stop = (cycles + 1.5) * CLOCK
    order = combos()
    times = [CLOCK * (index + 0.5) for index in range(cycles + 1)]
    picks = [order[index % len(order)] for index in range(cycles + 1)]
    controls = [f"Vsel{bit} sel{bit} 0 {stepped([vdd * (phase >> bit & 1) for phase, _ in picks], times, 30e-12)}"
                for bit in range(3)]
    controls.append(f"Vchop chop 0 {stepped([vdd * chop for _, chop in picks], times, 30e-12)}")

    # Lead the ramp by the averages' lag and start each node on it
    slope = 2 * SWEEP / (SWEEP_CYCLES * CLOCK)
    first = -SWEEP - slope * (START_DECISIONS + 1) * CLOCK
    resistor, capacitor = 200e3 * rscale, 100e-15 * cscale
    loaded = capacitor * (1 + 1 / PHASES)
    lead = slope * (resistor * (capacitor + loaded) + resistor * loaded)
    mid = vdd / 2 + first + lead - slope * resistor * (capacitor + loaded)
    average = vdd / 2 + first
    turn = (START_DECISIONS + SWEEP_CYCLES + TURN_DECISIONS / 2 + 1) * CLOCK
    top = first + slope * turn
    ahead = lead / slope
    ramp = (f"pwl(0 {vdd / 2 + first + lead:.6g} {turn - ahead:.9g} {vdd / 2 + top:.6g} "
            f"{stop:.9g} {vdd / 2 + top - slope * (stop + ahead - turn):.6g})")
    start = [f".ic v(xdd.mid{k})={mid:.6g} v(xdd.avg{k})={average:.6g}" for k in range(PHASES)]
    deck = "\n".join([
        "* supply, clock and input ramp", "Vdd vdd 0 {vdd}",
        f"Vclk clock 0 pulse(0 {{vdd}} {CLOCK:.6g} 30p 30p {CLOCK / 2 - 30e-12:.6g} {CLOCK:.6g})",
        "Rclock clock clk 50", f"Vin in 0 {ramp}", *(f"Rin{k} in ph{k} 50" for k in range(PHASES)), *controls,
        f"xdd {' '.join(f'ph{k}' for k in range(PHASES))} sel2 sel1 sel0 chop clk out vdd 0 {name}",
        "Cdd out 0 {0.6f*cscale}",
        "* ideal copy of one average, with an eighth of the mux node",
        "Rmidx in midx {200k*rscale}", "Cmidx midx 0 {100f*cscale + cwire}",
        "Ravgx midx avgx {200k*rscale}", f"Cavgx avgx 0 {{100f*cscale + cwire + (100f*cscale + 3*cwire)/{PHASES}}}",
        "* averages start on the ramp, the reference settled", *start,
        f".ic v(midx)={mid:.6g} v(avgx)={average:.6g} v(xdd.muxed)={average:.6g} v(xdd.ref)={vdd / 2:.6g}",
        # Steps above 5 ps fail at the clock edges (timestep too small at node clk).
        ".options method=trap reltol=1e-3", ".control", f"tran 5p {stop:.9g} 0 5p",
        "write {raw} v(out) v(avgx) v(xdd.muxed) v(xdd.ref) v(xdd.avg0)", ".endc"])
    return deck, stop


class Threshold(NamedTuple):
    level: float
    own: measure.Flip
    pooled: bool


def read_thresholds(bench, waves, name):
    """Each (phase, chop)'s flip as the input difference (the ideal average less half the supply, averaged over the
    cycle around the edge), the mean of the rising and the falling sweep.

    The eight phases share the comparator, so in each direction the decisions of one chop state are pooled for a
    flip eight times finer than one phase's own. A phase keeps the pooled flip when all its own decisions agree with
    it, else its own.
    """
    time = waves["time"]
    difference = waves["v(avgx)"] - bench.vdd / 2
    out = waves["v(out)"]
    order = combos()
    down = START_DECISIONS + SWEEP_CYCLES + TURN_DECISIONS
    sweeps = {"up": range(START_DECISIONS, START_DECISIONS + SWEEP_CYCLES), "down": range(down, down + SWEEP_CYCLES)}
    readings = {}
    for index in range(down + SWEEP_CYCLES):
        edge = (index + 1) * CLOCK
        inside = (time > edge - CLOCK / 2) & (time < edge + CLOCK / 2)
        times = np.concatenate(([edge - CLOCK / 2], time[inside], [edge + CLOCK / 2]))
        values = np.interp(times, time, difference)
        level = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / CLOCK
        chop = order[index % len(order)][1]
        readings[index] = (level, int(np.interp(edge + CLOCK / 4, time, out) > bench.vdd / 2) ^ chop)
    found = {}
    for direction, indices in sweeps.items():
        for chop in (0, 1):
            pairs = sorted(readings[index] for index in indices if order[index % len(order)][1] == chop)
            try:
                pooled = measure.flip_level(*zip(*pairs), f"{name} {direction} chop {chop} pooled")
            except measure.MeasureError as error:
                print(f"  {error}; each phase keeps its own flip", flush=True)
                pooled = None
            for phase in range(PHASES):
                own = sorted(readings[index] for index in indices if order[index % len(order)] == (phase, chop))
                agrees = pooled is not None and all(decision == (level > pooled.level) for level, decision in own)
                if agrees:
                    found.setdefault((phase, chop), []).append(Threshold(pooled.level, pooled, True))
                    continue
                decided = {decision for _, decision in own}
                if len(decided) == 1:
                    # Take a comparator that never flips as flipping past the sweep's end
                    print(f"  {name} {direction} ph{phase} chop {chop}: reads {decided.pop()} over the whole sweep",
                          flush=True)
                    beyond = np.inf if 0 in {decision for _, decision in own} else -np.inf
                    found.setdefault((phase, chop), []).append(Threshold(beyond, None, False))
                    continue
                flip = measure.flip_level(*zip(*own), f"{name} {direction} ph{phase} chop {chop}")
                found.setdefault((phase, chop), []).append(Threshold(flip.level, flip, False))
    return {combo: Threshold(float(np.mean([one.level for one in pair])), pair[0].own,
                             all(one.pooled for one in pair)) for combo, pair in found.items()}


# Bench

def run_deck(bench, name, deck, stop):
    """Run a deck, and once more with a looser voltage tolerance if it fails: at tt one seed's detector found no
    operating point under its .ic until vntol was 0.1 mV."""
    try:
        return bench.run(name, deck, stop=stop, parents=PARENTS)
    except spice.SimulationError as error:
        print(f"  {error}; repeated with vntol=1e-4", flush=True)
        looser = deck.replace(".options method=trap reltol=1e-3", ".options method=trap reltol=1e-3 vntol=1e-4")
        return bench.run(f"{name}_vntol", looser, stop=stop, parents=PARENTS)


def measure_table(bench, band, vctrl, text, names, codes, period, name):
    deck, starts, stop = table_deck(bench, band, vctrl, names, codes, period)
    result = run_deck(bench, name, text + deck, stop)
    duty, mean = read_table(bench, result.waves, codes, starts, period, name)
    state = final_state(result.waves)
    for raw in bench.folder.glob(f"{name}*.raw"):
        raw.unlink()
    return duty, mean, state


def in_duty(table, phase, level):
    """The duty at which this phase's mean level equals level, along its own table, and whether the trim reaches it.

    Past either end of the trim the end step is extended.
    """
    means, duties = table.mean[phase], table.duty[phase]
    if np.any(np.diff(means) <= 0):
        raise measure.MeasureError(f"ph{phase}: its mean level does not rise with the trim code")
    if means[0] <= level <= means[-1]:
        return float(np.interp(level, means, duties)), True
    end = 0 if level < means[0] else -2
    slope = (duties[end + 1] - duties[end]) / (means[end + 1] - means[end])
    return float(duties[end] + slope * (level - means[end])), False


def seed_run(bench, band, vctrl, seed, period):
    """Tables, thresholds, the search replayed and the confirming run of one seed."""
    vdd = bench.vdd
    text, names = varied_cells(bench, seed)
    text += "\n"

    # Measure the trim tables
    duty, mean, state = measure_table(bench, band, vctrl, text, names, MEASURED, period, f"table_s{seed}")
    drift = np.max(np.abs(duty[:, -1] - duty[:, 0])) * 100
    table = full_table(merge(MEASURED, duty, mean))
    print(f"seed {seed}: code 16 read {drift:.3f}% apart at the first and last slot", flush=True)

    # Find the detector's thresholds
    deck, stop = threshold_deck(bench, names["xdd"])
    waves = run_deck(bench, f"detector_s{seed}", text + deck, stop).waves
    thresholds = read_thresholds(bench, waves, f"detector_s{seed}")

    # Replay the logic's search
    codes, residuals = [], []
    for k in range(PHASES):
        levels = table.mean[k] - vdd / 2
        pair = [thresholds[(k, chop)].level for chop in (0, 1)]
        final, results = calibrate(levels, pair)
        if results == [CODES - 1, CODES - 1]:
            print(f"  ph{k}: both chop results are {CODES - 1}, and the logic's mean wraps to {final}", flush=True)
        codes.append(final)
        if not np.all(np.isfinite(pair)):
            print(f"  ph{k}: thresholds {pair[0] * 1e3:+.2f} / {pair[1] * 1e3:+.2f} mV, past the sweep's +-{SWEEP * 1e3:g} mV,"
                  f" codes {results[0]} and {results[1]} -> {final}, table {table.duty[k, final] * 100:.3f}%", flush=True)
            residuals.append(np.nan)
            continue
        crossing, inside = zip(*(in_duty(table, k, vdd / 2 + level) for level in pair))
        residuals.append(np.mean(crossing) - 0.5)
        print(f"  ph{k}: thresholds {pair[0] * 1e3:+.2f} / {pair[1] * 1e3:+.2f} mV"
              f" ({'pooled' if thresholds[(k, 0)].pooled else 'own'} / {'pooled' if thresholds[(k, 1)].pooled else 'own'}),"
              f" duty {crossing[0] * 100:.3f} / {crossing[1] * 100:.3f}%"
              f"{'' if all(inside) else ' (past the trim, extended)'}, codes {results[0]} and {results[1]} -> {final},"
              f" table {table.duty[k, final] * 100:.3f}%", flush=True)

    # Confirm at the codes found
    stop = (CONFIRM_SETTLE_CYCLES + CONFIRM_CYCLES + 0.5) * period
    waves = run_deck(bench, f"confirm_s{seed}", text + confirm_deck(bench, band, vctrl, names, codes, state, stop),
                     stop).waves
    trimmed = np.array([measure.window_duty(waves["time"], node(waves, f"ph{k}"), vdd / 2,
                                            CONFIRM_SETTLE_CYCLES * period, stop, f"confirm_s{seed} ph{k}").duty
                        for k in range(PHASES)])
    print(f"seed {seed}: trimmed duty " + " ".join(f"{value * 100:.3f}" for value in trimmed)
          + f"%, cpu so far {bench.cpu_min():.2f} min", flush=True)
    return {"table": table, "untrimmed": duty[:, -1], "trimmed": trimmed, "residual": np.array(residuals),
            "codes": codes}


def worst_distance(values, labels):
    return measure.worst(zip(np.asarray(values) * 100, labels), "abs")


def run(bench):
    period = 1 / TARGET

    # Name the cells as they stand
    cells = mismatch.definitions(*cell_texts(bench))
    print("cells: " + ", ".join(f"{name} {zlib.crc32(''.join(cells[name]).encode()):08x}"
                                for name in ("ring", "delaycell", "phbuf", "divload", "dutydet")), flush=True)
    band, vctrl = tune(bench)
    seeds = {seed: seed_run(bench, band, vctrl, seed, period) for seed in mismatch.SEEDS}

    # Reduce to the figures
    labels = [f"seed {seed} ph{k}" for seed in seeds for k in range(PHASES)]
    trimmed = np.concatenate([found["trimmed"] - 0.5 for found in seeds.values()])
    untrimmed = np.concatenate([found["untrimmed"] - 0.5 for found in seeds.values()])
    residual = np.concatenate([found["residual"] for found in seeds.values()])
    lows = np.concatenate([found["table"].duty[:, 0] for found in seeds.values()])
    highs = np.concatenate([found["table"].duty[:, -1] for found in seeds.values()])
    steps = np.concatenate([np.diff(found["table"].duty, axis=1).max(axis=1) for found in seeds.values()])
    err, where = worst_distance(trimmed, labels)
    print(f"worst after trim: {where}", flush=True)
    spice.figure("err_max_pct", err)
    err, where = worst_distance(untrimmed, labels)
    print(f"worst at the reset code: {where}", flush=True)
    spice.figure("err_untrimmed_max_pct", err)
    resolved = np.isfinite(residual)
    print(f"{np.count_nonzero(~resolved)} of {residual.size} phases have a detector threshold past the sweep", flush=True)
    spice.figure("detector_unresolved", np.count_nonzero(~resolved))
    if np.any(resolved):
        err, where = worst_distance(residual[resolved], [label for label, keep in zip(labels, resolved) if keep])
        print(f"worst detector residual after chopping: {where}", flush=True)
        spice.figure("detector_residual_max_pct", err)
    high, where = measure.worst(zip(lows * 100, labels), "max")
    print(f"highest duty at code 0: {where}", flush=True)
    spice.figure("trim_low_pct", high)
    low, where = measure.worst(zip(highs * 100, labels), "min")
    print(f"lowest duty at code 31: {where}", flush=True)
    spice.figure("trim_high_pct", low)
    step, where = measure.worst(zip(steps * 100, labels), "max")
    print(f"largest step: {where}", flush=True)
    spice.figure("trim_step_max_pct", step)
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)


def write_full_table(bench, band=None, vctrl=None, out=None):
    """Every code of seed 1 measured, for the test that the interpolation between the measured codes holds.
    The band and vctrl of the bench's own run at the corner can be given to skip the search."""
    period = 1 / TARGET
    band, vctrl = (int(band), float(vctrl)) if band else tune(bench)
    text, names = varied_cells(bench, 1)
    codes = (RESET_CODE, *range(CODES), RESET_CODE)
    duty, mean, _ = measure_table(bench, band, vctrl, text + "\n", names, codes, period, "table_full_s1")
    table = merge(codes, duty, mean)
    path = Path(out) if out else spice.ROOT / f"tests/cases/duty_full_table_{bench.corner}.csv"
    lines = [f"# Generated by mpclk.benches.duty full at {bench.corner}: every trim code of seed 1 at "
             f"{TARGET / 1e9:g} GHz (band {band}, vctrl {vctrl:.4f} V), transistors",
             "phase,code,duty,mean_v"]
    lines += [f"{k},{code},{table.duty[k, index]:.6f},{table.mean[k, index]:.6f}"
              for k in range(PHASES) for index, code in enumerate(table.codes)]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    if sys.argv[1:2] == ["full"]:
        options = dict(argument.split("=", 1) for argument in sys.argv[2:])
        spice.main(lambda bench: write_full_table(bench, **options))
    else:
        spice.main(run)
