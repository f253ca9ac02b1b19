"""Loop on transistors and against the model"""

import math
import re
from dataclasses import replace

import numpy as np

from mpclk import behave, fit, loop, measure, spice
from mpclk.benches import common

N = 13
FREF = 250e6
PERIOD = 1 / FREF
MODEL = behave.ROOT / "model/loop.sp"

# Ten reference cycles of the whole top
CYCLES = 10
FIRST_ERROR = 40e-12
LEAST_FIRST_ERROR = 10e-12
LEAST_CHARGE = 0.25
TOP_STEP = 3e-12
FINE_TOP_STEP = 1.5e-12
# The edge figures at TOP_STEP less those of the same deck at FINE_TOP_STEP, the step that edge timing needs, in ps
# at tt. The ten cycles stay at TOP_STEP, since FINE_TOP_STEP doubles their time points (note loop-bench-time-step).
STEP_ERROR = {"cycles_first_error_ps": 3.14, "cycles_last_error_ps": 7.33, "cycles_balance_ps": -0.26}
LEAST_POINTS = 50
FIRST_EDGE = 2e-9
REFBUF_DELAY = 15e-12
DIVIDER_LEAD = 140e-12
DETECTOR_LAG = 50e-12
PROBE_STOP = 9e-9
PROBE_FROM = 5e-9
SAMPLE_BEFORE = 1e-9
TOP_SAVE = ("v(clk_ref)", "v(xdut.fb)", "v(ph0)", "v(xdut.vctrl)", "v(xdut.vcp)", "v(xdut.xlpf.vc1)")

# Hybrid and model, started in lock with the reference early
HYBRID_NETS = ("fb", "up", "upb", "dn", "dnb", "iref_cp", "vcp", "vctrl", "vmid", "iref_band")
PHASE_STEP = 100e-12
HYBRID_RELEASE = 1.5e-9
RELEASE_RAMP = 20e-12
RELEASE_MARGIN = 1e-9
HYBRID_CYCLES = 84
TOLERANCE = 5e-12
FINAL_CYCLES = 10
EQUILIBRIUM_WINDOW = 30e-12
CYCLES_WINDOW = 60e-12
MATCH = 0.5e-12
MODEL_ATTEMPTS = 4

# Breakpoints every COMB inside each window of transistor activity hold the step there small. A step of 8 ps or
# more across a switching edge of the detector collapsed the time step, and a 3 ps step everywhere costs three
# times as much. A collapsed run is repeated with the next, finer comb.
COMBS = (8e-12, 4e-12, 2e-12)
RISE_WINDOW = (-0.15e-9, 0.55e-9)
START_WINDOW = 1e-9
FALL_WINDOW = (-0.05e-9, 0.25e-9)

# Settled, by the lock bench's rule
SETTLED_SPREAD = 3e-12
SETTLED_OFFSET = 20e-12
SETTLED_FREQUENCY = 5e-4
SETTLED_WINDOW = 40e-9

# The hybrid runs for SETTLE_ALLOWANCE times the linear model's settling from the nominal step, plus the
# FINAL_CYCLES that step_response needs inside the run, and never for more than HYBRID_CYCLES. agree_settle
# allows the model 20% from the hybrid, that is a hybrid up to 1.25 times slower than the model. A hybrid slower
# than the run allows fails the bench instead of giving a figure.
SETTLE_ALLOWANCE = 1.3

# The hybrid's operating point failed its first Newton attempt from the bias guess and went on to gmin stepping.
# It converges at once from the top's operating point of the bias, pump and filter with the detector's nodes from
# a short run of the detector held in reset.
DETECTOR_SETTLE = 1e-9
FB_BUFFER = """Nfb1_n fbb fb_ideal 0 0 nmos_rvt l=20n nfin=2
Nfb1_p fbb fb_ideal vdd vdd pmos_rvt l=20n nfin=2
Nfb2_n fb fbb 0 0 nmos_rvt l=20n nfin=3 $ the divider's 3-fin output
Nfb2_p fb fbb vdd vdd pmos_rvt l=20n nfin=3
Cw_fbb fbb 0 {cwire}"""

RUNS = {
    "cycles": "ten reference cycles of the whole top on transistors, started in lock by .ic with fb late",
    "hybrid": "transistor reference buffer, detector, pump, filter and bias with the fitted oscillator and "
              "XSPICE divider, started in lock by .ic with the reference 100 ps early",
    "model": "the fitted behavioural loop (model/loop.sp), started in lock with the hybrid's step",
    "linear": "the linear model (mpclk/loop.py) with the fitted parameters and the hybrid's step",
}


def report(message):
    print(message, flush=True)


# Measurements

def divide_counts(clock_edges, fb_edges):
    """Oscillator edges in each interval from one fb edge to the next."""
    clock_edges = measure.check_edges(clock_edges, least=2, name="oscillator edges")
    fb_edges = measure.check_edges(fb_edges, least=2, name="fb edges")
    if clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise measure.MeasureError("the oscillator edges do not span the fb edges")
    return np.diff(np.searchsorted(clock_edges, fb_edges))


