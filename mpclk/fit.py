"""Loop parameters fitted from the block benches"""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy import interpolate

from mpclk import measure, spice
from mpclk.benches import common, pfd
from mpclk.benches.slots import SLOT, pwl, ring_edges, slot_frequency

FREF = 250e6
N_VALUES = (10, 11, 12, 13)
BITS = 7
VMID = 0.30
WINDOW = (0.15, 0.50)
GAIN_STEP = 0.05
# The search's first run holds every trial of its top three bits
FIRST_DEPTH = 3
# Estimated trials this close to their target are measured on both decisions' paths
CLOSE = 0.0015
# The ring starts from a push (common.RING_GUESS held through the operating point), so its frequency
# is within 0.01% of its final value well before the first slot
START = 1.4e-9
STEP = 4e-12
# Time points a cycle for a frequency, and the headroom on the fastest band expected when a run's step is sized
MIN_POINTS = 50
STEP_MARGIN = 1.1
# Flag offsets tried on each side, for the sampling delay
FLAG_OFFSETS = tuple(1e-12 * offset for offset in range(15, 65, 5))
DETECTOR_FIRST = 0.5e-9
DETECTOR_PERIOD = 1e-9
EDGE_TIME = 20e-12
DETECTOR_STEPS = (2e-12, 1e-12)
DETECTOR_SAVED = "v(ref) v(fb) v(up) v(dn) v(late) v(early) v(xpfd.clear)"
# Reset falls half a clock period before an edge, clear of the flip-flops' recovery time
DIVIDER_RELEASE_PERIODS = 7.5
DIVIDER_STEP = 2e-12


@dataclass
class Fit:
    """Fitted loop parameters at one corner, in SI units."""

    corner: str
    bands: dict = field(default_factory=dict)
    f0_hz: dict = field(default_factory=dict)
    kvco_hz_per_v: dict = field(default_factory=dict)
    band_table: dict = field(default_factory=dict)
    icp_up_a: float = math.nan
    icp_dn_a: float = math.nan
    leak_a: float = math.nan
    mismatch_a: float = math.nan
    pfd_tcq_s: float = math.nan
    pfd_treset_s: float = math.nan
    pfd_treset_q_s: float = math.nan
    pfd_tw_s: float = math.nan
    flag_late_s: float = math.nan
    flag_early_s: float = math.nan
    div_tcq_s: float = math.nan
    div_start_cycles: int = 0

    @property
    def icp_a(self):
        return (self.icp_up_a + self.icp_dn_a) / 2

    def td_s(self):
        """Loop delay: half a reference period, the detector's and the divider's delays."""
        return 0.5 / FREF + self.pfd_tcq_s + self.div_tcq_s

    def check(self):
        """Refuse a fit with a missing or non-physical value."""
        for n in N_VALUES:
            for table in (self.bands, self.f0_hz, self.kvco_hz_per_v):
                if n not in table:
                    raise ValueError(f"no fit for N = {n}")
            if not self.kvco_hz_per_v[n] > 0:
                raise ValueError(f"Kvco at N = {n} is {self.kvco_hz_per_v[n]:.4g} Hz/V, not positive")
        for name in ("icp_up_a", "icp_dn_a", "leak_a", "pfd_tcq_s", "pfd_treset_s", "pfd_treset_q_s",
                     "pfd_tw_s", "div_tcq_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} is {value}")
        if not (self.icp_up_a > 0 and self.icp_dn_a > 0):
            raise ValueError("pump current not positive")
        return self

    def params(self, n):
        """The behavioural loop's deck parameters at division ratio n, with the band held (model/held.sp)."""
        return {
            "loop_n": n,
            "vco_f0": n * FREF,
            "vco_fband": self.f0_hz[n],
            "vco_kvco": self.kvco_hz_per_v[n],
            "cp_up": self.icp_up_a,
            "cp_dn": self.icp_dn_a,
            "cp_leak": self.leak_a,
            "pfd_tcq": self.pfd_tcq_s,
            "pfd_treset": self.pfd_treset_s,
            "pfd_treset_q": self.pfd_treset_q_s,
            "pfd_tw": self.pfd_tw_s,
            "div_tcq": self.div_tcq_s,
            "div_start": self.div_start_cycles,
        }

    def to_settings(self, n, **changes):
        """mpclk.behave settings for the fitted loop at n, its band held."""
        from mpclk import behave

        return behave.Settings(
            n=n, corner=self.corner, f0=self.f0_hz[n], kvco=self.kvco_hz_per_v[n],
            icp_up=self.icp_up_a, icp_dn=self.icp_dn_a, leak=self.leak_a,
            pfd_tcq=self.pfd_tcq_s, pfd_treset=self.pfd_treset_s, pfd_treset_q=self.pfd_treset_q_s,
            pfd_tw=self.pfd_tw_s, div_tcq=self.div_tcq_s, div_start=self.div_start_cycles, **changes)

    def lines(self):
        """The fit as report lines."""
        rows = [f"fit at {self.corner}"]
        for n in N_VALUES:
            rows.append(f"  N = {n}: band {self.bands[n]}, f0 {self.f0_hz[n] / 1e9:.4f} GHz at vmid, "
                        f"Kvco {self.kvco_hz_per_v[n] / 1e9:.3f} GHz/V")
        rows.append(f"  pump up {self.icp_up_a * 1e6:.1f} uA, down {self.icp_dn_a * 1e6:.1f} uA at vmid, "
                    f"leakage {self.leak_a * 1e9:.2f} nA at most over {WINDOW[0]} to {WINDOW[1]} V")
        rows.append(f"  detector clock to output {self.pfd_tcq_s * 1e12:.1f} ps, reset {self.pfd_treset_s * 1e12:.1f} "
                    f"+ {self.pfd_treset_q_s * 1e12:.1f} ps, flags from {self.flag_late_s * 1e12:.1f} ps late and "
                    f"{self.flag_early_s * 1e12:.1f} ps early, so Tw {self.pfd_tw_s * 1e12:.1f} ps")
        rows.append(f"  divider clock to fb {self.div_tcq_s * 1e12:.1f} ps, first fb edge "
                    f"{self.div_start_cycles} cycles later than N after release")
        return rows


