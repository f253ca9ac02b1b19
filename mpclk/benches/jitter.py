"""Random jitter and phase noise by source at 3.25 GHz"""

import re
from pathlib import Path

import numpy as np

from mpclk import fit, loop, measure, noise, spice
from mpclk.benches import common, pfd
from mpclk.benches.slots import SETTLE, SLOT, SPAN, pwl, ring_edges, slot_frequency

FREF = 250e6
N = 13
CARRIER = N * FREF
STEP = 3e-12
WARM = 2e-9
# Kicks into r0: 20 a run, one and a half periods apart plus a twentieth of a period, so their phases cover one cycle
KICKS = 20
KICK_SPACING = 1.5
# Slow parts tried by the kick fit, up to the kicks' spacing
SLOW_TIMES = np.geomspace(0.05e-9, 0.5e-9, 11)
KICK_WIDTH = 4e-12
# 0.125 fC moves an edge by up to 0.11 ps at tt, against a kick fit residual of 0.08 fs
KICK_CHARGE = 0.125e-15
# Kicked runs take 102.6 points a cycle at 3.25 GHz: a run at 1.5 ps moved no figure by 2%
KICK_STEP = 3e-12
# Every kick is repeated at twice the charge; the log lists the five largest
CHECKS = 5
LINEARITY_LIMIT = 0.1
BIAS_POINTS = 16
SWEEP = "dec 4 1e3 1e9"
THERMAL_AT = 1e8
TAIL_STEP = 20e-6
RIPPLE = 0.01
RIPPLE_HZ = 1e6
SUPPLY_SWEEP = "dec 4 1e3 1e8"
# Ripple transient: the tail and bias over three ripple periods at this step, then the oscillator at these phases
RIPPLE_PERIODS = 3
RIPPLE_STEP = 2e-9
WINDOWS = (0.0, 120.0, 240.0)
AGREEMENT = 0.25
BAND = (1e6, 125e6)
GRID = np.geomspace(1e3, 1e9, 601)
# Reference buffer: a 1 ns period keeps the 250 MHz source's 30 ps edges, and 24 kicks a node sweep its edge
REF_PERIOD = 1e-9
REF_EDGE = 30e-12
REF_KICKS = 24
REF_SPAN = (-10e-12, 140e-12)
REF_CHARGE = 0.03e-15
REF_WIDTH = 2e-12
REF_STEP = 1e-12
SOURCES = ("ring", "tail", "pump", "filter", "ref")
# Noise generators that ngspice lists under each device, beside the device's total
GENERATORS = ("1overf", "id", "igd", "igs", "igb", "igbd", "igbs", "rd", "rs", "rg", "corl")
# Kicked runs of the ring: the charge leaves the first net and enters the second
KICKED = {"kicks": ("0", "r0"), "kicks_vring": ("0", "vring"), "kicks_vring_r0": ("vring", "r0")}
RING_NODES = tuple(f"r{k}" for k in range(8))
RING_INSTANCE = "xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring"
# The two terminals between which each generator flows, by element kind
TERMINALS = {
    "n": {"id": ("d", "s"), "1overf": ("d", "s"), "rd": ("d", "s"), "rs": ("d", "s"), "igd": ("g", "d"),
          "igs": ("g", "s"), "igb": ("g", "b")},
    "r": {"thermal": ("1", "2"), "1overf": ("1", "2")},
}
# Generators under this fraction of the probe's density are left out
NEGLIGIBLE = 1e-6


# Oscillator decks

def oscillator(bench, code, vctrl, analysis, extra="", supply="{vdd}"):
    """The search's core deck (common.core) as it runs in lock: vctrl held, the tail's gate filters in circuit.

    vctrl is held through the filter's preset switches from a source, not from vmid, so that it stays put when
    the supply moves.
    """
    deck = common.core(bench, code, analysis)
    changes = {
        "xlpf vcp vctrl vmid ": f"Vhold vhold 0 {vctrl:.6g}\nxlpf vcp vctrl vhold ",
        "iref_band vctrl vmid vdd vring vdd 0 vcotail": "iref_band vctrl vmid 0 vring vdd 0 vcotail",
        "Vdd vdd 0 {vdd}\n": f"Vdd vdd 0 {supply}\n",
        ".control\n": f"{extra}\n.control\n",
    }
    for old, new in changes.items():
        if deck.count(old) != 1:
            raise spice.SimulationError(f"the core deck of mpclk.benches.common no longer has '{old.strip()}' once")
        deck = deck.replace(old, new, 1)
    return deck


def ring_saves():
    return " ".join(f"v(r{k})" for k in range(8)) + " v(vring)"


def transient(step, stop, saves):
    """Control lines of a transient that keeps only the vectors it writes."""
    return f"save {saves}\ntran {step:.3g} {stop:.9g} 0 {step:.3g}\nwrite {{raw}} {saves}"


def steps(bench, code, vctrl):
    """Frequency in five slots of one run: nominal, +-TAIL_STEP into vring, then the supply up and down by RIPPLE.

    The supply slots see the step before the tail's gate filters follow it. The current goes first because its
    charge leaves vring within tens of picoseconds, while a supply step still moves the ring a few megahertz
    after the slot's settling time (with the current slots last, the tail's gain read 1.6% low).
    """
    supply = [bench.vdd, bench.vdd, bench.vdd, bench.vdd + RIPPLE, bench.vdd - RIPPLE]
    current = [0.0, TAIL_STEP, -TAIL_STEP, 0.0, 0.0]
    stop = WARM + len(supply) * SLOT
    deck = oscillator(bench, code, vctrl, transient(STEP, stop, ring_saves()),
                      extra=f"Istep 0 vring {pwl(current, WARM)}", supply=pwl(supply, WARM))
    waves = bench.run("steps", deck, stop=stop, parents=common.PARENTS).waves
    edges = ring_edges(waves)
    return [slot_frequency(edges, WARM + index * SLOT) for index in range(len(supply))]


def supply_frequency(bench, code, vctrl, supply, name):
    """Frequency with the supply moved by supply volts from the start, every node at its own operating point."""
    stop = WARM + SLOT
    deck = oscillator(bench, code, vctrl, transient(STEP, stop, ring_saves()), supply=f"{{vdd + {supply:.6g}}}")
    waves = bench.run(name, deck, stop=stop, parents=common.PARENTS).waves
    return slot_frequency(ring_edges(waves), WARM)


def kick_times(count, period, spacing=KICK_SPACING, start=WARM):
    return start + np.arange(count) * (spacing + 1 / count) * period