def filter_charge(time, nodes, at):
    """Charge delivered to the filter between successive instants of at.

    nodes pairs each filter node's voltage with its capacitance to ground. The resistors only move charge between
    the capacitors, so the sum of C times v changes only by what the pump delivers.
    """
    at = measure.check_edges(at, least=2, name="sample instants")
    if not nodes:
        raise measure.MeasureError("no filter nodes")
    stored = np.zeros(len(at))
    for volts, farads in nodes:
        checked, volts = measure.check_waveform(time, volts, name="filter node")
        if not (math.isfinite(farads) and farads > 0):
            raise measure.MeasureError(f"capacitance {farads} is not positive")
        if at[0] < checked[0] or at[-1] > checked[-1]:
            raise measure.MeasureError("a sample instant lies outside the run")
        stored += farads * np.interp(at, checked, volts)
    return np.diff(stored)


def correction_sign(first_error, charge, vctrl_change, current, least=LEAST_CHARGE):
    """1 when the first cycle's charge and vctrl move so as to cut the phase error: up for fb late.

    The charge must also reach least of the pump current times the error, so that a pump that barely conducts
    fails.
    """
    values = (first_error, charge, vctrl_change, current)
    if not all(math.isfinite(value) for value in values) or first_error == 0 or current <= 0:
        raise measure.MeasureError("the correction needs finite figures, a nonzero error and a positive current")
    sign = math.copysign(1.0, first_error)
    enough = sign * charge >= least * current * abs(first_error)
    return int(enough and sign * vctrl_change > 0)


def equilibrium_error(errors, charges, window=EQUILIBRIUM_WINDOW):
    """The phase error at which the pump delivers no net charge, from a straight line through the cycles whose
    error lies within window. Each charge is the one delivered in the cycle of that error.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size != charges.size or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("errors and charges missing, garbled or of unequal length")
    near = np.abs(errors) < window
    if np.count_nonzero(near) < 5 or np.ptp(errors[near]) < window / 10:
        raise measure.MeasureError(f"{np.count_nonzero(near)} cycles within {window * 1e12:.0f} ps, too few or "
                                   "too alike for the pump's balance")
    slope, intercept = np.polyfit(errors[near], charges[near], 1)
    if not slope > 0:
        raise measure.MeasureError("the pump's charge does not rise with the phase error")
    return float(-intercept / slope)


def model_balance(up, down, overlap, leak, period=PERIOD):
    """The behavioural loop's phase error at which up and down charge cancel with the leakage.

    up and dn overlap by the detector's reset time, so with fb late by e the pump moves up (e + overlap) less
    down overlap, plus the leakage over a period.
    """
    if not all(math.isfinite(value) for value in (up, down, overlap, leak)) or up <= 0 or down <= 0:
        raise measure.MeasureError("the model's pump needs finite currents above zero")
    return ((down - up) * overlap - leak * period) / up


def step_response(ref_edges, fb_edges, n, step_at, final, tolerance=TOLERANCE, final_cycles=FINAL_CYCLES,
                  fref=FREF):
    """Peak frequency deviation (Hz, signed) and settling time (s) after step_at.

    The frequency is n over each fb interval. The settling time runs from step_at until the phase error stays
    within tolerance of final, interpolated between cycles, and the error must stay there for the last
    final_cycles cycles of the record.
    """
    nearest, errors = measure.pair_edges(ref_edges, fb_edges)
    after = nearest >= step_at
    if np.count_nonzero(after) < 2 * final_cycles:
        raise measure.MeasureError(f"{np.count_nonzero(after)} fb edges after the step, {2 * final_cycles} needed")
    if np.any(np.abs(errors[after]) >= 0.5 / fref):
        raise measure.MeasureError("a fb edge after the step is half a period from its reference edge")
    if not math.isfinite(final):
        raise measure.MeasureError("the final phase error is not finite")
    times, errors = nearest[after], errors[after]
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if outside.size and outside[-1] >= len(errors) - final_cycles:
        raise measure.MeasureError(f"the phase error has not stayed within {tolerance * 1e12:.0f} ps of "
                                   f"{final * 1e12:.2f} ps for the last {final_cycles} cycles")
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        excess = abs(errors[last] - final) - tolerance
        inside = tolerance - abs(errors[last + 1] - final)
        settle = times[last] + (times[last + 1] - times[last]) * excess / (excess + inside) - step_at

    fb_edges = np.asarray(fb_edges, dtype=float)
    ends, frequency = fb_edges[1:], n / np.diff(fb_edges)
    deviation = frequency[ends > step_at] - n * fref
    peak = float(deviation[np.argmax(np.abs(deviation))])
    return peak, float(settle)


def settled(ref_edges, fb_edges, clock_edges, n, until, window=SETTLED_WINDOW, fref=FREF):
    """The lock bench's test over the window before until: phase errors spread by less than SETTLED_SPREAD
    around a mean under SETTLED_OFFSET, and the oscillator at n fref within SETTLED_FREQUENCY.
    """
    nearest, errors = measure.pair_edges(ref_edges, fb_edges)
    inside = (nearest > until - window) & (nearest <= until)
    clock_edges = np.asarray(clock_edges, dtype=float)
    clock = clock_edges[(clock_edges > until - window) & (clock_edges <= until)]
    if np.count_nonzero(inside) < 5 or len(clock) < 10:
        raise measure.MeasureError("too few edges in the settling window")
    spread, offset = float(np.ptp(errors[inside])), float(np.mean(errors[inside]))
    frequency = (len(clock) - 1) / (clock[-1] - clock[0])
    good = (spread < SETTLED_SPREAD and abs(offset) < SETTLED_OFFSET
            and abs(frequency / (n * fref) - 1) < SETTLED_FREQUENCY)
    return bool(good), spread, offset, float(frequency)


def relative_error_pct(model, transistors):
    """How far the model lies from the transistors, in % of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors == 0:
        raise measure.MeasureError("a relative error needs finite figures and a nonzero reference")
    return abs(model - transistors) / abs(transistors) * 100