# Band search

def trials(code, bit, depth):
    """Trial codes that a search from code can visit at bits bit down to bit - depth + 1."""
    found, prefixes = [], [code]
    for level in range(depth):
        if bit - level < 0:
            break
        place = 1 << (bit - level)
        found += [prefix | place for prefix in prefixes]
        prefixes = [prefix for base in prefixes for prefix in (base, base | place)]
    return found


def search(frequency_of, target, bits=BITS):
    """The whole binary search on a table or function of band code."""
    lookup = frequency_of if callable(frequency_of) else frequency_of.__getitem__
    code = 0
    for bit in reversed(range(bits)):
        if lookup(code | 1 << bit) < target:
            code |= 1 << bit
    return code


def estimate(table):
    """Frequency of any code: measured where the table has it, else a monotone cubic through the measured codes."""
    codes = sorted(table)
    if len(codes) < 2:
        raise ValueError("an estimate needs at least two measured bands")
    curve = interpolate.PchipInterpolator(codes, [table[code] for code in codes], extrapolate=True)
    return lambda code: table[code] if code in table else float(curve(code))


def expected_trials(table, target, rough=None, close=CLOSE, fast=0.0, bits=BITS):
    """Trials of the search for target that table lacks, on the path that the estimate predicts.

    rough holds readings good enough for the estimate only. Where an unmeasured trial is estimated within
    close of the target, the path that the other decision would take is added too, so that one more run
    almost always settles the search. fast widens that zone on the fast side, measured trials included, for
    a search that can read a trial slow although it runs up to that fraction fast.
    """
    lookup = estimate({**(rough or {}), **table})
    wanted = set()

    def walk(code, bit):
        for level in reversed(range(bit + 1)):
            trial = code | 1 << level
            if trial not in table:
                wanted.add(trial)
            error = lookup(trial) / target - 1
            doubtful = -close < error < close + fast if trial not in table else 0 <= error < fast
            if doubtful:
                # Follow the other decision's path too
                walk(code if error < 0 else trial, level - 1)
            if error < 0:
                code = trial

    walk(0, bits - 1)
    return wanted


def next_trials(table, rough, targets, zones=None):
    """Every target's expected trials that table lacks, in rising order. zones holds each target's fast zone."""
    zones = zones or {}
    return sorted(set().union(*(expected_trials(table, target, rough, fast=zones.get(key, 0.0))
                                for key, target in targets.items())))


# Oscillator

def points_a_cycle(frequency, step):
    return 1 / (frequency * step)


