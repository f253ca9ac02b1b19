"""Random jitter and phase noise by source at 3.25 GHz"""

import re
from pathlib import Path

import numpy as np

from mpclk import fit, loop, measure, noise, spice
from mpclk.benches import common, pfd
from mpclk.benches.slots import SLOT, pwl, ring_edges, slot_frequency

FREF = 250e6
N = 13
CARRIER = N * FREF
STEP = 3e-12
WARM = 2e-9
# Kicks into r0: 20 a run, two periods apart plus a twentieth of a period, so their phases cover one cycle
KICKS = 20
KICK_SPACING = 2
KICK_WIDTH = 4e-12
KICK_CHARGE = 0.25e-15
# Repeat the five largest kicks at twice the charge
CHECKS = 5
# Run on this long after the last kick, so its slow part shows
AFTER = 1.5e-9
LINEARITY_LIMIT = 0.1
BIAS_POINTS = 16
SWEEP = "dec 4 1e3 1e9"
THERMAL_AT = 1e8
TAIL_STEP = 20e-6
RIPPLE = 0.01
RIPPLE_HZ = 1e6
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


def tail_step(bench, code, vctrl):
    """Frequency with no extra current into vring, with +TAIL_STEP and with -TAIL_STEP, one slot each."""
    levels = [0.0, TAIL_STEP, -TAIL_STEP]
    stop = WARM + len(levels) * SLOT
    deck = oscillator(bench, code, vctrl, f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\nwrite {{raw}} {ring_saves()}",
                      extra=f"Istep 0 vring {pwl(levels, WARM)}")
    waves = bench.run("tail_step", deck, stop=stop, parents=common.PARENTS).waves
    edges = ring_edges(waves)
    return [slot_frequency(edges, WARM + index * SLOT) for index in range(len(levels))]


def supply_frequency(bench, code, vctrl, supply, name):
    """Frequency with the supply moved by supply volts from the start, every node at its own operating point."""
    stop = WARM + SLOT
    deck = oscillator(bench, code, vctrl, f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\nwrite {{raw}} {ring_saves()}",
                      supply=f"{{vdd + {supply:.6g}}}")
    waves = bench.run(name, deck, stop=stop, parents=common.PARENTS).waves
    return slot_frequency(ring_edges(waves), WARM)


def supply_step(bench, code, vctrl):
    """Frequency at the supply stepped up and down by RIPPLE inside one run, before the tail's gate filters follow."""
    levels = [bench.vdd, bench.vdd + RIPPLE, bench.vdd - RIPPLE]
    stop = WARM + len(levels) * SLOT
    deck = oscillator(bench, code, vctrl, f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\nwrite {{raw}} {ring_saves()}",
                      supply=pwl(levels, WARM))
    waves = bench.run("supply_step", deck, stop=stop, parents=common.PARENTS).waves
    edges = ring_edges(waves)
    return [slot_frequency(edges, WARM + index * SLOT) for index in range(len(levels))]


def kick_times(count, period, spacing=KICK_SPACING, start=WARM):
    return start + np.arange(count) * (spacing + 1 / count) * period


def kick_run(bench, code, vctrl, kicks, charge, name, stop):
    deck = oscillator(bench, code, vctrl, f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g}\nwrite {{raw}} {ring_saves()}",
                      extra=f"Ikick 0 r0 {noise.kick_pwl(kicks, charge, KICK_WIDTH)}")
    waves = bench.run(name, deck, stop=stop, parents=common.PARENTS).waves
    time = waves["time"]
    rises = measure.crossings(time, waves["v(r0)"] - waves["v(r4)"], 0.0, "rise", least=4, name="r0 - r4")
    first = rises[rises > WARM / 2][0]
    edges = ring_edges(waves)
    edges = edges[edges >= first - 1e-15]
    return waves, rises, edges


def paired(edges, reference):
    count = min(edges.size, reference.size)
    return edges[:count], reference[:count]