def fine_edges(waves):
    """Zero crossings of the four differential ring pairs, eight a period, by fine_crossings."""
    time = waves["time"]
    pairs = [waves[f"v(r{pair})"] - waves[f"v(r{pair + 4})"] for pair in range(4)]
    return np.sort(np.concatenate([measure.fine_crossings(time, pairs[pair], least=3, name=f"r{pair} - r{pair + 4}")
                                   for pair in range(4)]))


def kick_run(bench, code, vctrl, kicks, charge, name, stop, source="0", sink="r0"):
    """One kicked run and its r0 - r4 rises and ring edges from the first rise after WARM / 2."""
    deck = oscillator(bench, code, vctrl, transient(KICK_STEP, stop, ring_saves()),
                      extra=f"Ikick {source} {sink} {noise.kick_pwl(kicks, charge, KICK_WIDTH)}")
    waves = bench.run(name, deck, stop=stop, parents=common.PARENTS).waves
    time = waves["time"]
    rises = measure.fine_crossings(time, waves["v(r0)"] - waves["v(r4)"], "rise", least=4, name="r0 - r4")
    first = rises[rises > WARM / 2][0]
    edges = fine_edges(waves)
    edges = edges[edges >= first - 1e-15]
    return waves, rises, edges


def paired(edges, reference):
    count = min(edges.size, reference.size)
    return edges[:count], reference[:count]


def isf(bench, code, vctrl, period):
    """Phase change per charge at r0 and at vring over the cycle, a check of their difference, the linearity of r0's
    kicks, and the cycle's bias points.

    The three kicked runs share the deck, kick times and time points, and a run without kicks is the reference for
    each and for the repeats at twice the charge, so the ring's slow settling after the start drops out.
    """
    # Run on after the last kick as long as every other kick has before the next one
    kicks = kick_times(KICKS, period)
    spacing = (KICK_SPACING + 1 / KICKS) * period
    stop = float(f"{kicks[-1] + spacing:.9g}")

    # Keep slow parts within the spacing, since a longer one trades places with the next kick's step
    slow_times = [time for time in SLOW_TIMES if time <= spacing]
    waves, quiet_rises, quiet = kick_run(bench, code, vctrl, kicks, 0.0, "quiet", stop)
    measured = np.mean(np.diff(quiet_rises[(quiet_rises > WARM / 2) & (quiet_rises < kicks[0])]))
    print(f"kicks: ring at {1 / measured / 1e9:.4f} GHz before the first kick; time step {KICK_STEP * 1e12:g} ps, "
          f"{measured / KICK_STEP:.1f} points a cycle", flush=True)
    runs = {}
    for name, (source, sink) in KICKED.items():
        _, rises, edges = kick_run(bench, code, vctrl, kicks, KICK_CHARGE, name, stop, source, sink)
        shifts, slow, slow_time, residual = noise.kick_shifts(*paired(edges, quiet), kicks, 0.5 * period, slow_times)
        runs[name] = {"shifts": shifts, "slow": slow, "slow_time": slow_time, "residual": residual, "rises": rises,
                      "phases": noise.kick_phases(rises, kicks, KICK_WIDTH)}
        print(f"{name}: {KICK_CHARGE * 1e15:.2f} fC from {source} into {sink}; fit residual {residual * 1e15:.2f} fs, "
              f"slow part {slow_time * 1e9:.2f} ns, {np.sum(np.abs(slow)) / np.sum(np.abs(shifts)) * 100:.0f}% "
              "of the shifts", flush=True)

    # Print each kick's shift in every run, and check the kicks from vring into r0 against r0 less vring
    # The earlier kicks of each run move its later kicks against the ring by up to a few degrees, so each run is
    # compared on the phase grid through its own phases.
    print("kicks: phase after r0 - r4 rises (degrees) and edge shift (ps, slow part in brackets) of each kick",
          flush=True)
    print("  " + "".join(f"{name:>33}" for name in runs), flush=True)
    for index in np.argsort(runs["kicks"]["phases"]):
        print("  " + "".join(f"{run['phases'][index] * 360:9.1f} {run['shifts'][index] * 1e12:+9.4f} "
                             f"({run['slow'][index] * 1e12:+.4f})" for run in runs.values()), flush=True)
    sensitivity = {name: noise.sensitivity(run["shifts"], KICK_CHARGE, measured) for name, run in runs.items()}
    grids = {name: noise.on_grid(runs[name]["phases"], sensitivity[name])[1] for name in runs}
    deviation = grids["kicks_vring_r0"] - (grids["kicks"] - grids["kicks_vring"])
    print(f"check: kicks from vring into r0 differ from r0's sensitivity less vring's by at most "
          f"{np.max(np.abs(deviation)) * 1e-15:.4f} rad/fC (rms {np.sqrt(np.mean(deviation ** 2)) * 1e-15:.4f}) "
          f"over the cycle, against an rms of {np.sqrt(np.mean(grids['kicks'] ** 2)) * 1e-15:.4f} rad/fC at r0",
          flush=True)

    # Repeat every kick into r0 at twice the charge, at the same times
    # The same times keep the reference run's breakpoints, and each kick meets the ring after the same history of
    # kicks as its original. The larger kicks before it move the ring by up to a degree, so the single kicks are
    # read at each repeat's own phase.
    first = runs["kicks"]
    shifts, phases = first["shifts"], first["phases"]
    _, check_rises, check_edges = kick_run(bench, code, vctrl, kicks, 2 * KICK_CHARGE, "kicks_double", stop)
    doubled, _, _, check_residual = noise.kick_shifts(*paired(check_edges, quiet), kicks, 0.5 * period, slow_times)
    check_phases = noise.kick_phases(check_rises, kicks, KICK_WIDTH)
    slip = (check_phases - phases + 0.5) % 1 - 0.5
    expected = noise.at_phases(phases, shifts, check_phases)
    linear = noise.linearity(expected, doubled)
    chosen = np.argsort(-np.abs(expected))[:CHECKS]
    print(f"linearity: {KICKS} kicks at {2 * KICK_CHARGE * 1e15:.2f} fC meet the ring within "
          f"{np.max(np.abs(slip)) * 360:.2f} degrees of the originals; fit residual {check_residual * 1e15:.2f} fs",
          flush=True)
    print(f"linearity: the {CHECKS} largest move the edges {', '.join(f'{value * 1e12:+.4f}' for value in doubled[chosen])} "
          f"ps against twice {', '.join(f'{value * 1e12:+.4f}' for value in expected[chosen])} ps; largest deviation "
          f"of all {KICKS} {linear * 100:.2f}% of the largest shift", flush=True)
    if linear > LINEARITY_LIMIT:
        raise measure.MeasureError(f"kicks are not linear: {linear * 100:.1f}% deviation at twice the charge")

    # Sample the last whole cycle before the kicks
    start = quiet_rises[quiet_rises < kicks[0] - measured][-1]
    times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * measured
    points = [{node: float(np.interp(at, waves["time"], waves[f"v({node})"])) for node in [*RING_NODES, "vring"]}
              for at in times]
    cycle = (waves["time"] > start) & (waves["time"] < start + measured)
    return {"phases": {name: run["phases"] for name, run in runs.items()}, "sensitivity": sensitivity,
            "period": measured, "points": points, "deviation": linear, "residual": first["residual"],
            "slow_time": first["slow_time"], "vring": float(np.mean(waves["v(vring)"][cycle]))}