def points_a_cycle(time, clock_edges, start, stop, least=LEAST_POINTS, name="run"):
    """Time points a clock cycle between start and stop, refused under least (the step rule for a frequency)."""
    time, clock_edges = np.asarray(time, dtype=float), np.asarray(clock_edges, dtype=float)
    cycles = np.count_nonzero((clock_edges > start) & (clock_edges <= stop))
    if cycles < 1 or not stop > start:
        raise measure.MeasureError(f"{name}: no clock cycle between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    points = np.count_nonzero((time > start) & (time <= stop)) / cycles
    if points < least:
        raise measure.MeasureError(f"{name}: {points:.1f} time points a clock cycle, at least {least} needed")
    return float(points)


def top_transient(stop, step=TOP_STEP):
    """The whole top's transient at step. KLU gives the same time points and waveforms as the default sparse
    solver and factors the matrix in 60% of its time; the devices' evaluation takes nine tenths of the run."""
    return f"option klu\ntran 1p {stop:.6g} 0 {step:.3g} uic"


def step_error_line(name, value, step):
    """An edge figure of the ten cycles for the log, with the step's error at tt beside it."""
    if step <= FINE_TOP_STEP:
        return f"{name} is {value:.3f} at the {step * 1e12:g} ps step, which edge timing needs"
    return (f"{name} is {value:.3f} at the {step * 1e12:g} ps step, {STEP_ERROR[name]:+.2f} ps from the same deck at "
            f"{FINE_TOP_STEP * 1e12:g} ps at tt")


def edges_of(waves, name, vdd, level=None, least=2):
    level = vdd / 2 if level is None else level
    return measure.crossings(waves["time"], waves[name], level, "rise", least=least, name=name)


# Fitted loop

def fitted_settings(fitted, corner):
    """The behavioural loop's settings from the fit at N = 13, as the model bench makes them."""
    return behave.Settings(
        n=N, corner=corner, f0=fitted.f0_hz[N], kvco=fitted.kvco_hz_per_v[N],
        icp_up=fitted.icp_up_a, icp_dn=fitted.icp_dn_a, leak=fitted.leak_a,
        pfd_tcq=fitted.pfd_tcq_s, pfd_treset=fitted.pfd_treset_s, pfd_treset_q=fitted.pfd_treset_q_s,
        pfd_tw=fitted.pfd_tw_s, div_tcq=fitted.div_tcq_s, div_start=fitted.div_start_cycles)


def point_value(point, node):
    match = re.search(rf"v\({re.escape(node)}\)=(\S+)", point)
    if not match:
        raise spice.SimulationError(f"the operating point has no {node}")
    return float(match.group(1))


def lock_point(point, volts):
    """The operating point's .ic lines with the filter's three nodes at volts."""
    for node in ("xdut.vctrl", "xdut.vcp", "xdut.xlpf.vc1"):
        point_value(point, node)
        point = re.sub(rf"v\({re.escape(node)}\)=\S+", f"v({node})={volts:.6g}", point)
    return point


def hybrid_start(point, command, skip=("vctrl", "vcp", "xlpf.vc1")):
    """The top's operating point for the bias, pump and filter, as .nodeset or .ic lines for the hybrid's names."""
    kept = []
    for node, volts in re.findall(r"v\(xdut\.([^)]+)\)=(\S+)", point):
        if node.startswith(("xbias.", "xcp.", "xlpf.")) or node in ("iref_band", "iref_cp", "vmid", "vcp", "vctrl"):
            if node not in skip:
                kept.append(f"v({node})={volts}")
    if not kept:
        raise spice.SimulationError("the operating point holds no bias, pump or filter node")
    return "\n".join(f"{command} " + " ".join(kept[start:start + 8]) for start in range(0, len(kept), 8))


# Ten cycles on transistors

def top_run(bench, name, stop, deck_at):
    """A whole-top run at TOP_STEP, and its waves and step. deck_at gives the deck for a step.

    The run is repeated at FINE_TOP_STEP if its time step collapses: at ff the ten cycles stopped on the first
    reference edge at 3 ps with the 6-bit phase buffers, and the probe did with the stronger tail diodes.
    """
    for run_name, step in ((name, TOP_STEP), (f"{name}_fine", FINE_TOP_STEP)):
        try:
            return bench.run(run_name, deck_at(step), stop=stop, parents=common.PARENTS).waves, step
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == FINE_TOP_STEP:
                raise
            report(f"{run_name}: the time step collapsed (log in {run_name}.log); repeated at "
                   f"{FINE_TOP_STEP * 1e12:g} ps")


def top_cycles(bench, code, point, vlock, fitted, capacitance):
    """A probe with the detector held, then ten reference cycles of the whole top with fb late by FIRST_ERROR."""
    vdd, target = bench.vdd, N * FREF
    kvco = fitted.kvco_hz_per_v[N]

    # Probe the first fb edge and the frequency at the fitted lock voltage
    edge = FIRST_EDGE + REFBUF_DELAY
    release = {"pfd": None, "div": edge - DIVIDER_LEAD}
    waves, _ = top_run(bench, "probe", PROBE_STOP, lambda step: common.top_deck(
        bench, code, PROBE_STOP, preset=False, cp_enable=True, release=release,
        save=("v(clk_ref)", "v(xdut.fb)", "v(ph0)"), step=step, point=lock_point(point, vlock),
        analysis=top_transient(PROBE_STOP, step)))
    clock = edges_of(waves, "v(ph0)", vdd, least=10)
    clock = clock[clock > PROBE_FROM]
    if len(clock) < 8:
        raise measure.MeasureError(f"probe: {len(clock)} ph0 edges after {PROBE_FROM * 1e9:.1f} ns")
    found = (len(clock) - 1) / (clock[-1] - clock[0])
    points = points_a_cycle(waves["time"], clock, clock[0], clock[-1], name="probe")
    first_fb = edges_of(waves, "v(xdut.fb)", vdd, least=1)
    first_fb = first_fb[first_fb > release["div"]][0]
    ref = edges_of(waves, "v(clk_ref)", vdd, least=1)
    report(f"probe: ph0 at {found / 1e9:.5f} GHz with vctrl {vlock * 1e3:.1f} mV, first fb edge at "
           f"{first_fb * 1e9:.4f} ns, {points:.0f} time points a ph0 cycle")

    # Correct vctrl for the frequency found, and scale the release and first fb edge with the period
    vlock += (target - found) / kvco
    ratio = found / target
    release["div"] *= ratio
    first_fb *= ratio
    index = int(np.argmin(np.abs(ref - first_fb)))
    if index < 1:
        raise measure.MeasureError("probe: the first fb edge has no reference edge before its own")
    shift = first_fb - ref[index] - FIRST_ERROR
    release["pfd"] = ref[index - 1] + shift + DETECTOR_LAG
    # Round the stop up to 10 ps, so that the deck's printed stop is not short of it
    stop = math.ceil((first_fb + CYCLES * PERIOD + 0.3e-9) * 1e11) / 1e11
    report(f"cycles: vctrl {vlock * 1e3:.2f} mV, reference moved by {shift * 1e12:.1f} ps for fb "
           f"{FIRST_ERROR * 1e12:.0f} ps late")

    # Run ten cycles
    waves, step = top_run(bench, "cycles", stop, lambda step: common.top_deck(
        bench, code, stop, preset=False, cp_enable=True, release=release, save=TOP_SAVE, step=step,
        point=lock_point(point, vlock), ref_delay=FIRST_EDGE + shift, analysis=top_transient(stop, step)))
    time = waves["time"]
    ref = edges_of(waves, "v(clk_ref)", vdd)
    fb = edges_of(waves, "v(xdut.fb)", vdd)
    fb = fb[fb > release["div"]][:CYCLES + 1]
    clock = edges_of(waves, "v(ph0)", vdd)
    if len(fb) < CYCLES + 1:
        raise measure.MeasureError(f"cycles: {len(fb)} fb edges after release, {CYCLES + 1} needed")

    # Count and correction
    counts = divide_counts(clock, fb)
    points = points_a_cycle(time, clock, fb[0], fb[-1], name="cycles")
    report(f"cycles: {points:.0f} time points a ph0 cycle from the first fb edge to the last")
    nearest, errors = measure.pair_edges(ref, fb)
    if errors[0] < LEAST_FIRST_ERROR:
        raise measure.MeasureError(f"cycles: the first fb edge is {errors[0] * 1e12:.1f} ps from its reference "
                                   f"edge, not late by at least {LEAST_FIRST_ERROR * 1e12:.0f} ps")
    at = nearest - SAMPLE_BEFORE
    nodes = [(waves["v(xdut.xlpf.vc1)"], capacitance["c1"]), (waves["v(xdut.vcp)"], capacitance["c2"]),
             (waves["v(xdut.vctrl)"], capacitance["c3"])]
    charge = filter_charge(time, nodes, at)
    vctrl = np.interp(at, time, waves["v(xdut.vctrl)"])
    for cycle in range(CYCLES):
        report(f"cycles: cycle {cycle}, {counts[cycle]} ph0 edges, phase error {errors[cycle] * 1e12:7.2f} ps, "
               f"charge {charge[cycle] * 1e15:7.2f} fC, vctrl {vctrl[cycle + 1] * 1e3:.3f} mV")
    balance = equilibrium_error(errors[:CYCLES], charge, CYCLES_WINDOW)
    report(f"cycles: the pump balances at {balance * 1e12:.2f} ps between the pins")
    count_ok = int(np.all(counts == N))
    sign_ok = correction_sign(errors[0], charge[0], vctrl[1] - vctrl[0], fitted.icp_a)
    return {"step": step, "count_ok": count_ok, "sign_ok": sign_ok, "first_error": errors[0],
            "last_error": errors[CYCLES], "charge": charge[0], "vctrl_change": vctrl[1] - vctrl[0],
            "frequency": N * CYCLES / (fb[-1] - fb[0]), "balance": balance}


# Hybrid

def comb_source(windows, spacing):
    """A PWL source on its own load, with a breakpoint every spacing inside each window."""
    points = []
    for start, stop in sorted(windows):
        at = max(start, points[-1] + spacing if points else spacing)
        while at < stop:
            points.append(at)
            at += spacing
    pairs = [f"{at:.6e} {index % 2}" for index, at in enumerate(points)]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "Vcomb comb 0 pwl(0 0\n+ " + "\n+ ".join(lines) + ")\nRcomb comb 0 1k"


def reference_source(edges):
    """The reference as a PWL source with 30 ps edges, high for half a period from each edge."""
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge, "0"), (edge + 30e-12, "{vdd}"), (edge + PERIOD / 2, "{vdd}"),
                            (edge + PERIOD / 2 + 30e-12, "0")):
            points.append(f"{time:.7e} {level}")
    return "Vsrc src 0 pwl(" + "\n+ ".join(points) + ")"