def core_deck(bench, codes, offset, stop, step=STEP):
    """The search's own deck (common.core) with the band stepped through codes and the preset offset from vmid.

    The filter's preset then ties vctrl to vmid + offset through its own switches, so the gain is measured
    through the same path as the frequency.
    """
    saved = " ".join(f"v(r{phase})" for phase in range(8))
    analysis = f"save {saved}\ntran {step:.3g} {stop:.6g} 0 {step:.3g}\nwrite {{raw}} {saved}"
    deck = common.core(bench, 0, analysis)
    fixed = common.band_sources(0, bench.vdd)
    stepped = "\n".join(f"Vband{bit} band{bit} 0 "
                        + pwl([bench.vdd if code >> bit & 1 else 0.0 for code in codes], START)
                        for bit in range(BITS))
    lpf = "xlpf vcp vctrl vmid "
    if deck.count(fixed) != 1 or deck.count(lpf) != 1:
        raise spice.SimulationError("the core deck of mpclk.benches.common no longer has the expected band "
                                    "sources and filter line")
    deck = deck.replace(fixed, stepped)
    deck = deck.replace(lpf, f"Voffset vpreset vmid {offset:.6g}\nxlpf vcp vctrl vpreset ")

    # Start the ring from a push rather than from its balance point, which takes 0.6 ns to leave
    return deck.replace(".control\n", f".ic {common.RING_GUESS}\n.control\n", 1)


def band_frequencies(bench, name, codes, offset=0.0, step=STEP):
    """Frequency at each band code, one transient with the filter preset to vmid + offset.

    A run whose operating point fails is repeated with a looser voltage tolerance, as the drift bench does:
    at ff the point failed at some first codes with the default.
    """
    codes = list(codes)
    stop = START + len(codes) * SLOT
    deck = core_deck(bench, codes, offset, stop, step)
    for options in ("", ".options vntol=1e-4\n"):
        try:
            waves = bench.run(name, deck.replace(".control\n", options + ".control\n", 1), stop=stop,
                              parents=common.PARENTS).waves
            break
        except spice.SimulationError:
            log = bench.folder / f"{name}.log"
            if options or not log.exists() or "operating point could not be simulated" not in log.read_text():
                raise
            print(f"{name}: the operating point failed, so the run is repeated with vntol = 0.1 mV", flush=True)
    edges = ring_edges(waves)
    found = {}
    for index, code in enumerate(codes):
        found[code] = slot_frequency(edges, START + index * SLOT)
    fastest = max(found, key=found.get)
    print(f"{name}: {step * 1e12:.2f} ps step, {points_a_cycle(found[fastest], step):.1f} points a cycle at "
          f"band {fastest} ({found[fastest] / 1e9:.4f} GHz), cpu so far {bench.cpu_min():.2f} min", flush=True)
    return found


def sized_step(frequencies):
    """STEP, or finer where the fastest band expected, with STEP_MARGIN, would get fewer than MIN_POINTS a cycle."""
    return min(STEP, 1 / (MIN_POINTS * STEP_MARGIN * max(frequencies)))


def measure_bands(bench, name, codes, table, rough, offset=0.0):
    """Measure codes into table, at a step sized by their estimated frequencies where earlier readings exist.

    A reading with fewer than MIN_POINTS a cycle goes into rough, which serves estimates only.
    """
    known = {**rough, **table}
    step = sized_step([estimate(known)(code) for code in codes]) if len(known) >= 2 else STEP
    found = band_frequencies(bench, name, codes, offset, step)
    for code, frequency in found.items():
        if points_a_cycle(frequency, step) >= MIN_POINTS:
            table[code] = frequency
            rough.pop(code, None)
        else:
            rough[code] = frequency
            print(f"{name}: band {code} has {points_a_cycle(frequency, step):.1f} points a cycle, so it serves "
                  "estimates only", flush=True)


