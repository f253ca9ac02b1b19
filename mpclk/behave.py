"""Behavioural loop run"""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mpclk import measure, spice

ROOT = Path(__file__).resolve().parent.parent
FREF = 250e6
LOCK_CYCLES = 50
LOCK_PHASE_S = 5e-12
LOCK_FREQUENCY = 1e-3

# The divider's reset takes 1.5 ps from the release to its flip-flops: the
# reset's 1 ps fall to half supply, its bridge and gate. Hand runs at tt put
# the first counted edge between 1.45 and 1.5 ps after the release.
DIVIDER_LAG = 1.5e-12

CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
}


@dataclass
class Settings:
    n: int = 13
    corner: str = "tt"
    f0_offset_pct: float = 1.0
    kvco: float = 1.2e9
    fpole: float = 0.0
    icp: float = 200e-6
    # Fitted values replace the plan's: f0 in Hz, up and down currents in A at the corner
    f0: float | None = None
    icp_up: float | None = None
    icp_dn: float | None = None
    leak: float = 0.0
    div_start: int = 0
    phase_s: float = 150e-12
    step_s: float = 100e-12
    acquire_s: float = 2.0e-6
    settle_s: float = 1.5e-6
    release_s: float = 20e-9
    pfd_tcq: float = 25e-12
    pfd_treset: float = 40e-12
    pfd_treset_q: float = 20e-12
    pfd_tw: float = 40e-12
    div_tcq: float = 30e-12
    cp_tedge: float = 10e-12
    vco_tres: float = 0.2e-12

    @property
    def target(self):
        return self.n * FREF

    @property
    def frequency(self):
        """Free-running frequency at vmid."""
        return self.f0 if self.f0 is not None else self.target * (1 + self.f0_offset_pct / 100)

    @property
    def step_time(self):
        return self.release_s + self.acquire_s

    @property
    def stop_time(self):
        return self.step_time + self.settle_s


def report(message):
    print(f"behave: {message}", flush=True)


# Loop measurements

def phase_errors(ref_edges, fb_edges, limit=0.5 / FREF):
    """fb edge minus the nearest reference edge, for each reference edge.

    Each reference edge must have an fb edge within limit (half a period
    unless given). Acquisition can slip cycles, so its record is read with
    no limit.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no reference or fb edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edges are not in time order")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    pick = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    errors = pick - ref_edges
    if np.any(np.abs(errors) >= limit):
        raise ValueError("a reference edge has no fb edge within the limit")
    return errors


def fb_frequency(fb_edges, n):
    """VCO frequency over each fb interval (Hz), at the interval's end."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2 or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("fb edges missing or out of order")
    return fb_edges[1:], n / np.diff(fb_edges)