# Supply sensitivity at the ripple's frequency

RING_PARTS = re.compile(r"^(xring|xbuf\d|xtap\d|cspine\d|cw_r\d)\s", re.I)


def without_ring(deck, vring):
    """The oscillator deck with the ring, its buffers and their loads taken out, and vring held at a level."""
    lines = deck.splitlines()
    kept = [line for line in lines if not RING_PARTS.match(line)]
    if sum(1 for line in lines if line.lower().startswith("xring ")) != 1:
        raise spice.SimulationError("the oscillator deck has no single ring instance")
    kept = [re.sub(r"\s+v\(r\d\)=\S+", "", line) if line.startswith(".nodeset") else line for line in kept]
    # Control lines name output files, whose paths may hold anything
    circuit = [line for line in kept if not line.lstrip().lower().startswith(("wrdata", "write"))]
    if left := [line for line in circuit if re.search(r"\br[0-7]\b", line)]:
        raise spice.SimulationError(f"a ring node is left in the tail deck: '{left[0]}'")
    control = kept.index(".control")
    return "\n".join([*kept[:control], f"Vhold_vring vring 0 dc {vring:.6g}", *kept[control:]])


def read_ac(path):
    """frequency and complex current from wrdata columns frequency, current_re, current_im."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no ac table {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names != ["frequency", "current_re", "current_im"]:
        raise spice.SimulationError(f"{path}: columns {names}, not frequency, current_re, current_im")
    try:
        table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path}: garbled values") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: no table of three columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def supply_ac(bench, code, vctrl, vring):
    """Tail current into vring, held at its lock level, per volt of vdd (A/V, complex) over SUPPLY_SWEEP."""
    table = bench.folder / "supply_ac.txt"
    table.unlink(missing_ok=True)
    analysis = f"""op
let tail = i(vhold_vring)
print tail
ac {SUPPLY_SWEEP}
set wr_singlescale
set wr_vecnames
let current_re = real(i(vhold_vring))
let current_im = imag(i(vhold_vring))
wrdata {table} current_re current_im"""
    deck = without_ring(oscillator(bench, code, vctrl, analysis, supply="dc {vdd} ac 1"), vring)
    result = bench.run("supply_ac", deck)
    if not result.meas.get("tail", 0) > 0:
        raise measure.MeasureError(f"supply_ac: the tail gives {result.meas.get('tail')} A into vring")
    frequency, current = read_ac(table)
    return result.meas["tail"], frequency, current


def ripple_fit(phases, values):
    """Mean, amplitude and phase (degrees) of values = mean + amplitude sin(phase + shift) at phases in degrees."""
    phases, values = np.radians(np.asarray(phases, dtype=float)), np.asarray(values, dtype=float)
    if phases.shape != values.shape or np.unique(np.round(phases % (2 * np.pi), 9)).size < 3:
        raise measure.MeasureError("a ripple fit needs values at three different phases")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a ripple fit needs finite values")
    matrix = np.column_stack([np.ones(phases.size), np.sin(phases), np.cos(phases)])
    mean, along, across = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return mean, float(np.hypot(along, across)), float(np.degrees(np.arctan2(across, along)))


def ripple_agreement(by_ac, by_transient, limit=AGREEMENT):
    """Raise where the transient's supply sensitivity differs from the .ac one by more than limit of it."""
    if not (np.isfinite(by_ac) and np.isfinite(by_transient) and by_ac != 0):
        raise measure.MeasureError("the supply sensitivity needs two finite figures")
    difference = abs(by_transient - by_ac) / abs(by_ac)
    if difference > limit:
        raise measure.MeasureError(
            f"supply sensitivity at {RIPPLE_HZ / 1e6:g} MHz: .ac gives {by_ac / 1e6:.1f} MHz/V, the ripple "
            f"transient {by_transient / 1e6:.1f} MHz/V, {difference * 100:.0f}% apart, over {limit * 100:.0f}%")
    return difference


def supply_ripple(bench, code, vctrl, vring):
    """Frequency over one ripple period with RIPPLE peak at RIPPLE_HZ on vdd, from transients.

    Only the tail's gate filters and the bias hold states slower than a few nanoseconds, and vring reaches them
    only through tiny overlap capacitance, so the tail and bias run alone over RIPPLE_PERIODS periods with vring
    held. The whole oscillator then runs at each of WINDOWS phases of the last period, started with the tail's and
    the bias's nodes at their states there and the ripple going on. Returns the phases at the middle of each
    measuring span (degrees) and the frequencies there.
    """
    sine = f"sin({{vdd}} {RIPPLE:g} {RIPPLE_HZ:g} 0 0 {{phase}})"
    stop = RIPPLE_PERIODS / RIPPLE_HZ
    analysis = f"tran {RIPPLE_STEP:.3g} {stop:.6g} 0 {RIPPLE_STEP:.3g}\nwrite {{raw}} all"
    deck = without_ring(oscillator(bench, code, vctrl, analysis, supply=sine.replace("{phase}", "0")), vring)
    waves = bench.run("supply_slow", deck, stop=stop).waves
    held = [name for name in waves if name.startswith(("v(xtail.", "v(xbias.")) or name in ("v(iref_band)", "v(vmid)")]
    if len(held) < 20:
        raise spice.SimulationError(f"supply_slow: {len(held)} tail and bias nodes saved")
    lead = 360 * RIPPLE_HZ * (WARM + SETTLE + SPAN / 2)
    phases, found = [], []
    for index, middle in enumerate(WINDOWS):
        start = (middle - lead) % 360
        at = (RIPPLE_PERIODS - 1 + start / 360) / RIPPLE_HZ
        states = [f"{name}={np.interp(at, waves['time'], waves[name]):.6g}" for name in held]
        lines = "\n".join(".ic " + " ".join(states[first:first + 8]) for first in range(0, len(states), 8))
        window_stop = WARM + SLOT
        deck = oscillator(bench, code, vctrl,
                          transient(STEP, window_stop, f"{ring_saves()} v(vdd)"),
                          extra=lines, supply=sine.replace("{phase}", f"{start:.6g}"))
        window = bench.run(f"supply_window{index}", deck, stop=window_stop, parents=common.PARENTS).waves
        supply_now = float(np.interp(WARM + SETTLE + SPAN / 2, window["time"], window["v(vdd)"]))
        expected = bench.vdd + RIPPLE * np.sin(np.radians(middle))
        if abs(supply_now - expected) > 0.02 * RIPPLE:
            raise measure.MeasureError(f"supply_window{index}: vdd {supply_now:.5f} V at the span, not {expected:.5f} V")
        phases.append(middle)
        found.append(slot_frequency(ring_edges(window), WARM))
        print(f"  ripple at {middle:5.1f} degrees: vdd {supply_now:.4f} V, ring at {found[-1] / 1e9:.5f} GHz",
              flush=True)
    return np.array(phases), np.array(found)