def model_parts():
    """The oscillator and divider from the behavioural loop deck: its supply lines past Vdd and Vmid, and its
    oscillator, divider counter and terminal count sections with their model cards.
    """
    text = MODEL.read_text()
    sections, name, previous = {}, None, ""
    for line in text.splitlines():
        heading = re.match(r"^\*\s+(\S.*)$", line)
        if heading and not previous.strip():
            name = heading.group(1).strip()
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
        previous = line
    parts = []
    for wanted in ("Supplies", "Oscillator", "Divider counter", "Terminal count"):
        found = [key for key in sections if key.startswith(wanted)]
        if len(found) != 1:
            raise spice.SimulationError(f"{MODEL}: no single section '{wanted}'")
        parts += [line for line in sections[found[0]]
                  if line.strip() and not line.startswith("*") and line.split()[0] not in ("Vdd", "Vmid")]
    cards = {match.group(1): match.group(0)
             for match in re.finditer(r"^\.model\s+(\S+)\s+.*(?:\n\+.*)*", text, re.M)}
    words = set(re.findall(r"\w+", "\n".join(parts)))
    used = sorted(card for card in cards if card in words)
    if not parts or not used:
        raise spice.SimulationError(f"{MODEL}: no oscillator or divider found")
    return "\n".join(parts + [cards[card] for card in used])