def fit_oscillator(bench, result, targets=None, zones=None):
    """Band search for each N at vmid, then the gain at each picked band from vmid +- GAIN_STEP.

    The first run holds every trial of the top FIRST_DEPTH bits. Each later run holds the trials that the
    searches are expected to visit, estimated from the bands measured so far, until every trial of every
    search has been measured. The search is then replayed on measured bands only. zones gives, by N, how
    far fast a trial may be and still read slow in another search whose bands must be measured too (see
    expected_trials).
    """
    targets = targets or {n: n * FREF for n in N_VALUES}
    table, rough = {}, {}
    wanted = sorted(trials(0, BITS - 1, FIRST_DEPTH))
    for run in range(BITS):
        print(f"oscillator: bands {wanted} at vmid", flush=True)
        measure_bands(bench, f"bands{run}", wanted, table, rough)
        wanted = next_trials(table, rough, targets, zones)
        if not wanted:
            break
    else:
        raise measure.MeasureError(f"the band search still lacks bands {wanted} after {BITS} runs")
    codes = {n: search(table, target) for n, target in targets.items()}
    picked = sorted(set(codes.values()))

    # Measure a picked band that was never a trial (band 0, where every trial read fast)
    if missing := [code for code in picked if code not in table]:
        print(f"oscillator: picked bands {missing} at vmid", flush=True)
        measure_bands(bench, "bands_end", missing, table, rough)
        if unread := [code for code in missing if code not in table]:
            raise measure.MeasureError(f"picked bands {unread} have fewer than {MIN_POINTS} points a cycle")

    # Gain around vmid at the picked bands
    step = sized_step([table[code] for code in picked])
    high = band_frequencies(bench, "gain_high", picked, GAIN_STEP, step)
    low = band_frequencies(bench, "gain_low", picked, -GAIN_STEP, step)
    if (least := min(points_a_cycle(high[code], step) for code in picked)) < MIN_POINTS:
        raise measure.MeasureError(f"the gain run has {least:.1f} points a cycle, fewer than {MIN_POINTS}")
    for n in targets:
        code = codes[n]
        result.bands[n] = code
        result.f0_hz[n] = table[code]
        result.kvco_hz_per_v[n] = (high[code] - low[code]) / (2 * GAIN_STEP)
    result.band_table = dict(sorted(table.items()))
    for code, frequency in result.band_table.items():
        print(f"  band {code:3d}: {frequency / 1e9:.4f} GHz", flush=True)


# Charge pump

def pump_deck(bench):
    """The pump with its bias block, swept over the vctrl window with up, with dn and with neither."""
    low, high = WINDOW
    return f"""
* supply, bias and a stand-in for the tail's reference diode
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
xbias en iref_band iref_cp vmid vdd 0 bias
Nband_diode iref_band iref_band vdd vdd pmos_lvt l=40n nfin=120
.nodeset {common.BIAS_GUESS}

* pump, its inputs off
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vcp vcp 0 {VMID}
xcp up upb dn dnb vdd iref_cp vcp vdd 0 cp

.control
let supply = {bench.vdd:g}
dc Vcp {low} {high} 0.01
let leak = i(vcp)
alter Vup dc=supply
alter Vupb dc=0
dc Vcp {low} {high} 0.01
let up = i(vcp)
alter Vup dc=0
alter Vupb dc=supply
alter Vdn dc=supply
alter Vdnb dc=0
dc Vcp {low} {high} 0.01
let down = -i(vcp)
let leakage = dc1.leak
let upward = dc2.up
write {{raw}} v(vcp) leakage upward down
.endc
"""


def pump_figures(vcp, up, down, leak, at=VMID):
    """Up and down currents at vcp = at and the largest leakage magnitude over the sweep."""
    vcp, up, down, leak = (np.asarray(values, dtype=float) for values in (vcp, up, down, leak))
    if vcp.size < 2 or not (vcp.size == up.size == down.size == leak.size):
        raise ValueError("pump sweep vectors missing or of unequal length")
    if np.any(np.diff(vcp) <= 0) or not vcp[0] <= at <= vcp[-1]:
        raise ValueError("pump sweep does not rise through the operating point")
    return float(np.interp(at, vcp, up)), float(np.interp(at, vcp, down)), float(np.max(np.abs(leak)))