# Noise runs

def noise_blocks(points, probe, folder, name):
    """Control lines for one .noise per point, each altering the held sources and writing its own raw file."""
    lines, files = [], []
    for index, point in enumerate(points):
        lines += [f"alter vhold_{node} dc = {value:.6g}" for node, value in point.items()]
        lines.append(f"noise v(probe) vhold_{probe} {SWEEP} 1")
        lines.append(f"setplot noise{2 * index + 1}")
        target = folder / f"{name}{index}.raw"
        target.unlink(missing_ok=True)
        lines.append(f"write {target} all")
        files.append(target)
    return "\n".join(lines), files


def densities(raw):
    """frequency, total density and each device's total and flicker density (A^2/Hz) from a noise raw file."""
    vectors = spice.read_raw(raw)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise spice.SimulationError(f"{raw}: no noise spectrum")
    devices, flicker = {}, {}
    for key, values in vectors.items():
        if not key.startswith("onoise_") or key == "onoise_spectrum":
            continue
        device, _, generator = key[7:].rpartition("_")
        if generator == "1overf":
            flicker[device] = values ** 2
        elif generator not in GENERATORS:
            devices[key[7:]] = values ** 2
    if not devices:
        raise spice.SimulationError(f"{raw}: no device noise")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, devices, flicker


def ring_noise(bench, points):
    """Noise current into r0 with every ring node and vring held at each bias point."""
    nodes = [*RING_NODES, "vring"]
    first = points[0]
    held = "\n".join(f"Vhold_{node} {node} 0 dc {first[node]:.6g}" + (" ac 1" if node == "r0" else "") for node in nodes)
    control, files = noise_blocks(points, "r0", bench.folder, "ring_noise")
    deck = f"""
* ring with its nodes held
{held}
{RING_INSTANCE}
Hprobe probe 0 Vhold_r0 1
.options sparse
.control
{control}
.endc
"""
    bench.run("ring_noise", deck, parents=("analog/ring.sp",))
    return [generators(raw) for raw in files]


def generators(raw):
    """frequency, total density and each device's generators (A^2/Hz) from a noise raw file, keyed (device, generator)."""
    vectors = spice.read_raw(raw)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise spice.SimulationError(f"{raw}: no noise spectrum")
    found = {}
    for key, values in vectors.items():
        device, _, generator = key[7:].rpartition("_")
        if key.startswith("onoise_") and device and generator in (*GENERATORS, "thermal"):
            found[device, generator] = values ** 2
    if not found:
        raise spice.SimulationError(f"{raw}: no device noise")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, found


# Ring devices

def subcircuit(text, cell):
    """Ports and element lines of a subcircuit, continuations joined and comments dropped."""
    body = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError(f"no {cell} subcircuit in the netlist")
    lines = []
    for line in body.group(2).splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and line[0] not in "*.":
            lines.append(line)
    return body.group(1).split(), lines


def terminals(text, instance=RING_INSTANCE):
    """Terminal nets of every device under an instance line, keyed as ngspice names the device in a noise run.

    A net inside a subcircuit that is not one of its ports is named by its path, so that no sensitivity is found
    for it.
    """
    found = {}

    def walk(words, path, nets):
        ports, lines = subcircuit(text, words[-1])
        if len(ports) != len(nets):
            raise spice.SimulationError(f"{path}: {len(nets)} nets on the {len(ports)} ports of {words[-1]}")
        local = dict(zip(ports, nets))
        local["0"] = "0"
        for line in lines:
            element = line.split()
            kind, name = element[0][0].lower(), element[0].lower()
            if kind == "x":
                walk(element, f"{path}.{name}", [local.get(net, f"{path}.{net}") for net in element[1:-1]])
            elif kind in ("n", "r"):
                count, labels = (4, "dgsb") if kind == "n" else (2, "12")
                found[f"{kind}.{path}.{name}"] = {label: local.get(net, f"{path}.{net}")
                                                  for label, net in zip(labels, element[1:1 + count])}
            elif kind != "c":
                raise spice.SimulationError(f"{path}: no rule for the element '{element[0]}'")

    words = instance.split()
    walk(words, words[0].lower(), words[1:-1])
    return found


def tail_noise(bench, code, vctrl, vring):
    """Noise current into vring from the tail, its band mirror and the bias, vring held at its mean."""
    deck = f"""
* supply, bias, and a stand-in for the pump's reference diode
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
xbias en iref_band iref_cp vmid vdd 0 bias
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4
.nodeset {common.BIAS_GUESS}

* tail in lock, vring and vctrl held
{common.band_sources(code, bench.vdd)}
Vctrl vctrl 0 dc {vctrl:.6g}
Vhold_vring vring 0 dc {vring:.6g} ac 1
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid 0 vring vdd 0 vcotail
Hprobe probe 0 Vhold_vring 1
.options sparse
.control
noise v(probe) vhold_vring {SWEEP} 1
setplot noise1
write {{raw}} all
.endc
"""
    bench.run("tail_noise", deck)
    return densities(bench.folder / "tail_noise.raw")