def hybrid_windows(edges, stop, uic):
    """Where the hybrid's time step is bounded: the release, the uic start and each reference edge's rise and fall."""
    windows = [(HYBRID_RELEASE - 0.1e-9, HYBRID_RELEASE + 0.4e-9)] + [(0.0, START_WINDOW)] * uic
    windows += [(edge + RISE_WINDOW[0], edge + RISE_WINDOW[1]) for edge in edges if edge < stop]
    windows += [(edge + PERIOD / 2 + FALL_WINDOW[0], edge + PERIOD / 2 + FALL_WINDOW[1]) for edge in edges
                if edge + PERIOD / 2 < stop]
    return windows


def hybrid_circuit(edges, stop, parameters, release, start, windows, spacing, osdi, saved, uic, enable="{vdd}"):
    """The hybrid's circuit and transient: transistor reference buffer, detector, pump, filter and bias around the
    fitted oscillator and the XSPICE divider, with the reference's edges, the release and the start given."""
    return f"""
* supply and reference through 50 ohm and a pad
Vdd vdd 0 {{vdd}}
{reference_source(edges[edges < stop])}
Rsrc src ref_in 50
Cpad ref_in 0 {{20f*cscale}}
xref ref_in clk_ref vdd 0 refbuf
Cclk clk_ref 0 {{5f*cscale}}

* logic outputs, the detector and divider released together
Ven bias_en 0 {{vdd}}
Vcpen cp_en 0 {enable}
Vpreset preset 0 0
Vprst pfd_rst 0 {release}
Vrst rst 0 {release}
Vn1 n1 0 {{vdd*floor((loop_n-10)/2)}}
Vn0 n0 0 {{vdd*(loop_n-10-2*floor((loop_n-10)/2))}}
Arst [rst n1 n0] [ddiv_rst dn1 dn0] bridge_in
Vfband fband 0 {{vco_fband*1e-9}}

* detector, pump, filter and bias on transistors
xpfd clk_ref fb pfd_rst up upb dn dnb early late vdd 0 pfd
xcp up upb dn dnb cp_en iref_cp vcp vdd 0 cp
xlpf vcp vctrl vmid preset vdd 0 lpf
xbias bias_en iref_band iref_cp vmid vdd 0 bias
Nband iref_band iref_band vdd vdd pmos_lvt l=40n nfin=120 $ the tail's band mirror diode
Cearly early 0 {{0.6f*cscale}}
Clate late 0 {{0.6f*cscale}}
{common.wire_loads(HYBRID_NETS)}
{start}

* fitted oscillator and divider
{chr(10).join(f".param {key}={value:.9g}" for key, value in parameters.items())}
{model_parts()}

* fb through the divider's output drive
Afbout [dfb] [fb_ideal] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p)
{FB_BUFFER}

* step bounds
{comb_source(windows, spacing)}

.options method=gear reltol=1e-3
.control
pre_osdi {osdi}
save {saved}
tran 1p {stop:.9g} 0 50p{" uic" * uic}
write {{raw}} {saved}
.endc
"""