def pump_mismatch(vcp, up, down):
    """The largest difference of the up and down currents over the sweep."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.size < 2 or up.size != down.size or up.size != np.size(vcp):
        raise ValueError("pump sweep vectors missing or of unequal length")
    return float(np.max(np.abs(up - down)))


def static_offset_s(mismatch_a, leak_a, icp_a, overlap_s, period_s=1 / FREF):
    """Bound of the phase offset in lock: the mismatch acts over the up and dn overlap, the leakage all period."""
    if not (icp_a > 0 and overlap_s >= 0 and period_s > 0 and mismatch_a >= 0 and leak_a >= 0):
        raise ValueError("static offset needs a positive pump current and non-negative terms")
    return (mismatch_a * overlap_s + leak_a * period_s) / icp_a


def fit_pump(bench, result):
    waves = bench.run("pump", pump_deck(bench)).waves
    # Read vectors by bare name: ngspice writes a let vector as v(name) or i(name)
    bare = {re.sub(r"^[vi]\((.*)\)$", r"\1", name): values for name, values in waves.items()}
    missing = [name for name in ("vcp", "upward", "down", "leakage") if name not in bare]
    if missing:
        raise spice.SimulationError(f"pump: the sweep wrote no {', '.join(missing)}")
    result.icp_up_a, result.icp_dn_a, result.leak_a = pump_figures(
        bare["vcp"], bare["upward"], bare["down"], bare["leakage"])
    result.mismatch_a = pump_mismatch(bare["vcp"], bare["upward"], bare["down"])


# Detector

def rise_after(edges, start, name):
    later = edges[edges > start]
    if later.size == 0:
        raise measure.MeasureError(f"{name}: no rising edge after {start:.4e} s")
    return float(later[0])


def detector_timing(time, waves, ref_edges, fb_edges, half):
    """Clock to output, reset delay and reset to output from cycles in lock.

    up and dn rise a clock-to-output delay after their inputs. Once both are high the clear node falls after
    the reset delay, and both outputs fall the reset-to-output delay later.
    """
    up_rise = measure.crossings(time, waves["up"], half, "rise", name="up")
    dn_rise = measure.crossings(time, waves["dn"], half, "rise", name="dn")
    up_fall = measure.crossings(time, waves["up"], half, "fall", name="up")
    clear_fall = measure.crossings(time, waves["clear"], half, "fall", name="clear")
    tcq, treset, treset_q = [], [], []
    for ref, fb in zip(ref_edges, fb_edges):
        start = min(ref, fb) - 100e-12
        up, dn = rise_after(up_rise, start, "up"), rise_after(dn_rise, start, "dn")
        both = max(up, dn)
        clear = rise_after(clear_fall, both - 20e-12, "clear")
        tcq += [up - ref, dn - fb]
        treset.append(clear - both)
        treset_q.append(rise_after(up_fall, clear - 20e-12, "up fall") - clear)
    return float(np.mean(tcq)), float(np.mean(treset)), float(np.mean(treset_q))


def flag_threshold(offsets, flags):
    """Midpoint between the largest offset that left a flag clear and the least that set it.

    Offsets are the flagged side's (fb later for late, earlier for early) and must set the flag from some
    point on and never below it.
    """
    offsets, flags = np.asarray(offsets, dtype=float), np.asarray(flags, dtype=bool)
    if offsets.size != flags.size or offsets.size < 2:
        raise ValueError("offsets and flags missing or of unequal length")
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    if not flags.any() or flags.all():
        raise measure.MeasureError("the flag is set at every offset tried or at none")
    first = int(np.argmax(flags))
    if not flags[first:].all():
        raise measure.MeasureError("the flag is not set at every offset above its threshold")
    return float((offsets[first - 1] + offsets[first]) / 2)


def detector_deck(offsets, step):
    """The detector with its pump and logic loads, from ideal ref and fb edges, one offset a cycle.

    Cycle k has its ref edge at DETECTOR_FIRST + k DETECTOR_PERIOD and its fb edge offsets[k] later. The
    period is shorter than the reference's, which the detector does not notice: each cycle ends long before
    the next.
    """
    def edges(times):
        points = ["0 0"]
        for at in times:
            points += [f"{at:.6e} 0", f"{at + EDGE_TIME:.6e} {{vdd}}",
                       f"{at + DETECTOR_PERIOD / 2:.6e} {{vdd}}", f"{at + DETECTOR_PERIOD / 2 + EDGE_TIME:.6e} 0"]
        return "pwl(" + " ".join(points) + ")"

    refs = [DETECTOR_FIRST + k * DETECTOR_PERIOD for k in range(len(offsets))]
    stop = detector_stop(offsets)
    return f"""
* supply and ideal edges at the detector's pins
Vdd vdd 0 {{vdd}}
Vref ref 0 {edges(refs)}
Vfb fb 0 {edges([ref + offset for ref, offset in zip(refs, offsets)])}

* detector
Vrst rst 0 0
Xpfd ref fb rst up upb dn dnb early late vdd 0 pfd