def pump_noise(bench, vcp):
    """Noise current into vcp with both sources on, then with both steered to the dummy."""
    deck = f"""
* supply, bias, and a stand-in for the tail's reference diode
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
xbias en iref_band iref_cp vmid vdd 0 bias
Nband_diode iref_band iref_band vdd vdd pmos_lvt l=40n nfin=120
.nodeset {common.BIAS_GUESS}

* pump, both sources on
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
Vhold_vcp vcp 0 dc {vcp:.6g} ac 1
xcp up upb dn dnb vdd iref_cp vcp vdd 0 cp
Hprobe probe 0 Vhold_vcp 1
.options sparse
.control
let supply = {bench.vdd:g}
noise v(probe) vhold_vcp {SWEEP} 1
setplot noise1
write {bench.folder / 'pump_on.raw'} all
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = 0
alter vdnb dc = supply
noise v(probe) vhold_vcp {SWEEP} 1
setplot noise3
write {bench.folder / 'pump_off.raw'} all
.endc
"""
    for name in ("pump_on", "pump_off"):
        (bench.folder / f"{name}.raw").unlink(missing_ok=True)
    bench.run("pump_noise", deck)
    return densities(bench.folder / "pump_on.raw"), densities(bench.folder / "pump_off.raw")


# Reference buffer

def opened(netlist, cell):
    """The cell's subcircuit from the netlist with every internal net added as a port, named cell_open."""
    body = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError(f"no {cell} subcircuit in the netlist")
    ports = body.group(1).split()
    internal = []
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+$":
            continue
        kind = words[0][0].lower()
        count = {"n": 4, "m": 4, "r": 2, "c": 2}.get(kind)
        if count is None:
            raise spice.SimulationError(f"{cell}: no rule for the element '{words[0]}'")
        internal += [net for net in words[1:1 + count] if net not in ports and net not in internal and net != "0"]
    if not internal:
        raise spice.SimulationError(f"{cell} has no internal net")
    text = f".subckt {cell}_open {' '.join(ports + internal)}\n{body.group(2)}.ends {cell}_open\n"
    return text, ports, internal


def refbuf_edges(bench, kicks, node_of_kick, name):
    """The reference buffer from its 50 ohm, 30 ps source into the detector's and the logic's clock pins.

    Every other cycle carries one kick, into the node given for it, at a time from its source edge.
    """
    text, _, internal = opened(bench.netlist.read_text(), "refbuf")
    cycles = 2 * len(kicks) + 3
    stop = float(f"{(cycles + 0.5) * REF_PERIOD:.6g}")
    loads = "\n".join([*(pfd.inverter_load(f"logic{k}", "ref", 2) for k in range(1, 5)),
                       pfd.inverter_load("detector", "ref", 3)])
    sources = []
    for node in internal + ["ref"]:
        times = [(2 * index + 3) * REF_PERIOD + offset for index, (offset, target) in enumerate(zip(kicks, node_of_kick))
                 if target == node]
        if times:
            sources.append(f"Ikick_{node} 0 {node} {noise.kick_pwl(times, REF_CHARGE, REF_WIDTH)}")
    deck = f"""
{text}
* supply and reference source
Vdd vdd 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} 0 {REF_EDGE:.3g} {REF_EDGE:.3g} {REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD:.6g})
Rsrc src in 50
Cpad in 0 {{20f*cscale}}
xref in ref vdd 0 {' '.join(internal)} refbuf_open

* detector input, logic clock pins and routing
{loads}
Cref_route ref 0 2f
{chr(10).join(sources)}
.options method=trap
.control
tran {REF_STEP:.3g} {stop:.6g} 0 {REF_STEP:.3g}
write {{raw}} v(in) v(ref) {' '.join(f'v({net})' for net in internal)}
.endc
"""
    waves = bench.run(name, deck, stop=stop).waves
    rises = measure.crossings(waves["time"], waves["v(ref)"], bench.vdd / 2, "rise", least=cycles - 1, name="ref")
    return waves, rises, internal


def refbuf_jitter(bench):
    """Added rms jitter of the reference buffer's rising edge, from kick sensitivities and held-node noise."""
    _, _, internal = opened(bench.netlist.read_text(), "refbuf")
    nodes = internal + ["ref"]
    offsets = np.linspace(REF_SPAN[0], REF_SPAN[1], REF_KICKS)
    kicks = [offset for node in nodes for offset in offsets]
    targets = [node for node in nodes for _ in offsets]
    waves, rises, _ = refbuf_edges(bench, kicks, targets, "refbuf_kicks")

    # Shift of each kicked edge against the quiet cycles' delay
    delays = rises - np.round(rises / REF_PERIOD) * REF_PERIOD
    cycle = np.round(rises / REF_PERIOD).astype(int)
    quiet = delays[(cycle % 2 == 0) & (cycle >= 2)]
    if quiet.size < 3 or np.ptp(quiet) > 0.05e-12:
        raise measure.MeasureError(f"refbuf: quiet edges spread {np.ptp(quiet) * 1e12:.3f} ps")
    shift = {}
    for index, (offset, node) in enumerate(zip(kicks, targets)):
        found = delays[cycle == 2 * index + 3]
        if found.size != 1:
            raise measure.MeasureError(f"refbuf: {found.size} edges in kicked cycle {2 * index + 3}")
        shift.setdefault(node, []).append(found[0] - np.mean(quiet))

    # Noise into each node held at the quiet cycle's level at each kick time
    quiet_start = 2 * REF_PERIOD
    held = [{node: float(np.interp(quiet_start + offset + REF_WIDTH / 2, waves["time"], waves[f"v({node})"]))
             for node in ["in"] + nodes} for offset in offsets]
    text, _, _ = opened(bench.netlist.read_text(), "refbuf")
    rows = []
    for node in nodes:
        control, files = noise_blocks(held, node, bench.folder, f"refbuf_noise_{node}")
        lines = "\n".join(f"Vhold_{net} {net} 0 dc {held[0][net]:.6g}" + (" ac 1" if net == node else "")
                          for net in ["in"] + nodes)
        deck = f"""
{text}
Vdd vdd 0 {{vdd}}
{lines}
xref in ref vdd 0 {' '.join(internal)} refbuf_open
Hprobe probe 0 Vhold_{node} 1
.options sparse
.control
{control}
.endc
"""
        bench.run(f"refbuf_noise_{node}", deck)
        white = []
        for raw in files:
            frequency, total, _, _ = densities(raw)
            white.append(float(np.interp(np.log(THERMAL_AT), np.log(frequency), total)))
        rows.append(white)
    sens = np.array([np.array(shift[node]) / REF_CHARGE for node in nodes])
    step = offsets[1] - offsets[0]
    sigma = noise.edge_jitter(sens, np.array(rows), step)
    for node, values in zip(nodes, sens):
        print(f"refbuf: kicks into {node} move the edge by up to {np.max(np.abs(values)) * REF_CHARGE * 1e12:.3f} ps",
              flush=True)
    return sigma


# Combination