def hybrid_edges(settings, step, cycles):
    """The hybrid's reference edges at the source: the first reaches the detector step ahead of the first fb edge,
    and cycles more follow a period apart.

    The logic releases pfd_rst on a reference edge, so the detector's first edge comes about a period after the
    release. The hybrid likewise places no edge before the first fb edge's own, which lands about 4 ns after the
    release. An edge a period earlier reaches the detector's flip-flops only about 50 ps before their clear lifts,
    so only the clear's delay keeps the detector from taking it.
    """
    frequency = settings.target
    first_clock = behave.first_counted_edge(HYBRID_RELEASE, frequency, RELEASE_RAMP / 2 + behave.DIVIDER_LAG)
    first_fb = first_clock + (N - 1 + settings.div_start) / frequency + settings.div_tcq
    edges = first_fb - step - REFBUF_DELAY + PERIOD * np.arange(cycles + 1)
    if edges[0] < HYBRID_RELEASE + RELEASE_RAMP + RELEASE_MARGIN:
        raise measure.MeasureError(f"the first reference edge at {edges[0] * 1e9:.3f} ns lies within "
                                   f"{RELEASE_MARGIN * 1e9:.1f} ns of the detector's release")
    return edges


def detector_reset(bench):
    """Node voltages of the reference buffer, detector and fb buffer held in reset with both inputs low, as
    .nodeset lines under the hybrid's names, from a short uic run."""
    deck = f"""
Vdd vdd 0 {{vdd}}
Vsrc src 0 0
Rsrc src ref_in 50
xref ref_in clk_ref vdd 0 refbuf
Vprst pfd_rst 0 {{vdd}}
xpfd clk_ref fb pfd_rst up upb dn dnb early late vdd 0 pfd
Vfb fb_ideal 0 0
{FB_BUFFER}

* Gear at a 1 ps step: at ff the trapezoidal rule at 5 ps lost its step at the 50 ohm source under uic
.options method=gear reltol=1e-3
.control
tran 0.2p {DETECTOR_SETTLE:g} 0 1p uic
write {{raw}} all
.endc
"""
    waves = bench.run("detector_reset", deck, stop=DETECTOR_SETTLE).waves
    driven = ("vdd", "src", "pfd_rst", "fb_ideal")
    levels = [f"v({name[2:-1]})={values[-1]:.6g}" for name, values in waves.items()
              if name.startswith("v(") and "#" not in name and name[2:-1] not in driven]
    if not any(level.startswith("v(xpfd.") for level in levels):
        raise spice.SimulationError("detector_reset: the run holds no detector node")
    return "\n".join(".nodeset " + " ".join(levels[start:start + 8]) for start in range(0, len(levels), 8))


def hybrid_cycles(predicted, allowance=SETTLE_ALLOWANCE, final_cycles=FINAL_CYCLES, most=HYBRID_CYCLES):
    """Reference cycles of the hybrid for a predicted settling time: allowance times it, then final_cycles more."""
    if not (math.isfinite(predicted) and predicted > 0):
        raise measure.MeasureError(f"the predicted settling {predicted} s is not a positive time")
    return min(math.ceil(allowance * predicted / PERIOD) + final_cycles + 1, most)


def hybrid_deck(bench, settings, vmid, vlock, osdi, spacing, point, uic, detector, cycles):
    """Transistor reference buffer, detector, pump, filter and bias around the fitted oscillator and the XSPICE
    divider, started in lock by .ic, with the reference PHASE_STEP early at the first fb edge, for cycles
    reference cycles.

    The run starts from its own operating point, guided by the top's operating point of the bias, pump and
    filter and by the detector's nodes in reset. With uic it starts from the top's operating point instead, every
    driven net at its level and the detector's nodes at 0 V while it is held in reset.
    """
    edges = hybrid_edges(settings, PHASE_STEP, cycles)
    stop = edges[-1] - PERIOD / 2
    windows = hybrid_windows(edges, stop, uic)
    parameters = behave.loop_parameters(replace(settings, f0=settings.frequency), bench.params.get("rscale", 1.0))
    parameters.update(loop_vmid=vmid, loop_release=HYBRID_RELEASE)
    release = f"pwl(0 {{vdd}} {HYBRID_RELEASE:.6g} {{vdd}} {HYBRID_RELEASE + RELEASE_RAMP:.6g} 0)"
    filter_nodes = f".ic v(vctrl)={vlock:.6g} v(vcp)={vlock:.6g} v(xlpf.vc1)={vlock:.6g}"
    if uic:
        held = " ".join(f"v({net})={bench.vdd:g}" for net in ("vdd", "bias_en", "cp_en", "pfd_rst", "rst", "n1", "n0"))
        start = "\n".join([hybrid_start(point, ".ic"), filter_nodes, f".ic {held} v(preset)=0"])
    else:
        # The top's point holds the filter in preset, and the hybrid does not
        guide = hybrid_start(point, ".nodeset", skip=("vctrl", "vcp", "xlpf.vc1", "xlpf.presetb"))
        start = "\n".join([guide, f".nodeset v(xlpf.presetb)={bench.vdd:g}", detector, filter_nodes])
    saved = "v(clk_ref) v(fb) v(ph0) v(vctrl) v(vcp) v(xlpf.vc1)"
    body = hybrid_circuit(edges, stop, parameters, release, start, windows, spacing, osdi, saved, uic)
    return body, stop, edges[0]