def isf(bench, code, vctrl, period):
    """Phase change per charge at r0 over the cycle, its linearity check, and the cycle's bias points.

    A run without kicks, with the same source and time points, is the reference for both kicked runs, so the
    ring's slow settling after the start drops out.
    """
    kicks = kick_times(KICKS, period)
    stop = float(f"{kicks[-1] + AFTER:.9g}")
    waves, quiet_rises, quiet = kick_run(bench, code, vctrl, kicks, 0.0, "quiet", stop)
    _, rises, edges = kick_run(bench, code, vctrl, kicks, KICK_CHARGE, "kicks", stop)
    shifts, slow, slow_time, residual = noise.kick_shifts(*paired(edges, quiet), kicks, 0.5 * period)
    phases = noise.kick_phases(rises, kicks, KICK_WIDTH)
    measured = np.mean(np.diff(quiet_rises[(quiet_rises > WARM / 2) & (quiet_rises < kicks[0])]))
    print(f"kicks: ring at {1 / measured / 1e9:.4f} GHz before the first kick; fit residual {residual * 1e15:.2f} fs, "
          f"slow part {slow_time * 1e9:.2f} ns, {np.sum(np.abs(slow)) / np.sum(np.abs(shifts)) * 100:.0f}% of the shifts",
          flush=True)
    for phase, shift, part in sorted(zip(phases, shifts, slow)):
        print(f"  kick at {phase * 360:6.1f} degrees after r0 - r4 rises: edges move {shift * 1e12:+.4f} ps "
              f"({part * 1e12:+.4f} of it slowly)", flush=True)

    # Repeat the largest kicks at twice the charge
    # Each repeat is moved by the difference of the shifts that the earlier kicks of each run left, so it meets
    # the ring at the same phase as its original.
    chosen = np.sort(np.argsort(-np.abs(shifts))[:CHECKS])
    before_original = np.concatenate(([0.0], np.cumsum(shifts)))[chosen]
    before_repeat = np.concatenate(([0.0], np.cumsum(2 * shifts[chosen])))[:-1]
    checks = kicks[chosen] + before_repeat - before_original
    check_stop = float(f"{checks[-1] + AFTER:.9g}")
    _, check_rises, check_edges = kick_run(bench, code, vctrl, checks, 2 * KICK_CHARGE, "kicks_double", check_stop)
    doubled = noise.kick_shifts(*paired(check_edges, quiet), checks, 0.5 * period)[0]
    slip = (noise.kick_phases(check_rises, checks, KICK_WIDTH) - phases[chosen] + 0.5) % 1 - 0.5
    print(f"linearity: repeats meet the ring within {np.max(np.abs(slip)) * 360:.2f} degrees of the originals", flush=True)
    deviation = noise.linearity(shifts[chosen], doubled)
    print(f"linearity: {len(chosen)} kicks at {2 * KICK_CHARGE * 1e15:.2f} fC move the edges "
          f"{', '.join(f'{value * 1e12:+.4f}' for value in doubled)} ps against twice "
          f"{', '.join(f'{value * 1e12:+.4f}' for value in shifts[chosen])} ps; largest deviation "
          f"{deviation * 100:.2f}% of the largest shift", flush=True)
    if deviation > LINEARITY_LIMIT:
        raise measure.MeasureError(f"kicks are not linear: {deviation * 100:.1f}% deviation at twice the charge")

    # Sample the last whole cycle before the kicks
    start = quiet_rises[quiet_rises < kicks[0] - measured][-1]
    times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * measured
    points = [{node: float(np.interp(at, waves["time"], waves[f"v({node})"]))
               for node in [*(f"r{k}" for k in range(8)), "vring"]} for at in times]
    return {"phases": phases, "sensitivity": noise.sensitivity(shifts, KICK_CHARGE, measured), "period": measured,
            "points": points, "deviation": deviation, "residual": residual, "slow_time": slow_time,
            "vring": float(np.mean(waves["v(vring)"][(waves["time"] > start) & (waves["time"] < start + measured)]))}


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
    nodes = [*(f"r{k}" for k in range(8)), "vring"]
    first = points[0]
    held = "\n".join(f"Vhold_{node} {node} 0 dc {first[node]:.6g}" + (" ac 1" if node == "r0" else "") for node in nodes)
    control, files = noise_blocks(points, "r0", bench.folder, "ring_noise")
    deck = f"""
* ring with its nodes held
{held}
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring
Hprobe probe 0 Vhold_r0 1
.options sparse
.control
{control}
.endc
"""
    bench.run("ring_noise", deck, parents=("analog/ring.sp",))
    return [densities(raw) for raw in files]


