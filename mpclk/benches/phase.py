"""Phase spacing under threshold mismatch at 3.25 GHz"""

import re

import numpy as np

from mpclk import measure, mismatch, spice
from mpclk.benches.common import PARENTS, band_sources, search_band, spine_loads, wire_loads

TARGET = 3.25e9
MID_CODE = 16
STEP = 2e-12
# Each measured run reads its last cycles and checks them against as many cycles before them
CYCLES = 8
SETTLED = 0.1e-12
TUNE_CYCLES = 16
TUNE_WINDOW = 12
NOMINAL_CYCLES = 32
SEED_CYCLES = 36
VCTRL_START = (0.30, 0.33)
VCTRL_TRIES = 6
TOLERANCE = 2e-3
# Nodes whose nominal operating point starts the mismatched decks' own
GUESSED = ("xbias.", "xtail.", "xbuf", "xtap", "ph", "vring", "vmid", "iref_")
# The top's own wire loads on the nets this deck shares with it
WIRED = ("iref_band", "iref_cp", "vmid", "vctrl", "vring", *(f"r{k}" for k in range(8)))
# Blocks varied, by the duty bench's instance paths. The figure varies all; the others split the budget by hand.
# Mismatch in the bias and tail moves only the frequency (by up to 17% at the held vctrl), which the loop takes
# back, so those two stay nominal and every seed runs near 3.25 GHz.
SOURCES = {
    "all": ("xring", "buffers"),
    "ring": ("xring",),
    "buffers": ("buffers",),
}


def trim_sources(code, vdd):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def deck(bench, band, vctrl, code=MID_CODE, seed=None, varied=(), stop=TUNE_CYCLES / TARGET, level=None, guess=None,
         analysis=None):
    """Bias, tail, ring and buffers with their spines, divider dummies and wire loads, at a held vctrl.

    With level, the ring's eight nodes are held at that voltage while the operating point is found, and guess
    (node to volts) gives the other nodes' starting values. analysis replaces the transient.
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

    trims = "trim4 trim3 trim2 trim1 trim0"
    buffers = "\n".join(f"xbuf{k} r{k} {trims} ph{k} vdd 0 {name(f'xbuf{k}', 'phbuf')}\n"
                        f"xtap{k} ph{k} vdd 0 {name(f'xtap{k}', 'divload')}" for k in range(8))
    saved = " ".join(f"v(ph{k})" for k in range(8)) + " " + " ".join(f"v(r{k})" for k in range(8))
    # Leave the ring to the solver. With a nodeset on r0 and r4 the nominal operating point failed at ff with
    # the wires doubled.
    start = ".nodeset v(xbias.enb)=0"

    # Hold the ring at its running level for the operating point. Left free, a mismatched ring's operating
    # point can latch (stage outputs alike, alternating from stage to stage), and the step that its start
    # puts on each buffer's coupling capacitor takes the 2 Mohm self-bias many cycles to settle.
    if level is not None:
        start = nodesets(guess or {"xbias.enb": 0}) + "\n.ic " + " ".join(f"v(r{k})={level:.6g}" for k in range(8))
    analysis = analysis or f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}\nwrite {{raw}} {saved}"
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
.options method=trap reltol=1e-3
.control
{analysis}
.endc
"""


def nodesets(guess):
    items = sorted(guess.items())
    return "\n".join(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in items[start:start + 8])
                     for start in range(0, len(items), 8))


def nominal_point(bench, band, vctrl, code=MID_CODE):
    """The nominal deck's operating point on every node inside the bias, tail and buffers, as the seeds' guess.

    At ff the mismatched decks' operating points diverged from the default guess (seed 6 with the ring's
    nodeset, seed 8 without it), with the buffers' internal nodes at hundreds of volts before gmin and source
    stepping gave up. The nominal point at the same trim code, from the same start as the tuning runs, leads
    them in; a point from another code failed at ff too.
    """
    waves = bench.run(f"point{code}", deck(bench, band, vctrl, code=code, analysis="op\nwrite {raw} all"),
                      parents=PARENTS).waves
    guess = {}
    for name, value in waves.items():
        node = name[2:-1] if name.startswith("v(") else ""
        if node.startswith(GUESSED) and re.fullmatch(r"[\w.]+", node):
            guess[node] = float(value[0])
    if len(guess) < 8 * 20 or "xbias.enb" not in guess:
        raise spice.SimulationError(f"point{code}: the operating point holds {len(guess)} buffer and bias nodes")
    return guess


def simulate(bench, name, band, vctrl, cycles, **options):
    """One run of the deck over a whole number of target cycles: its waves."""
    stop = cycles / TARGET
    return bench.run(name, deck(bench, band, vctrl, stop=stop, **options), stop=stop, parents=PARENTS).waves


def phases(waves):
    return [waves[f"v(ph{k})"] for k in range(8)]


def ring_level(t, ring, start, stop):
    """Mean of the ring's eight nodes from start to stop."""
    if ring is None or len(ring) != 8:
        raise measure.MeasureError("eight ring nodes needed")
    means = []
    for node in ring:
        time, volts = measure.check_waveform(t, node, "ring node")
        if not time[0] <= start < stop <= time[-1]:
            raise measure.MeasureError(f"window {start:.6g} to {stop:.6g} is not inside the run")
        times = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        values = np.interp(times, time, volts)
        means.append(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))
    return float(np.mean(means))