def hybrid(bench, settings, vmid, vlock, capacitance, point, predicted):
    """The hybrid run and its step response, settling to the pump's balance.

    The error's last approach runs on the filter zero, too slowly for a run of this length to show where it
    ends, so the final error is taken where the pump's charge a cycle crosses zero. The run is sized from the
    predicted settling (hybrid_cycles), and step_response refuses it unless the last FINAL_CYCLES errors lie within
    TOLERANCE of the balance, that is unless the measured settling and FINAL_CYCLES more lie inside it.
    """
    osdi = behave.build_oscillator(bench.folder / "vco.osdi")
    detector = detector_reset(bench)
    cycles = hybrid_cycles(predicted)
    uic = False
    for spacing in COMBS:
        body, stop, step_at = hybrid_deck(bench, settings, vmid, vlock, osdi, spacing, point, uic, detector, cycles)
        try:
            waves = bench.run("hybrid", body, stop=stop).waves
            break
        except spice.SimulationError as error:
            log = (bench.folder / "hybrid.log").read_text(errors="replace")
            if not uic and "operating point could not be simulated" in log:
                # Start the run by uic instead, once, with the same comb
                report("hybrid: the operating point failed, so the run starts by uic from the top's operating point")
                uic = True
                body, stop, step_at = hybrid_deck(bench, settings, vmid, vlock, osdi, spacing, point, uic, detector,
                                                  cycles)
                try:
                    waves = bench.run("hybrid_uic", body, stop=stop).waves
                    break
                except spice.SimulationError as retry:
                    error = retry
            if "Timestep too small" not in str(error) or spacing == COMBS[-1]:
                raise error
            report(f"hybrid: the time step collapsed with a {spacing * 1e12:.0f} ps comb, so the run is repeated "
                   "with a finer one")
    vdd, time = bench.vdd, waves["time"]
    report(f"hybrid: {cycles} reference cycles to {stop * 1e9:.1f} ns for {SETTLE_ALLOWANCE:g} times the linear "
           f"model's {predicted * 1e9:.1f} ns")
    ref, fb, clock = (edges_of(waves, name, vdd, least=2 * FINAL_CYCLES) for name in ("v(clk_ref)", "v(fb)", "v(ph0)"))
    fb = fb[fb > HYBRID_RELEASE]
    nearest, errors = measure.pair_edges(ref, fb)
    step_ref = ref[ref > step_at][0]
    if nearest[0] != step_ref:
        raise measure.MeasureError(f"hybrid: the first fb edge pairs with the reference edge at "
                                   f"{nearest[0] * 1e9:.3f} ns, not the one at {step_ref * 1e9:.3f} ns")
    at = nearest - SAMPLE_BEFORE
    nodes = [(waves["v(xlpf.vc1)"], capacitance["c1"]), (waves["v(vcp)"], capacitance["c2"]),
             (waves["v(vctrl)"], capacitance["c3"])]
    charge = filter_charge(time, nodes, at[at < time[-1]])
    final = equilibrium_error(errors[:len(charge)], charge)
    try:
        peak, settle = step_response(ref, fb, N, step_ref, final)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"hybrid: the run sized from the linear model's settling is too short: "
                                   f"{error}") from error
    good, spread, offset, frequency = settled(ref, fb, clock, N, time[-1])
    inside = time > time[-1] - SETTLED_WINDOW
    points = (np.count_nonzero(inside) - 1) / (SETTLED_WINDOW * frequency)
    report(f"hybrid: first phase error {errors[0] * 1e12:.2f} ps, the pump balances at {final * 1e12:.2f} ps, "
           f"peak deviation {peak / 1e6:.3f} MHz, within 5 ps of the balance after {settle * 1e9:.1f} ns; over "
           f"the last 40 ns the errors spread by {spread * 1e12:.2f} ps around {offset * 1e12:.2f} ps, ph0 at "
           f"{frequency / 1e9:.5f} GHz, {points:.0f} time points a ph0 cycle")
    return {"first_error": errors[0], "final": final, "settled": good, "peak": peak, "settle": settle}


# Model