def is_locked(ref_edges, errors, fb_edges, n, until, fref=FREF):
    """Lock over the last LOCK_CYCLES reference cycles before until."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    window = np.nonzero(ref_edges < until)[0][-LOCK_CYCLES:]
    if window.size < LOCK_CYCLES:
        raise ValueError("fewer than LOCK_CYCLES reference edges before the end")
    phase_ok = bool(np.all(np.abs(errors[window]) < LOCK_PHASE_S))

    fb_edges = np.asarray(fb_edges, dtype=float)
    span = fb_edges[(fb_edges >= ref_edges[window[0]] - 0.5 / fref) & (fb_edges < until)]
    if span.size < LOCK_CYCLES:
        raise ValueError("fewer than LOCK_CYCLES fb edges in the lock window")
    frequency = n * (span.size - 1) / (span[-1] - span[0])
    frequency_ok = abs(frequency / (n * fref) - 1) < LOCK_FREQUENCY
    return phase_ok and frequency_ok


def flags_set(time_s, late, early, ref_edges, fref=FREF):
    """Reference cycles in which early or late reads high at mid-cycle."""
    middle = np.asarray(ref_edges, dtype=float) + 0.5 / fref
    if middle.size == 0 or middle[-1] > time_s[-1]:
        raise ValueError("reference edges outside the run")
    high = (np.interp(middle, time_s, late) > 0.5) | (np.interp(middle, time_s, early) > 0.5)
    return int(np.count_nonzero(high))


def settling_time(ref_edges, errors, start, stop, tolerance=LOCK_PHASE_S):
    """Time from start until the phase error stays within tolerance to stop."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    inside = (ref_edges >= start) & (ref_edges < stop)
    if np.count_nonzero(inside) < LOCK_CYCLES:
        raise ValueError("too few reference edges after start")
    edges, window = ref_edges[inside], np.abs(errors[inside])
    outside = np.nonzero(window >= tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= edges.size - LOCK_CYCLES:
        raise ValueError("the phase error has not settled before stop")
    return float(edges[outside[-1] + 1] - start)


def peak_deviation(fb_edges, n, start, fref=FREF):
    """Largest VCO frequency deviation from n * fref after start (Hz)."""
    ends, frequency = fb_frequency(fb_edges, n)
    after = frequency[ends > start]
    if after.size == 0:
        raise ValueError("no fb interval after start")
    deviation = after - n * fref
    return float(deviation[np.argmax(np.abs(deviation))])


# Deck

def first_counted_edge(release_s, f0, lag=DIVIDER_LAG):
    """The first oscillator edge that the divider counts after its reset falls at release_s.

    The oscillator starts at phase zero, so its edges fall on whole cycles of
    f0. An edge earlier than lag after the release still meets the reset at
    the counter's flip-flops and is not counted. An edge exactly at the
    release (20 ns at 3.25 GHz) is therefore the one before the first count.
    """
    if not (math.isfinite(release_s) and math.isfinite(f0) and f0 > 0 and lag >= 0):
        raise ValueError("the release, frequency and lag must be finite, the frequency positive")
    return math.ceil((release_s + lag) * f0) / f0


def reference_pwl(settings):
    """Reference source, 1 ps edges, delayed by step_s from step_time on.

    The first edge trails the divider's first fb edge by phase_s. That edge
    is N - 1 free-running cycles after the first counted oscillator edge,
    plus the divider's clock-to-output delay.
    """
    period = 1 / FREF
    f0 = settings.frequency
    first_clock = first_counted_edge(settings.release_s, f0)
    first = first_clock + (settings.n - 1 + settings.div_start) / f0 + settings.div_tcq + settings.phase_s
    count = int((settings.stop_time - first) / period) + 1
    points = ["0 0"]
    for k in range(count):
        edge = first + k * period
        if edge >= settings.step_time:
            edge += settings.step_s
        for at, level in ((edge, "0"), (edge + 1e-12, "{vdd}"),
                          (edge + period / 2, "{vdd}"), (edge + period / 2 + 1e-12, "0")):
            points.append(f"{at:.7e} {level}")
    return "Vref ref 0 pwl(" + "\n+ ".join(points) + ")\n"


def header_text(settings):
    process, vdd, temp, rscale, cscale = CORNERS[settings.corner]
    return (f".include $PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm\n"
            f".temp {temp}\n"
            f".param vdd={vdd} rscale={rscale} cscale={cscale}\n"
            f".include {ROOT / 'analog/wire.sp'}\n")


def loop_parameters(settings, rscale):
    """The loop fragment's .param values. The plan's pump current scales as 1 / rscale; a fitted one is the corner's."""
    s = settings
    return {
        "loop_n": s.n, "loop_vmid": 0.30, "loop_release": s.release_s,
        "vco_f0": s.target, "vco_fband": s.frequency, "vco_kvco": s.kvco,
        "vco_fpole": s.fpole, "vco_tres": s.vco_tres,
        "cp_up": s.icp_up if s.icp_up is not None else s.icp / rscale,
        "cp_dn": s.icp_dn if s.icp_dn is not None else s.icp / rscale,
        "cp_leak": s.leak, "cp_tedge": s.cp_tedge,
        "pfd_tcq": s.pfd_tcq, "pfd_treset": s.pfd_treset,
        "pfd_treset_q": s.pfd_treset_q, "pfd_tw": s.pfd_tw, "div_tcq": s.div_tcq,
        "div_start": s.div_start,
    }


def deck_body(settings, osdi, reference, rscale=1.0):
    """Parameters, reference, loop and analysis, to follow the run's header and netlist."""
    s = settings
    parameters = loop_parameters(settings, rscale)
    lines = [f".param {name}={value:.9g}" for name, value in parameters.items()]
    lines += [f'.include "{reference}"', f'.include "{ROOT / "model/loop.sp"}"',
              f'.include "{ROOT / "model/held.sp"}"']
    probes = "v(refm) v(fbm) v(latem) v(earlym) v(vctrl) v(vcp)"
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        f"save {probes}",
        # Bound the step by 100 ps; the oscillator bounds it further at its edges.
        f"tran 1p {s.stop_time:.9g} 0 100p",
        f"write {{raw}} {probes}",
        ".endc",
    ]
    return "\n".join(lines)


def build_oscillator(target=None):
    """Compile the oscillator, into build/model unless a target is given (always compiled there)."""
    source = ROOT / "model/vco.va"
    fresh = target is not None
    target = Path(target) if fresh else ROOT / "build/model/vco.osdi"
    if fresh or not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
        report("compiling model/vco.va")
        target.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["openvaf", str(source), "-o", str(target)], check=True,
                       capture_output=True, text=True)
    return target