def running_level(bench, waves):
    """The ring's mean level over the last whole cycles of ph0."""
    edges = measure.crossings(waves["time"], waves["v(ph0)"], bench.vdd / 2, "rise", CYCLES + 1, "ph0")
    return ring_level(waves["time"], [waves[f"v(r{k})"] for k in range(8)], edges[-CYCLES - 1], edges[-1])


def settled(bench, name, band, vctrl, level, cycles, **options):
    """Spacing over the last cycles of a run that starts with the ring at its running level, checked for settling."""
    waves = simulate(bench, name, band, vctrl, cycles, level=level, **options)
    result = measure.settled_spacing(waves["time"], phases(waves), bench.vdd / 2, CYCLES, SETTLED, name=name)
    print(f"{name}: spacings moved {result.drift * 1e12:.3f} ps at most ({result.moved}) from the {CYCLES} cycles "
          f"before the last {CYCLES}", flush=True)
    return result


def tune(bench, band):
    """vctrl for 3.25 GHz at this band by secant steps on short runs, and the ring's running level there."""
    readings = []
    for index in range(VCTRL_TRIES):
        if index < 2:
            vctrl = VCTRL_START[index]
        else:
            (low, f_low), (high, f_high) = readings[-2], readings[-1]
            if f_high == f_low:
                raise spice.SimulationError("vctrl does not move the frequency")
            vctrl = high + (TARGET - f_high) * (high - low) / (f_high - f_low)
        name = f"tune{index}"
        waves = simulate(bench, name, band, vctrl, TUNE_CYCLES)
        found = 1 / measure.phase_spacing(waves["time"], phases(waves), bench.vdd / 2, TUNE_WINDOW, name).period
        print(f"vctrl {vctrl * 1e3:.1f} mV: {found / 1e9:.4f} GHz", flush=True)
        readings.append((vctrl, found))
        if abs(found / TARGET - 1) < TOLERANCE:
            return vctrl, running_level(bench, waves)
    raise spice.SimulationError(f"vctrl not found for 3.25 GHz at band {band} in {VCTRL_TRIES} runs")


def worst_over_seeds(errors):
    """Largest absolute spacing error and its seed, from a mapping of seed to err_max."""
    if not errors:
        raise measure.MeasureError("no seeds")
    return measure.worst(((value, seed) for seed, value in errors.items()), "abs")


def trim_shift(low, high):
    """Largest move of any rising-edge spacing between two runs."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (8,) or high.shape != (8,) or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("two sets of eight finite spacings needed")
    return float(np.max(np.abs(high - low)))


def run(bench):
    # Pick the band and hold vctrl at 3.25 GHz
    band = search_band(bench, TARGET)
    vctrl, level = tune(bench, band)
    print(f"band {band}, vctrl {vctrl * 1e3:.1f} mV, ring running level {level * 1e3:.1f} mV", flush=True)
    guess = nominal_point(bench, band, vctrl)

    # Nominal spacing, then the trim at both ends
    moves = {}
    nominal = settled(bench, "nominal", band, vctrl, level, NOMINAL_CYCLES, guess=guess)
    moves["nominal"] = nominal.drift
    print(f"nominal: {nominal.late.period * 1e12:.2f} ps, spacings "
          + " ".join(f"{value * 1e12:.2f}" for value in nominal.late.spacings), flush=True)
    ends = {}
    for code in (0, 31):
        ends[code] = settled(bench, f"trim{code}", band, vctrl, level, NOMINAL_CYCLES, code=code,
                             guess=nominal_point(bench, band, vctrl, code))
        moves[f"trim{code}"] = ends[code].drift
    shift = trim_shift(ends[0].late.spacings, ends[31].late.spacings)

    # Seeds with mismatch
    errors = {}
    for seed in mismatch.SEEDS:
        result = settled(bench, f"seed{seed}", band, vctrl, level, SEED_CYCLES, seed=seed, varied=SOURCES["all"],
                         guess=guess)
        late = result.late
        errors[seed] = late.err_max
        moves[f"seed{seed}"] = result.drift
        print(f"seed {seed}: {1 / late.period / 1e9:.4f} GHz, worst {late.err_max * 1e12:.3f} ps at {late.worst}, "
              "errors "
              + " ".join(f"{value * 1e12:+.3f}" for value in late.errors), flush=True)
        print(f"  cpu so far {bench.cpu_min():.2f} min", flush=True)
    worst, seed = worst_over_seeds(errors)
    move, moved = measure.worst(((value, name) for name, value in moves.items()), "abs")
    print(f"worst seed {seed}; largest settling move {move * 1e12:.3f} ps, in {moved}", flush=True)
    spice.figure("spacing_err_max_ps", worst * 1e12)
    spice.figure("sigma_mv_one_fin", mismatch.SIGMA_ONE_FIN * 1e3)
    spice.figure("spacing_err_nominal_ps", nominal.late.err_max * 1e12)
    spice.figure("trim_shift_ps", shift * 1e12)
    spice.figure("settle_move_max_ps", move * 1e12)


if __name__ == "__main__":
    spice.main(run)