def model_step(bench, settings, step):
    """The behavioural loop started in lock (f0 at the target) with the reference step early at the first fb edge,
    and its step response to the pump's balance.

    The first pump pulse moves the first fb edge a little, so the reference is moved until the first error
    matches step within MATCH.
    """
    osdi = behave.build_oscillator(bench.folder / "vco.osdi")
    duration = (HYBRID_CYCLES + 1) * PERIOD
    final = model_balance(settings.icp_up, settings.icp_dn, settings.pfd_treset + settings.pfd_treset_q,
                          settings.leak)
    phase = -(step + final)
    for attempt in range(MODEL_ATTEMPTS):
        trial = replace(settings, f0=settings.target, phase_s=phase, step_s=0.0, acquire_s=duration, settle_s=1e-9)
        reference = bench.folder / "model_reference.pwl"
        reference.write_text(behave.reference_pwl(trial))
        body = behave.deck_body(trial, osdi, reference, bench.params.get("rscale", 1.0))
        waves = bench.run(f"model{attempt}", body, stop=trial.stop_time).waves
        ref = edges_of(waves, "v(refm)", 1.0, level=0.5, least=HYBRID_CYCLES // 2)
        fb = edges_of(waves, "v(fbm)", 1.0, level=0.5, least=HYBRID_CYCLES // 2)
        fb = fb[fb > trial.release_s]
        _, errors = measure.pair_edges(ref, fb)
        if abs(errors[0] - step - final) < MATCH:
            break
        phase += errors[0] - step - final
    else:
        raise measure.MeasureError(f"model: the first phase error is {errors[0] * 1e12:.2f} ps, not "
                                   f"{(step + final) * 1e12:.2f} ps")
    peak, settle = step_response(ref, fb, N, ref[0], final)
    report(f"model: first phase error {errors[0] * 1e12:.2f} ps, the pump balances at {final * 1e12:.3f} ps, "
           f"peak deviation {peak / 1e6:.3f} MHz, within 5 ps of the balance after {settle * 1e9:.1f} ns")
    return {"first_error": errors[0], "peak": peak, "settle": settle}


def linear_step(fitted, bench, step):
    """Peak deviation and settling of the linear model, with the fitted pump, gain and delay."""
    parts = fit.filter_values(bench.netlist.read_text())
    case = loop.at_corner(fitted.icp_a, fitted.kvco_hz_per_v[N], N, fitted.td_s(), bench.params.get("rscale", 1.0),
                          bench.params.get("cscale", 1.0), **parts)
    peak, settle = loop.step_figures(case, step_s=-step, duration=HYBRID_CYCLES * PERIOD)
    return peak, settle


# Bench

def run(bench):
    for name, text in RUNS.items():
        report(f"run {name}: {text}")
    report("figures: count_ok and sign_ok come from run cycles, peak_err_pct and settle_err_pct from run model "
           "against run hybrid, and lock_ok from runs cycles and hybrid")
    fitted = fit.fit(bench)
    for line in fitted.lines():
        report(line)
    settings = fitted_settings(fitted, bench.corner)
    code = fitted.bands[N]
    cscale = bench.params.get("cscale", 1.0)
    parts = fit.filter_values(bench.netlist.read_text())
    capacitance = {name: parts[name] * cscale for name in ("c1", "c2", "c3")}

    # Lock voltage on the fitted gain
    point = common.operating_point(bench, code)
    vmid = point_value(point, "xdut.vmid")
    vlock = vmid + (N * FREF - fitted.f0_hz[N]) / fitted.kvco_hz_per_v[N]
    report(f"band {code}, vmid {vmid * 1e3:.1f} mV, f0 {fitted.f0_hz[N] / 1e9:.4f} GHz, "
           f"Kvco {fitted.kvco_hz_per_v[N] / 1e9:.3f} GHz/V, so vctrl {vlock * 1e3:.1f} mV in lock")
    spice.figure("band", code)

    # Hybrid sized from the linear model's settling, then the model and linear model on the hybrid's step
    _, predicted = linear_step(fitted, bench, PHASE_STEP)
    hybrid_result = hybrid(bench, settings, vmid, vlock, capacitance, point, predicted)
    step = hybrid_result["first_error"] - hybrid_result["final"]
    model_result = model_step(bench, settings, step)
    linear_peak, linear_settle = linear_step(fitted, bench, step)
    report(f"linear: peak deviation {linear_peak / 1e6:.3f} MHz, within 5 ps after {linear_settle * 1e9:.1f} ns")
    spice.figure("hybrid_step_ps", step * 1e12)
    spice.figure("hybrid_offset_ps", hybrid_result["final"] * 1e12)
    spice.figure("hybrid_settled", int(hybrid_result["settled"]))
    spice.figure("hybrid_peak_mhz", hybrid_result["peak"] / 1e6)
    spice.figure("hybrid_settle_ns", hybrid_result["settle"] * 1e9)
    spice.figure("model_peak_mhz", model_result["peak"] / 1e6)
    spice.figure("model_settle_ns", model_result["settle"] * 1e9)
    spice.figure("linear_peak_mhz", linear_peak / 1e6)
    spice.figure("linear_settle_ns", linear_settle * 1e9)
    spice.figure("peak_err_pct", relative_error_pct(model_result["peak"], hybrid_result["peak"]))
    spice.figure("settle_err_pct", relative_error_pct(model_result["settle"], hybrid_result["settle"]))

    # Ten cycles of the whole top
    cycles = top_cycles(bench, code, point, vlock, fitted, capacitance)
    for name, key in (("cycles_first_error_ps", "first_error"), ("cycles_last_error_ps", "last_error"),
                      ("cycles_balance_ps", "balance")):
        report(f"cycles: {step_error_line(name, cycles[key] * 1e12, cycles['step'])}")
    spice.figure("cycles_first_error_ps", cycles["first_error"] * 1e12)
    spice.figure("cycles_last_error_ps", cycles["last_error"] * 1e12)
    spice.figure("cycles_charge_fc", cycles["charge"] * 1e15)
    spice.figure("cycles_vctrl_change_uv", cycles["vctrl_change"] * 1e6)
    spice.figure("cycles_fout_ghz", cycles["frequency"] / 1e9)
    spice.figure("cycles_balance_ps", cycles["balance"] * 1e12)
    spice.figure("count_ok", cycles["count_ok"])
    spice.figure("sign_ok", cycles["sign_ok"])
    spice.figure("lock_ok", int(cycles["count_ok"] and cycles["sign_ok"] and hybrid_result["settled"]))


if __name__ == "__main__":
    spice.main(run)