def hand_bench(settings, folder, netlist=None):
    """A bench for a run outside the sign-off tool, with its own header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist) if netlist else ROOT / "analog/lpf.sp"
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist}: no filter netlist (give --netlist)")
    header = folder / "header.sp"
    header.write_text(header_text(settings))
    process, vdd, temp, rscale, cscale = CORNERS[settings.corner]
    return spice.Bench(header, netlist, folder, settings.corner, vdd, temp,
                       {"rscale": rscale, "cscale": cscale})


def run(settings, bench):
    """Run the loop deck on bench and return its waves."""
    osdi = build_oscillator()
    reference = bench.folder / "reference.pwl"
    reference.write_text(reference_pwl(settings))
    report(f"running to {settings.stop_time * 1e6:.2f} us in {bench.folder}")
    rscale = bench.params.get("rscale", 1.0)
    result = bench.run("loop", deck_body(settings, osdi, reference, rscale), stop=settings.stop_time)
    return result.waves


def analyse(settings, waves):
    """Lock, acquisition and phase-step figures from the run's waves."""
    time_s = waves["time"]
    ref_edges = measure.crossings(time_s, waves["v(refm)"], 0.5, least=LOCK_CYCLES, name="ref")
    fb_edges = measure.crossings(time_s, waves["v(fbm)"], 0.5, least=LOCK_CYCLES, name="fb")
    ref_edges = ref_edges[ref_edges > settings.release_s]
    errors = phase_errors(ref_edges, fb_edges, limit=math.inf)

    step = settings.step_time
    figures = {
        "lock": int(is_locked(ref_edges, errors, fb_edges, settings.n, step)),
        "initial_error_ps": errors[0] * 1e12,
        "flags_in_lock": flags_set(time_s, waves["v(latem)"], waves["v(earlym)"],
                                   ref_edges[ref_edges < step][-LOCK_CYCLES:]),
    }
    if not figures["lock"]:
        return figures
    figures["acquire_ns"] = settling_time(ref_edges, errors, settings.release_s, step) * 1e9
    figures["relock"] = int(is_locked(ref_edges, errors, fb_edges, settings.n,
                                      settings.stop_time))
    figures["peak_dev_mhz"] = peak_deviation(fb_edges, settings.n, step) / 1e6
    figures["settle_ns"] = settling_time(ref_edges, errors, step, settings.stop_time) * 1e9
    return figures


def cpu_seconds():
    """CPU time of this process and its finished children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mpclk.behave",
                                     description="Run the behavioural loop and print its figures.")
    parser.add_argument("--n", type=int, default=13, choices=range(10, 14))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=sorted(CORNERS))
    parser.add_argument("--f0-offset-pct", type=float, default=1.0,
                        help="free-running frequency above N x 250 MHz at vmid")
    parser.add_argument("--kvco-ghz", type=float, default=1.2)
    parser.add_argument("--pole-mhz", type=float, default=0.0, help="vring pole, 0 for none")
    parser.add_argument("--phase-ps", type=float, default=150.0,
                        help="delay of the first reference edge after the first fb edge")
    parser.add_argument("--step-ps", type=float, default=100.0)
    parser.add_argument("--acquire-us", type=float, default=2.0)
    parser.add_argument("--settle-us", type=float, default=1.5)
    parser.add_argument("--netlist", help="SPICE file holding the lpf subcircuit "
                        "(default analog/lpf.sp; under the sign-off tool $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default /tmp/run_model/behave; "
                        "under the sign-off tool $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    settings = Settings(n=args.n, corner=args.corner, f0_offset_pct=args.f0_offset_pct,
                        kvco=args.kvco_ghz * 1e9, fpole=args.pole_mhz * 1e6,
                        phase_s=args.phase_ps * 1e-12, step_s=args.step_ps * 1e-12,
                        acquire_s=args.acquire_us * 1e-6, settle_s=args.settle_us * 1e-6)
    for name in ("f0_offset_pct", "kvco", "fpole", "phase_s", "step_s", "acquire_s", "settle_s"):
        if not math.isfinite(getattr(settings, name)):
            parser.error(f"{name} must be finite")
    if settings.kvco <= 0 or settings.fpole < 0 or settings.acquire_s <= 0 or settings.settle_s <= 0:
        parser.error("kvco, durations must be positive and the pole not negative")

    start_wall = time.time()
    before = cpu_seconds()
    report(f"N = {settings.n}, corner {settings.corner}, f0 {settings.f0_offset_pct:+.2f}% "
           f"off {settings.target / 1e9:.4g} GHz, Kvco {settings.kvco / 1e9:.3g} GHz/V")
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            bench = spice.Bench.from_env()
        else:
            bench = hand_bench(settings, args.dir or "/tmp/run_model/behave", args.netlist)
        waves = run(settings, bench)
        report(f"{waves['time'].size} time points, analysing")
        figures = analyse(settings, waves)
    except (OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as failure:
        report(f"failed: {failure}")
        return 1
    cpu = cpu_seconds() - before

    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("cpu_min", cpu / 60)
    report(f"done in {time.time() - start_wall:.1f} s wall")
    if not figures["lock"]:
        report("no lock, so no phase-step figures")
        return 1
    if not figures["relock"]:
        report("the loop did not settle again after the phase step")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