* pump load, its reference sunk by an NMOS mirror of 20 uA/rscale
Ibias vdd bias_gate {{20u/rscale}}
Nbias_diode bias_gate bias_gate 0 0 nmos_lvt l=40n nfin=4
Nbias_sink iref bias_gate 0 0 nmos_lvt l=40n nfin=4
Vcp vcp 0 {VMID}
Xcp up upb dn dnb vdd iref vcp vdd 0 cp

* logic clock pins, flag synchroniser inputs and routing on ref, as in the pfd bench
Cref_route ref 0 2f
{pfd.LOGIC_LOADS}

.control
save {DETECTOR_SAVED}
tran {step:.3e} {stop + step / 3:.6e} uic
write {{raw}} {DETECTOR_SAVED}
.endc
"""


def detector_stop(offsets):
    return DETECTOR_FIRST + len(offsets) * DETECTOR_PERIOD


def detector_run(bench, offsets):
    """The detector deck over these offsets: time, the waves the fits read, and each cycle's ref and fb edges."""
    stop = detector_stop(offsets)

    # Repeat a run that stalls with a smaller step
    # A flag flip-flop sampling near its threshold can stall Newton at one step size.
    for step in DETECTOR_STEPS:
        try:
            run = bench.run("detector", detector_deck(offsets, step), stop=stop)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == DETECTOR_STEPS[-1]:
                raise
            print("detector: the time step collapsed, so the run is repeated with a smaller step", flush=True)
    time = run["time"]
    half = bench.vdd / 2
    waves = {key: run[f"v({key})"] for key in ("ref", "fb", "up", "dn", "late", "early")}
    waves["clear"] = run["v(xpfd.clear)"]
    ref = measure.crossings(time, waves["ref"], half, "rise", least=len(offsets), name="ref")
    fb = measure.crossings(time, waves["fb"], half, "rise", least=len(offsets), name="fb")
    if len(ref) != len(offsets) or len(fb) != len(offsets):
        raise spice.SimulationError(f"detector: {len(ref)} ref and {len(fb)} fb edges for {len(offsets)} cycles")
    return time, waves, ref, fb


def fit_detector(bench, result):
    """Timing in lock, then the flag thresholds from a sweep of offsets either way."""
    offsets = [0.0, 0.0] + list(FLAG_OFFSETS) + [-offset for offset in FLAG_OFFSETS]
    time, waves, ref, fb = detector_run(bench, offsets)
    half = bench.vdd / 2

    # Flags as the logic reads them, before the next cycle
    measured = fb - ref
    late = np.interp(ref + 0.8 * DETECTOR_PERIOD, time, waves["late"]) > half
    early = np.interp(ref + 0.8 * DETECTOR_PERIOD, time, waves["early"]) > half
    if late[1] or early[1]:
        raise measure.MeasureError("a flag is set in lock")
    count = len(FLAG_OFFSETS)
    late_side = slice(2, 2 + count)
    early_side = slice(2 + count, 2 + 2 * count)
    if early[late_side].any() or late[early_side].any():
        raise measure.MeasureError("a flag is set on the wrong side")
    result.flag_late_s = flag_threshold(measured[late_side], late[late_side])
    result.flag_early_s = flag_threshold(-measured[early_side], early[early_side])

    # Timing from the second cycle, in lock
    result.pfd_tcq_s, result.pfd_treset_s, result.pfd_treset_q_s = detector_timing(
        time, waves, ref[1:2], fb[1:2], half)
    # The model's flag samples Tw after its input, up or dn rising tcq after it, so it sets beyond Tw - tcq
    result.pfd_tw_s = (result.flag_late_s + result.flag_early_s) / 2 + result.pfd_tcq_s


# Divider