def tail_noise(bench, code, vctrl, vring):
    """Noise current into vring from the tail, its band mirror and the bias, vring held at its mean."""
    deck = f"""
* supply, bias, and a stand-in for the pump's reference diode
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
xbias en iref_band iref_cp vmid vdd 0 bias
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4
.nodeset v(xbias.enb)=0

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
Nband_diode iref_band iref_band vdd vdd pmos_lvt l=40n nfin=12
.nodeset v(xbias.enb)=0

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


def ring_density(kicked, spectra):
    """Free-running phase density of the ring's devices on GRID."""
    frequency = spectra[0][0]
    thermal_index = int(np.argmin(np.abs(np.log(frequency / THERMAL_AT))))
    phases = np.arange(len(spectra)) / len(spectra)
    _, isf_grid = noise.on_grid(kicked["phases"], kicked["sensitivity"])
    totals = np.array([total for _, total, _, _ in spectra])
    names = sorted({name for _, _, _, flicker in spectra for name in flicker})
    slow = {name: np.array([flicker.get(name, np.zeros_like(frequency)) for _, _, _, flicker in spectra])
            for name in names}
    slow = {name: table for name, table in slow.items() if np.max(table) > 0}
    white = totals[:, thermal_index] - sum(table[:, thermal_index] for table in slow.values())
    _, white_grid = noise.on_grid(phases, np.maximum(white, 0))
    flicker_grid = {name: noise.on_grid(phases, table)[1] for name, table in slow.items()}
    psd = noise.ring_phase_psd(frequency, isf_grid, white_grid, flicker_grid)
    white_psd = noise.ring_phase_psd(frequency, isf_grid, white_grid, {})
    rms, mean = np.sqrt(np.mean(isf_grid ** 2)), np.mean(isf_grid)
    print(f"ring: sensitivity rms {rms * 1e-15:.4f} rad/fC, mean {mean * 1e-15:+.4f} rad/fC; white noise into r0 "
          f"{np.mean(white) ** 0.5 * 1e12:.2f} pA/rtHz mean over the cycle; flicker from {len(slow)} devices", flush=True)
    for at in (1e6, 1e7):
        index = int(np.argmin(np.abs(np.log(frequency / at))))
        print(f"ring free-running at {at / 1e6:g} MHz: {noise.dbc(psd[index]):.1f} dBc/Hz, of which white "
              f"{noise.dbc(white_psd[index]):.1f}, flicker {noise.dbc(psd[index] - white_psd[index]):.1f}", flush=True)
    return log_interp(frequency, psd)


def oscillator_fit(bench):
    """The fit's band search and gain for N = 13."""
    fitted = fit.Fit(corner=bench.corner)
    fit.fit_oscillator(bench, fitted, {N: CARRIER})
    return fitted