def wire_load(bench):
    """The wire load that the header's wire file sets, as written there."""
    included = re.search(r'^\.include\s+"?([^"\s]*wire\w*\.sp)"?', bench.header.read_text(), re.M)
    if not included:
        raise spice.SimulationError("the header includes no wire load file")
    value = re.search(r"^\.param\s+cwire\s*=\s*(\S+)", Path(included.group(1)).read_text(), re.M)
    if not value:
        raise spice.SimulationError(f"{included.group(1)} sets no cwire")
    return value.group(1)


def log_interp(frequency, values, grid=GRID):
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def ring_sensitivities(first, supply, copy):
    """Sensitivity of each ring net for the copy of a source that sits copy eighths of a cycle later than r0's.

    r_k is r0 shifted by k eighths of a cycle. On the copy's own phase axis the ring nodes keep their places and
    vring moves by copy eighths.
    """
    first, supply = np.asarray(first, dtype=float), np.asarray(supply, dtype=float)
    count = len(RING_NODES)
    if first.shape != supply.shape or first.size % count:
        raise noise.NoiseError(f"the sensitivities need one grid of a multiple of {count} points")
    step = first.size // count
    found = {node: np.roll(first, index * step) for index, node in enumerate(RING_NODES)}
    found["vring"] = np.roll(supply, -copy * step)
    return found


def ring_sources(spectra, nets, sensitivity_of):
    """White and flicker sources of the whole ring, each generator with the sensitivity of the two nets it joins.

    spectra are the noise runs at the cycle's bias points with every ring net held and the probe at r0, so each
    generator there has r0 as one of its nets. Each stands for eight, one at each node, copy k eighths of a cycle
    later; a generator between two ring nodes reaches r0 from both ends, so each of its two finds counts half.
    sensitivity_of(pair, copy) gives the sensitivity on the phase grid. Returns each generator as (device,
    generator, nets, weight, white, flicker), its white and flicker pairs as noise.phase_psd takes them.
    """
    frequency = spectra[0][0]
    thermal_index = int(np.argmin(np.abs(np.log(frequency / THERMAL_AT))))
    phases = np.arange(len(spectra)) / len(spectra)
    totals = np.array([total for _, total, _ in spectra])
    keys = sorted({key for _, _, found in spectra for key in found})
    listed = []
    for device, generator in keys:
        table = np.array([found.get((device, generator), np.zeros_like(frequency)) for _, _, found in spectra])
        if np.max(table / np.maximum(totals, 1e-300)) < NEGLIGIBLE:
            continue
        kind = device.split(".")[0]
        if device not in nets:
            raise spice.SimulationError(f"{device} reaches r0's probe but is not a device of the ring")
        if generator not in TERMINALS.get(kind, {}):
            raise spice.SimulationError(f"{device}: no rule for the terminals of its generator '{generator}'")
        pair = tuple(nets[device][label] for label in TERMINALS[kind][generator])
        if "r0" not in pair:
            raise spice.SimulationError(f"{device} {generator} joins {pair[0]} and {pair[1]} yet reaches r0's probe")
        weight = 0.5 if all(net in RING_NODES for net in pair) else 1.0
        slow = generator == "1overf"
        density = weight * noise.on_grid(phases, table if slow else table[:, thermal_index])[1]
        sources = [(sensitivity_of(pair, copy), density) for copy in range(len(RING_NODES))]
        listed.append((device, generator, pair, weight, [] if slow else sources, sources if slow else []))
    if not listed:
        raise spice.SimulationError("no noise generator reaches r0's probe")
    return listed


def ring_density(kicked, spectra, nets):
    """Free-running phase density of the ring's devices on GRID, with each generator between the nets it joins.

    Returns the density, and two others for comparison: with the kicks from vring into r0 for the sources between
    them, and with r0's sensitivity for every source as if vring were quiet.
    """
    frequency = spectra[0][0]
    grids = {name: noise.on_grid(kicked["phases"][name], kicked["sensitivity"][name])[1] for name in KICKED}
    first, supply, direct = grids["kicks"], grids["kicks_vring"], grids["kicks_vring_r0"]

    def measured(pair, copy):
        return noise.source_sensitivity(ring_sensitivities(first, supply, copy), *pair)

    def checked(pair, copy):
        return direct if set(pair) == {"r0", "vring"} else measured(pair, copy)

    def quiet_supply(pair, copy):
        return first

    found = {}
    for name, sensitivity_of in (("measured", measured), ("checked", checked), ("quiet", quiet_supply)):
        listed = ring_sources(spectra, nets, sensitivity_of)
        white = [source for _, _, _, _, sources, _ in listed for source in sources]
        flicker = [source for _, _, _, _, _, sources in listed for source in sources]
        found[name] = (noise.phase_psd(frequency, white, flicker), noise.phase_psd(frequency, white, []))
        if name == "measured":
            shares = listed
    psd, white_psd = found["measured"]
    print(f"ring: sensitivity at r0 rms {np.sqrt(np.mean(first ** 2)) * 1e-15:.4f} rad/fC, mean "
          f"{np.mean(first) * 1e-15:+.4f}; at vring rms {np.sqrt(np.mean(supply ** 2)) * 1e-15:.4f}, mean "
          f"{np.mean(supply) * 1e-15:+.4f}, from {np.min(supply) * 1e-15:+.4f} to {np.max(supply) * 1e-15:+.4f} "
          f"rad/fC; vring into r0 rms {np.sqrt(np.mean(direct ** 2)) * 1e-15:.4f} rad/fC", flush=True)

    # Each generator's share at 1 MHz
    at = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    print(f"ring: {len(shares)} generators reach r0; each alone, eight copies, free-running at 1 MHz:", flush=True)
    for device, generator, pair, weight, white, flicker in shares:
        share = noise.phase_psd(frequency, white, flicker)[at]
        print(f"  {device} {generator} between {pair[0]} and {pair[1]}{' (half)' if weight < 1 else ''}: "
              f"{noise.dbc(share):.1f} dBc/Hz", flush=True)
    for offset in (1e6, 1e7):
        index = int(np.argmin(np.abs(np.log(frequency / offset))))
        print(f"ring free-running at {offset / 1e6:g} MHz: {noise.dbc(psd[index]):.1f} dBc/Hz, of which white "
              f"{noise.dbc(white_psd[index]):.1f}, flicker {noise.dbc(psd[index] - white_psd[index]):.1f}; with the "
              f"kicks from vring into r0 {noise.dbc(found['checked'][0][index]):.1f}; with r0's sensitivity for every "
              f"source {noise.dbc(found['quiet'][0][index]):.1f}", flush=True)
    ratio = np.mean(found["measured"][1] / found["quiet"][1])
    print(f"ring: white phase noise {ratio:.3f} of the figure with r0's sensitivity for every source", flush=True)
    return {name: log_interp(frequency, density) for name, (density, _) in found.items()}