def divider_deck(bench, n, period, release, stop):
    """The divider from a driven clock at period, released from reset on the prescaler's power-up state."""
    level = {1: "{vdd}", 0: "0"}
    return f"""
* supply, clock source and a driver of 6 fins
Vdd vdd 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
Ndrive1_n clkb src 0 0 nmos_rvt l=20n nfin=6
Ndrive1_p clkb src vdd vdd pmos_rvt l=20n nfin=6
Ndrive2_n clk clkb 0 0 nmos_rvt l=20n nfin=6
Ndrive2_p clk clkb vdd vdd pmos_rvt l=20n nfin=6
Cclkb clkb 0 {{cwire}}

* reset and ratio
Vrst rst 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 30e-12:.6g} 0)
Vn1 n1 0 {level[(n - 10) >> 1 & 1]}
Vn0 n0 0 {level[(n - 10) & 1]}

* divider and the detector's fb input inverter
Xdivider clk n1 n0 rst fb vdd 0 divider
Nload_n fb_n fb 0 0 nmos_rvt l=20n nfin=3
Nload_p fb_n fb vdd vdd pmos_rvt l=20n nfin=3
Cfb_n fb_n 0 {{cwire}}

* Start from power-up with reset held: the flip-flops' operating point does not converge everywhere
.control
save v(clk) v(rst) v(fb)
tran 1p {stop:.9g} 0 {DIVIDER_STEP:.3g} uic
write {{raw}} v(clk) v(rst) v(fb)
.endc
"""


def divider_timing(clock_edges, fb_edges, release, n, period):
    """Clock-to-fb delay in steady state, and the extra whole cycles before the first fb edge.

    The delay is taken from the last clock edge before the second fb edge. The first edge is due N - 1
    periods after the first clock edge past release, plus that delay.
    """
    clock_edges, fb_edges = np.asarray(clock_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size < 2:
        raise measure.MeasureError(f"{fb_edges.size} fb edges after release, two needed")
    before = clock_edges[clock_edges < fb_edges[1]]
    if before.size == 0:
        raise measure.MeasureError("no clock edge before the second fb edge")
    delay = float(fb_edges[1] - before[-1])
    if not 0 < delay < 0.8 * period:
        raise measure.MeasureError(f"clock to fb {delay * 1e12:.1f} ps is outside 0 to 0.8 periods")
    interval = fb_edges[1] - fb_edges[0]
    if abs(interval / period - n) > 0.05:
        raise measure.MeasureError(f"fb interval is {interval / period:.3f} clock periods, not {n}")
    first_clock = rise_after(clock_edges, release, "clock")
    extra = (fb_edges[0] - first_clock - (n - 1) * period - delay) / period
    return delay, int(round(extra))


def fit_divider(bench, result, n=13):
    period = 1 / (n * FREF)
    release = DIVIDER_RELEASE_PERIODS * period
    stop = release + 2.3 * n * period
    waves = bench.run("divider", divider_deck(bench, n, period, release, stop), stop=stop,
                      parents=("analog/divider.sp",)).waves
    half = bench.vdd / 2
    clock = measure.crossings(waves["time"], waves["v(clk)"], half, "rise", name="clk")
    fb = measure.crossings(waves["time"], waves["v(fb)"], half, "rise", name="fb")
    result.div_tcq_s, result.div_start_cycles = divider_timing(clock, fb, release + 15e-12, n, period)


def fit(bench, zones=None):
    """Every fitted parameter at the bench's corner. zones goes to fit_oscillator."""
    result = Fit(corner=bench.corner)
    print("fitting the pump", flush=True)
    fit_pump(bench, result)
    print("fitting the divider", flush=True)
    fit_divider(bench, result)
    print("fitting the detector", flush=True)
    fit_detector(bench, result)
    print("fitting the oscillator", flush=True)
    fit_oscillator(bench, result, zones=zones)
    print(f"fit done, cpu so far {bench.cpu_min():.2f} min", flush=True)
    return result.check()


# Filter

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
FILTER_PARTS = {"r1": "rscale", "c1": "cscale", "c2": "cscale", "r3": "rscale", "c3": "cscale"}


def filter_values(netlist):
    """Nominal R1, C1, C2, R3 and C3 of the lpf subcircuit in a netlist's text, in ohm and farad."""
    body = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise ValueError("no lpf subcircuit in the netlist")
    found = {}
    for match in re.finditer(r"^(\w+)\s+\S+\s+\S+\s+\{\s*([\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\s*\*\s*(\w+)\s*\}",
                             body.group(1), re.M | re.I):
        name, value, suffix, scale = match.group(1).lower(), match.group(2), match.group(3).lower(), match.group(4)
        if name in FILTER_PARTS:
            if scale.lower() != FILTER_PARTS[name]:
                raise ValueError(f"lpf {name} scales with {scale}, not {FILTER_PARTS[name]}")
            found[name] = float(value) * SUFFIX[suffix]
    if missing := sorted(set(FILTER_PARTS) - set(found)):
        raise ValueError(f"lpf has no {', '.join(missing)} of the form value*scale")
    return found