def run(bench):
    rscale, cscale = bench.params.get("rscale", 1.0), bench.params.get("cscale", 1.0)
    print("Random jitter is an estimate: device noise from .noise at the cycle's bias points, and sensitivities "
          "from transistor transients, combined in the fitted loop model. No transient here carries noise.",
          flush=True)

    # Band, gain and pump
    fitted = oscillator_fit(bench)
    fit.fit_pump(bench, fitted)
    fit.fit_detector(bench, fitted)
    fit.fit_divider(bench, fitted)
    code, kvco = fitted.bands[N], fitted.kvco_hz_per_v[N]
    if not kvco > 0:
        raise measure.MeasureError(f"Kvco at band {code} is {kvco:.4g} Hz/V")
    vctrl = fit.VMID + (CARRIER - fitted.f0_hz[N]) / kvco
    print(f"band {code}: {fitted.f0_hz[N] / 1e9:.4f} GHz at vmid, Kvco {kvco / 1e9:.3f} GHz/V, "
          f"pump {fitted.icp_a * 1e6:.1f} uA, loop delay {fitted.td_s() * 1e9:.3f} ns", flush=True)

    # Tail current gain, then vctrl at lock
    nominal, raised, lowered = tail_step(bench, code, vctrl)
    hz_per_amp = (raised - lowered) / (2 * TAIL_STEP)
    vctrl += (CARRIER - nominal) / kvco
    print(f"tail: {nominal / 1e9:.4f} GHz at vctrl {vctrl - (CARRIER - nominal) / kvco:.4f} V, "
          f"{hz_per_amp * 1e-12:.4f} MHz/uA; vctrl at lock {vctrl:.4f} V", flush=True)
    if not fit.WINDOW[0] <= vctrl <= fit.WINDOW[1]:
        raise measure.MeasureError(f"vctrl at lock {vctrl:.3f} V is outside the window")

    # Supply sensitivity
    high = supply_frequency(bench, code, vctrl, RIPPLE, "supply_high")
    low = supply_frequency(bench, code, vctrl, -RIPPLE, "supply_low")
    hz_per_volt = (high - low) / (2 * RIPPLE)
    print(f"supply: {low / 1e9:.4f} GHz at -{RIPPLE * 1e3:g} mV, {high / 1e9:.4f} GHz at +{RIPPLE * 1e3:g} mV, "
          "each from its own operating point", flush=True)
    _, stepped_high, stepped_low = supply_step(bench, code, vctrl)
    fast_hz_per_volt = (stepped_high - stepped_low) / (2 * RIPPLE)
    print(f"supply stepped inside one run: {stepped_low / 1e9:.4f} GHz at -{RIPPLE * 1e3:g} mV, "
          f"{stepped_high / 1e9:.4f} GHz at +{RIPPLE * 1e3:g} mV, within 0.8 ns of each step", flush=True)

    # Impulse sensitivity and ring noise
    kicked = isf(bench, code, vctrl, 1 / CARRIER)
    frequency_ghz = 1 / kicked["period"] / 1e9
    spectra = ring_noise(bench, kicked["points"])
    ring_free = ring_density(kicked, spectra)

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
        "ring": ring_free * vco,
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
          f"{noise.dbc(ring_free[at_1mhz]):.1f} dBc/Hz", flush=True)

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
    spice.figure("bias_ps", bias_s * 1e12)
    spice.figure("refbuf_ps", refbuf_s * 1e12)
    spice.figure("rj_ps", noise.integrate_jitter(GRID, total, CARRIER, *BAND) * 1e12)
    spice.figure("supply_mhz_per_v", hz_per_volt / 1e6)
    spice.figure("supply_ps", noise.supply_jitter(hz_per_volt, RIPPLE, RIPPLE_HZ, case, CARRIER) * 1e12)
    spice.figure("supply_fast_mhz_per_v", fast_hz_per_volt / 1e6)
    spice.figure("supply_fast_ps", noise.supply_jitter(fast_hz_per_volt, RIPPLE, RIPPLE_HZ, case, CARRIER) * 1e12)
    print(f"supply-induced jitter: {RIPPLE * 1e3:g} mV peak at {RIPPLE_HZ / 1e6:g} MHz, rms of the periodic jitter",
          flush=True)


if __name__ == "__main__":
    spice.main(run)
