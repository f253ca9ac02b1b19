"""Fitted loop: linear model, cold start with the logic, and a phase step"""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from mpclk import behave, fit, loop, measure, spice

ROOT = Path(__file__).resolve().parent.parent.parent
FREF = 250e6
RELEASE = 20e-9
# Reset release to the end of each cold-start run; the specification allows 2 us to lock
COLD_RUN = 3.0e-6
LOGIC_TCQ = 50e-12
# N = 10 is set by a write of the divide register (address 0), sampled by the third reference edge after release
WRITE_ADDRESS = 0
WRITE_CYCLE = 2
STEP_N = 13
COLD_N = (13, 10)
COLD_SAVES = "v(lockm) v(calfailm) v(refm) v(fbm) v(code) v(vctrl)"
# The logic's count starts with fb late by a few VCO periods, so a trial up to about 0.3 / N fast can still read
# slow (at N = 13 up to 1.0% at tt and 2.0% at ss, at N = 10 1.6% and 1.8%); the fit measures both decisions there
LOGIC_SLIP = 0.3


# Builds

def build_logic(folder):
    """The logic and its d_cosim wrapper, compiled by vlnggen into folder. Returns the shared library."""
    folder.mkdir(parents=True, exist_ok=True)
    listing = ROOT / "rtl/files.f"
    if not listing.exists():
        raise spice.SimulationError("rtl/files.f is missing, so the logic can't be built")
    sources = [str(ROOT / line.strip()) for line in listing.read_text().splitlines()
               if line.strip() and not line.strip().startswith(("//", "#"))]
    if missing := [source for source in sources if not Path(source).exists()]:
        raise spice.SimulationError(f"rtl/files.f lists missing files: {', '.join(missing)}")
    ngspice = shutil.which("ngspice")
    script = Path(ngspice).resolve().parent.parent / "share/ngspice/scripts/vlnggen" if ngspice else None
    if script is None or not script.exists():
        raise spice.SimulationError("ngspice's vlnggen script is not installed beside ngspice")
    command = ["ngspice", "-b", str(script), "--", "--top-module", "mpclk_cosim", "-Wno-fatal",
               str(ROOT / "model/mpclk_cosim.v"), *sources]
    print("model: compiling the logic with vlnggen", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace")
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / "mpclk_cosim.so"
    if done.returncode or not library.exists():
        raise spice.SimulationError(f"vlnggen did not build the logic; see {folder / 'vlnggen.log'}")
    return library


# Linear model

def linear(bench, fitted):
    """Bandwidth at N = 12 and the least margin over N, each N at its own band's gain."""
    rscale, cscale = bench.params.get("rscale", 1.0), bench.params.get("cscale", 1.0)
    parts = fit.filter_values(bench.netlist.read_text())
    margins, bandwidths = {}, {}
    for n in fit.N_VALUES:
        case = loop.at_corner(fitted.icp_a, fitted.kvco_hz_per_v[n], n, fitted.td_s(), rscale, cscale, **parts)
        bandwidths[n], margins[n] = loop.bw_mhz(case), loop.pm_deg(case)
        print(f"linear model, N = {n}: Kvco {fitted.kvco_hz_per_v[n] / 1e9:.3f} GHz/V, "
              f"bandwidth {bandwidths[n]:.3f} MHz, margin {margins[n]:.2f} degrees", flush=True)
    worst = min(margins, key=margins.get)
    print(f"least margin at N = {worst}, Td {fitted.td_s() * 1e9:.3f} ns", flush=True)
    if margins[worst] < 55:
        print(f"DESIGN: the phase margin at N = {worst} is {margins[worst]:.2f} degrees, "
              f"{55 - margins[worst]:.2f} under the specification's 55", flush=True)
    return bandwidths[12], margins[worst]


# Cold start with the logic

def register_write(vdd, address, data, cycle):
    """Sources for one write of the register bus, sampled by reference edge cycle after release (0 the first)."""
    start = RELEASE + 1e-9 + (cycle - 0.5) / FREF
    lines = [f"Vwe we 0 pwl(0 0 {start:.6g} 0 {start + 1e-12:.6g} {vdd:g} "
             f"{start + 1 / FREF:.6g} {vdd:g} {start + 1 / FREF + 1e-12:.6g} 0)"]
    bits = [("a", bit, address >> bit & 1) for bit in range(4)] + [("w", bit, data >> bit & 1) for bit in range(8)]
    for kind, bit, level in bits:
        lines.append(f"V{kind}{bit} {kind}{bit} 0 {vdd if level else 0:g}")
    inputs = ["we"] + [f"{kind}{bit}" for kind, bit, _ in bits]
    lines.append(f"Abus [{' '.join(inputs)}] [{' '.join('d' + name for name in inputs)}] bridge_in")
    return "\n".join(lines)


def register_bus(vdd, n):
    """The bus idle at the reset value N = 13, or one write of N - 10 to the divide register."""
    if n == 13:
        names = ["we", *(f"a{bit}" for bit in range(4)), *(f"w{bit}" for bit in range(8))]
        return "\n".join(f"Aidle_{name} d{name} logic_zero" for name in names)
    return register_write(vdd, WRITE_ADDRESS, n - 10, WRITE_CYCLE)


def band_source(fitted):
    """fband from the band code by the fitted table, held flat beyond its ends."""
    codes = sorted(fitted.band_table)
    points = [(-1.0, fitted.band_table[codes[0]])] + [(code, fitted.band_table[code]) for code in codes]
    points.append((128.0, fitted.band_table[codes[-1]]))
    pairs = ", ".join(f"{code:g}, {frequency / 1e9:.6f}" for code, frequency in points)
    return f"Bfband fband 0 V=pwl(v(code), {pairs})"


def cold_deck(bench, fitted, n, osdi, library):
    vdd = bench.vdd
    values = {
        "loop_n": 13, "loop_vmid": fit.VMID, "loop_release": RELEASE,
        "vco_f0": 13 * FREF, "vco_kvco": fitted.kvco_hz_per_v[n], "vco_fpole": 0.0, "vco_tres": 0.2e-12,
        "cp_up": fitted.icp_up_a, "cp_dn": fitted.icp_dn_a, "cp_leak": fitted.leak_a, "cp_tedge": 10e-12,
        "pfd_tcq": fitted.pfd_tcq_s, "pfd_treset": fitted.pfd_treset_s, "pfd_treset_q": fitted.pfd_treset_q_s,
        "pfd_tw": fitted.pfd_tw_s, "div_tcq": fitted.div_tcq_s, "div_start": fitted.div_start_cycles,
        "logic_tcq": LOGIC_TCQ,
    }
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    lines += [
        "* reference, 1 ps edges",
        f"Vref ref 0 pulse(0 {{vdd}} {RELEASE + 1e-9:.6g} 1p 1p {0.5 / FREF - 1e-12:.6g} {1 / FREF:.6g})",
        f'.include "{ROOT / "model/loop.sp"}"',
        f'.include "{ROOT / "model/logic.sp"}"',
        "* register bus",
        register_bus(vdd, n),
        band_source(fitted),
        f'.model logic_model d_cosim simulation="{library}"',
        ".control",
        f"pre_osdi {osdi}",
        f"save {COLD_SAVES}",
        # End at lock: past it the duty calibration runs, which the model does not hold
        "stop when v(lockm) > 0.5",
        f"tran 1p {RELEASE + COLD_RUN:.6g} 0 100p",
        f"write {{raw}} {COLD_SAVES}",
        ".endc",
    ]
    return "\n".join(lines)


def visited_codes(time, code, ref_edges):
    """Band codes held at mid-cycle of each reference cycle."""
    middle = np.asarray(ref_edges, dtype=float) + 0.5 / FREF
    middle = middle[middle < time[-1]]
    levels = np.interp(middle, time, code)
    rounded = np.round(levels)
    if np.any(np.abs(levels - rounded) > 0.01) or np.any((rounded < 0) | (rounded > 127)):
        raise measure.MeasureError("the band code is not a whole code from 0 to 127 at mid-cycle")
    return sorted({int(value) for value in rounded})


def cold_start(bench, fitted, n, osdi, library):
    """Reset release to the logic's locked output.

    The logic's search can keep a trial that the fit's replay dropped, since a trial up to one VCO period
    fast can read slow. Any code that it visits and that the fit did not measure is then measured, and the
    run repeated, so every band the logic sees is a measured one.
    """
    for attempt in range(3):
        waves = cold_run(bench, fitted, n, osdi, library, attempt)
        ref = measure.crossings(waves["time"], waves["v(refm)"], 0.5, "rise", least=2, name="ref")
        visited = visited_codes(waves["time"], waves["v(code)"], ref)
        print(f"cold{n}: the logic visited bands {visited}", flush=True)
        missing = set(visited) - set(fitted.band_table)
        if not missing:
            return lock_time(waves, n, fitted)

        # Measure the neighbours too, where the next run's search may turn
        missing = sorted({code + step for code in missing for step in (-1, 0, 1)
                          if 0 <= code + step <= 127} - set(fitted.band_table))
        print(f"cold{n}: measuring bands {missing} and running again", flush=True)
        fitted.band_table.update(fit.band_frequencies(bench, f"bands_cold{n}_{attempt}", missing))
        fitted.band_table = dict(sorted(fitted.band_table.items()))
    raise measure.MeasureError(f"cold{n}: the logic still visits bands that were not measured")


def cold_run(bench, fitted, n, osdi, library, attempt):
    """One cold start, which ends at lock or at RELEASE + COLD_RUN."""
    stop = RELEASE + COLD_RUN
    waves = bench.run(f"cold{n}_{attempt}", cold_deck(bench, fitted, n, osdi, library)).waves
    if "time" not in waves or waves["time"].size < 2:
        raise spice.SimulationError(f"cold{n}_{attempt}: no transient written")
    end = waves["time"][-1]
    if end < stop * (1 - 1e-6) and not waves["v(lockm)"][-1] > 0.5:
        raise spice.SimulationError(f"cold{n}_{attempt}: the transient stopped at {end} s without lock")
    return waves


def lock_time(waves, n, fitted):
    """Reset release to the locked output, with the band and frequency it locked at.

    The oscillator's frequency at the end, from the band table, the final vctrl and the fitted gain, must
    be N x 250 MHz, which shows that the divider ran at the N intended (a write of N that missed its
    register would leave 13).
    """
    time = waves["time"]
    if np.any(waves["v(calfailm)"] > 0.5):
        raise measure.MeasureError(f"cold{n}: the logic raised cal_fail")
    rises = measure.crossings(time, waves["v(lockm)"], 0.5, "rise", least=0, name="locked")
    code = float(waves["v(code)"][-1])
    fb = measure.crossings(time, waves["v(fbm)"], 0.5, "rise", least=2, name="fb")
    tail = fb[fb > time[-1] - 200e-9]
    ratio = (tail.size - 1) / (tail[-1] - tail[0]) / FREF if tail.size > 2 else float("nan")
    print(f"cold{n}: band {code:.0f} at the end, fb at {ratio:.5f} x 250 MHz over the last 200 ns, "
          f"vctrl {waves['v(vctrl)'][-1]:.3f} V", flush=True)
    if rises.size == 0:
        raise measure.MeasureError(f"cold{n}: no lock within {COLD_RUN * 1e6:.1f} us of reset release")
    if not abs(ratio - 1) < 1e-3:
        raise measure.MeasureError(f"cold{n}: locked is set but fb runs at {ratio:.4f} x 250 MHz")
    codes = sorted(fitted.band_table)
    band = np.interp(code, codes, [fitted.band_table[key] for key in codes])
    frequency = band + fitted.kvco_hz_per_v[n] * (waves["v(vctrl)"][-1] - fit.VMID)
    if not abs(frequency / (n * FREF) - 1) < 0.01:
        raise measure.MeasureError(f"cold{n}: the oscillator ends near {frequency / 1e9:.3f} GHz, not N = {n}")
    return float(rises[0] - RELEASE)


# Phase step with the band preset

def phase_step(bench, fitted, osdi):
    """The fitted loop at N = 13 released on its band, then a 100 ps reference step, as mpclk.behave runs it."""
    settings = fitted.to_settings(STEP_N)
    reference = bench.folder / "reference.pwl"
    reference.write_text(behave.reference_pwl(settings))
    body = behave.deck_body(settings, osdi, reference, bench.params.get("rscale", 1.0))
    waves = bench.run("step", body, stop=settings.stop_time).waves
    figures = behave.analyse(settings, waves)
    if not figures.get("lock") or not figures.get("relock"):
        raise measure.MeasureError("the fitted loop did not lock or did not settle after the phase step")
    return figures


def run(bench):
    fitted = fit.fit(bench, zones={n: LOGIC_SLIP / n for n in COLD_N})
    for line in fitted.lines():
        print(line, flush=True)
    for n in fit.N_VALUES:
        spice.figure(f"band{n}", fitted.bands[n])
        spice.figure(f"kvco{n}_ghz_per_v", fitted.kvco_hz_per_v[n] / 1e9)
    spice.figure("icp_up_ua", fitted.icp_up_a * 1e6)
    spice.figure("icp_dn_ua", fitted.icp_dn_a * 1e6)
    spice.figure("leak_na", fitted.leak_a * 1e9)
    spice.figure("pfd_tcq_ps", fitted.pfd_tcq_s * 1e12)
    spice.figure("pfd_tw_ps", fitted.pfd_tw_s * 1e12)
    spice.figure("div_tcq_ps", fitted.div_tcq_s * 1e12)

    # Set the offset in lock against the flag window
    offset = fit.static_offset_s(fitted.mismatch_a, fitted.leak_a, fitted.icp_a,
                                 fitted.pfd_treset_s + fitted.pfd_treset_q_s)
    window = min(fitted.flag_late_s, fitted.flag_early_s)
    print(f"static offset in lock at most {offset * 1e12:.3f} ps (pump mismatch up to {fitted.mismatch_a * 1e6:.2f} uA "
          f"and leakage up to {fitted.leak_a * 1e9:.3f} nA over the vctrl window), against flags from "
          f"{window * 1e12:.1f} ps", flush=True)
    spice.figure("mismatch_ua", fitted.mismatch_a * 1e6)
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("flag_margin_ps", (window - offset) * 1e12)

    # Linear model
    bandwidth, margin = linear(bench, fitted)
    spice.figure("bw_mhz", bandwidth)
    spice.figure("pm_deg", margin)

    # Behavioural loop
    osdi = behave.build_oscillator(bench.folder / "vco.osdi")
    figures = phase_step(bench, fitted, osdi)
    print(f"phase step at N = {STEP_N}: acquired in {figures['acquire_ns']:.1f} ns from a "
          f"{figures['initial_error_ps']:.1f} ps start", flush=True)
    spice.figure("peak_dev_mhz", figures["peak_dev_mhz"])
    spice.figure("settle_ns", figures["settle_ns"])

    library = build_logic(bench.folder / "logic")
    times = {}
    for n in COLD_N:
        times[n] = cold_start(bench, fitted, n, osdi, library)
        print(f"cold start at N = {n}: locked {times[n] * 1e6:.3f} us after reset release", flush=True)
        spice.figure(f"lock_time{n}_us", times[n] * 1e6)
    spice.figure("lock_time_us", max(times.values()) * 1e6)


if __name__ == "__main__":
    spice.main(run)