def oscillator_fit(bench):
    """The fit's band search and gain for N = 13."""
    fitted = fit.Fit(corner=bench.corner)
    fit.fit_oscillator(bench, fitted, {N: CARRIER})
    return fitted


def detector_in_lock(bench, fitted):
    """The detector's delays in lock from the fit's detector deck, cut to its two cycles at zero offset.

    The flag thresholds that the fit's whole sweep gives are not used here.
    """
    time, waves, ref, edges = fit.detector_run(bench, [0.0, 0.0])
    half = bench.vdd / 2

    # Flags as the logic reads them, then the timing from the second cycle
    late = np.interp(ref[1] + 0.8 * fit.DETECTOR_PERIOD, time, waves["late"]) > half
    early = np.interp(ref[1] + 0.8 * fit.DETECTOR_PERIOD, time, waves["early"]) > half
    if late or early:
        raise measure.MeasureError("a flag is set in lock")
    fitted.pfd_tcq_s, fitted.pfd_treset_s, fitted.pfd_treset_q_s = fit.detector_timing(
        time, waves, ref[1:2], edges[1:2], half)
    print(f"detector: clock to output {fitted.pfd_tcq_s * 1e12:.1f} ps, reset {fitted.pfd_treset_s * 1e12:.1f} + "
          f"{fitted.pfd_treset_q_s * 1e12:.1f} ps", flush=True)


def run(bench):
    rscale, cscale = bench.params.get("rscale", 1.0), bench.params.get("cscale", 1.0)
    print("Random jitter is an estimate: device noise from .noise at the cycle's bias points, and sensitivities "
          "from transistor transients, combined in the fitted loop model. No transient here carries noise.",
          flush=True)

    # Band, gain and pump
    fitted = oscillator_fit(bench)
    fit.fit_pump(bench, fitted)
    detector_in_lock(bench, fitted)
    fit.fit_divider(bench, fitted)
    code, kvco = fitted.bands[N], fitted.kvco_hz_per_v[N]
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco at band {code} is {kvco:.4g} Hz/V")
    vctrl = fit.VMID + (CARRIER - fitted.f0_hz[N]) / kvco
    print(f"band {code}: {fitted.f0_hz[N] / 1e9:.4f} GHz at vmid, Kvco {kvco / 1e9:.3f} GHz/V, "
          f"pump {fitted.icp_a * 1e6:.1f} uA, loop delay {fitted.td_s() * 1e9:.3f} ns", flush=True)

    # Tail current gain and the stepped supply, then vctrl at lock
    nominal, raised, lowered, stepped_high, stepped_low = steps(bench, code, vctrl)
    hz_per_amp = (raised - lowered) / (2 * TAIL_STEP)
    fast_hz_per_volt = (stepped_high - stepped_low) / (2 * RIPPLE)
    print(f"supply stepped inside one run: {stepped_low / 1e9:.4f} GHz at -{RIPPLE * 1e3:g} mV, "
          f"{stepped_high / 1e9:.4f} GHz at +{RIPPLE * 1e3:g} mV, within 0.8 ns of each step", flush=True)
    vctrl += (CARRIER - nominal) / kvco
    print(f"tail: {nominal / 1e9:.4f} GHz at vctrl {vctrl - (CARRIER - nominal) / kvco:.4f} V, "
          f"{hz_per_amp * 1e-12:.4f} MHz/uA; vctrl at lock {vctrl:.4f} V", flush=True)
    if not fit.WINDOW[0] <= vctrl <= fit.WINDOW[1]:
        raise measure.MeasureError(f"vctrl at lock {vctrl:.3f} V is outside the window")

    # Supply sensitivity at DC, for the datasheet
    high = supply_frequency(bench, code, vctrl, RIPPLE, "supply_high")
    low = supply_frequency(bench, code, vctrl, -RIPPLE, "supply_low")
    static_hz_per_volt = (high - low) / (2 * RIPPLE)
    print(f"supply: {low / 1e9:.4f} GHz at -{RIPPLE * 1e3:g} mV, {high / 1e9:.4f} GHz at +{RIPPLE * 1e3:g} mV, "
          "each from its own operating point", flush=True)

    # Impulse sensitivity and ring noise
    kicked = isf(bench, code, vctrl, 1 / CARRIER)
    frequency_ghz = 1 / kicked["period"] / 1e9
    mean_vring = np.mean(kicked["sensitivity"]["kicks_vring"])
    print(f"vring: mean sensitivity {mean_vring * 1e-15:+.4f} rad/fC, so {mean_vring / (2 * np.pi) * 1e-12:.4f} "
          f"MHz/uA of steady current, against {hz_per_amp * 1e-12:.4f} MHz/uA from the tail step", flush=True)
    spectra = ring_noise(bench, kicked["points"])
    nets = terminals((spice.ROOT / "analog/ring.sp").read_text() + "\n" + bench.netlist.read_text())
    ring_free = ring_density(kicked, spectra, nets)

    # Supply sensitivity at the ripple's frequency: .ac of the tail, then the ripple in transients
    tail_current, ac_frequency, per_volt = supply_ac(bench, code, vctrl, kicked["vring"])
    print(f"supply: tail current into vring held at {kicked['vring']:.4f} V is {tail_current * 1e6:.1f} uA; "
          f"its change per volt of vdd (.ac) through {hz_per_amp * 1e-12:.4f} MHz/uA:", flush=True)
    for at, value in zip(ac_frequency, per_volt):
        print(f"  {at:10.4g} Hz: {abs(value) * 1e6:7.1f} uA/V, {abs(value) * hz_per_amp / 1e6:7.1f} MHz/V, "
              f"{np.degrees(np.angle(value)):+6.1f} degrees", flush=True)
    index = int(np.argmin(np.abs(np.log(ac_frequency / RIPPLE_HZ))))
    if abs(ac_frequency[index] / RIPPLE_HZ - 1) > 1e-6:
        raise measure.MeasureError(f"supply_ac has no point at {RIPPLE_HZ:g} Hz")
    hz_per_volt = abs(per_volt[index]) * hz_per_amp
    print(f"supply: ripple transient, {RIPPLE * 1e3:g} mV peak at {RIPPLE_HZ / 1e6:g} MHz", flush=True)
    phases, frequencies = supply_ripple(bench, code, vctrl, kicked["vring"])
    _, amplitude, shift = ripple_fit(phases, frequencies)
    transient_hz_per_volt = amplitude / RIPPLE
    print(f"supply at {RIPPLE_HZ / 1e6:g} MHz: {hz_per_volt / 1e6:.1f} MHz/V by .ac "
          f"({np.degrees(np.angle(per_volt[index])):+.1f} degrees), {transient_hz_per_volt / 1e6:.1f} MHz/V by the "
          f"ripple transient ({shift:+.1f} degrees); static {static_hz_per_volt / 1e6:.1f}, stepped "
          f"{fast_hz_per_volt / 1e6:.1f} MHz/V", flush=True)
    ripple_agreement(hz_per_volt, transient_hz_per_volt)

    # Tail, band mirror and bias
    case = loop.at_corner(fitted.icp_a, kvco, N, fitted.td_s(), rscale, cscale,
                          **fit.filter_values(bench.netlist.read_text()))
    vco = np.abs(noise.vco_transfer(case, GRID)) ** 2
    frequency, total, devices, _ = tail_noise(bench, code, vctrl, kicked["vring"])
    tail_free = noise.current_phase_psd(GRID, log_interp(frequency, total), hz_per_amp)

    def alone(density):
        shaped = noise.current_phase_psd(GRID, log_interp(frequency, density), hz_per_amp) * vco
        return noise.integrate_jitter(GRID, shaped, CARRIER, *BAND)

    devices = {name: values for name, values in devices.items() if not name.endswith("_thermal")}
    bias_s = alone(sum(values for name, values in devices.items() if ".xbias." in name))
    share = {name: alone(values) for name, values in devices.items()}
    print("tail: jitter of each device alone into vring, 1 to 125 MHz through the loop", flush=True)
    for name in sorted(share, key=share.get, reverse=True)[:10]:
        print(f"  {name}: {share[name] * 1e12:.3f} ps, {np.interp(1e6, frequency, devices[name]) ** 0.5 * 1e12:.2f} "
              f"pA/rtHz at 1 MHz", flush=True)

    # Pump in lock
    (frequency, on, _, _), (_, off, _, _) = pump_noise(bench, vctrl)
    overlap = (fitted.pfd_treset_s + fitted.pfd_treset_q_s) * FREF
    pump_current = log_interp(frequency, overlap * on + (1 - overlap) * off)
    print(f"pump: {np.interp(THERMAL_AT, frequency, on) ** 0.5 * 1e12:.2f} pA/rtHz with both sources on, "
          f"on for {overlap * 100:.2f}% of the period", flush=True)

    # Reference buffer
    refbuf_s = refbuf_jitter(bench)

    # Loop shaping
    shaped = {
        "ring": ring_free["measured"] * vco,
        "tail": tail_free * vco,
        "pump": noise.pump_phase_psd(case, GRID, pump_current, fitted.icp_a),
        "filter": noise.filter_phase_psd(case, GRID, bench.temp),
        "ref": np.abs(noise.reference_transfer(case, GRID)) ** 2 * noise.reference_phase_psd(refbuf_s, FREF),
    }
    total = sum(shaped.values())
    print(f"loop: bandwidth {loop.bw_mhz(case):.2f} MHz, margin {loop.pm_deg(case):.1f} degrees", flush=True)

    # Phase noise table
    table = bench.folder / "phase_noise.csv"
    rows = ["offset_hz," + ",".join(f"{name}_dbc_hz" for name in SOURCES) + ",total_dbc_hz"]
    for index in range(0, GRID.size, 10):
        rows.append(f"{GRID[index]:.6g}," + ",".join(f"{noise.dbc(shaped[name][index]):.2f}" for name in SOURCES)
                    + f",{noise.dbc(total[index]):.2f}")
    run_name = f"jitter bench at {bench.corner}, transistor schematic with cwire = {wire_load(bench)}"
    table.write_text(f"# {run_name}: model-shaped estimate from transistor sensitivities and device noise, "
                     f"generated by mpclk.benches.jitter\n" + "\n".join(rows) + "\n")
    print(f"phase noise by source written to {table}", flush=True)
    at_1mhz = int(np.argmin(np.abs(GRID - 1e6)))
    print(f"phase noise at 1 MHz: {noise.dbc(total[at_1mhz]):.1f} dBc/Hz; free-running ring "
          f"{noise.dbc(ring_free['measured'][at_1mhz]):.1f} dBc/Hz", flush=True)

    # Figures
    spice.figure("band", code)
    spice.figure("f_ring_ghz", frequency_ghz)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("icp_ua", fitted.icp_a * 1e6)
    spice.figure("tail_mhz_per_ua", hz_per_amp * 1e-12)
    spice.figure("kick_linearity_pct", kicked["deviation"] * 100)
    spice.figure("kick_residual_fs", kicked["residual"] * 1e15)
    spice.figure("kick_slow_ns", kicked["slow_time"] * 1e9)
    for name in SOURCES:
        spice.figure(f"{name}_ps", noise.integrate_jitter(GRID, shaped[name], CARRIER, *BAND) * 1e12)
    for name in ("checked", "quiet"):
        spice.figure(f"ring_{name}_ps", noise.integrate_jitter(GRID, ring_free[name] * vco, CARRIER, *BAND) * 1e12)
    spice.figure("vring_rad_per_fc", mean_vring * 1e-15)
    spice.figure("bias_ps", bias_s * 1e12)
    spice.figure("refbuf_ps", refbuf_s * 1e12)
    spice.figure("rj_ps", noise.integrate_jitter(GRID, total, CARRIER, *BAND) * 1e12)
    spice.figure("supply_mhz_per_v", hz_per_volt / 1e6)
    spice.figure("supply_ps", noise.supply_jitter(hz_per_volt, RIPPLE, RIPPLE_HZ, case, CARRIER) * 1e12)
    spice.figure("supply_tran_mhz_per_v", transient_hz_per_volt / 1e6)
    spice.figure("supply_dc_mhz_per_v", static_hz_per_volt / 1e6)
    spice.figure("supply_dc_ps", noise.supply_jitter(static_hz_per_volt, RIPPLE, RIPPLE_HZ, case, CARRIER) * 1e12)
    spice.figure("supply_fast_mhz_per_v", fast_hz_per_volt / 1e6)
    spice.figure("supply_fast_ps", noise.supply_jitter(fast_hz_per_volt, RIPPLE, RIPPLE_HZ, case, CARRIER) * 1e12)
    print(f"supply-induced jitter: {RIPPLE * 1e3:g} mV peak at {RIPPLE_HZ / 1e6:g} MHz, rms of the periodic jitter; "
          f"supply_ps from the sensitivity at {RIPPLE_HZ / 1e6:g} MHz, supply_dc_ps and supply_fast_ps from the "
          "static and stepped ones", flush=True)


if __name__ == "__main__":
    spice.main(run)
