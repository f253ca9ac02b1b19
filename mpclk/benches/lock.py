"""Whole loop on transistors at N = 13"""

import numpy as np

from mpclk import measure, spice
from mpclk.benches import common

N = 13
FREF = 250e6
STOP = 500e-9
INITIAL_ERROR = 100e-12
PROBE_STOP = 15e-9
TAIL = 40e-9
# Each run took 4.3 Newton iterations a time point at 3 ps. Larger steps took more iterations a point and
# stalled later in the run, and 4 ps saved a tenth of the time over 40 ns, so the run keeps 3 ps.
STEP = 3e-12
SAVE = ("v(clk_ref)", "v(xdut.fb)", "v(ph0)", "v(xdut.vctrl)", "i(vdd)")

# The run pauses every CHECK_EVERY from FIRST_CHECK on, and ends early once the last ten phase errors spread by
# less than STOP_SPREAD around a mean under STOP_OFFSET. Python then judges the whole tail again.
FIRST_CHECK = 200e-9
CHECK_EVERY = 20e-9
CHECKED_EDGES = 10
STOP_SPREAD = 2e-12
STOP_OFFSET = 20e-12


def phase_check(name, at, ref_delay, vdd):
    """meas lines for the last ten fb edges less their ref edges before time at, and the settled test.

    Each pair is searched from 2 ns before its ref edge, half a period, so that a fb edge early or late by up to
    2 ns pairs with the right ref edge.
    """
    last = int((at - 1e-9 - ref_delay) // (1 / FREF))
    lines = []
    for index in range(CHECKED_EDGES):
        start = ref_delay + (last - index) / FREF - 0.5 / FREF
        lines.append(f"meas tran {name}e{index} trig v(clk_ref) val={vdd / 2:g} rise=1 from={start:.6g} "
                     f"targ v(xdut.fb) val={vdd / 2:g} rise=1 from={start:.6g}")
    lines += [f"let lo = {name}e0", f"let hi = {name}e0", f"let sum = {name}e0"]
    for index in range(1, CHECKED_EDGES):
        error = f"{name}e{index}"
        lines += [f"if {error} < lo", f"let lo = {error}", "end", f"if {error} > hi", f"let hi = {error}", "end",
                  f"let sum = sum + {error}"]
    lines += [f"if hi - lo < {STOP_SPREAD:g}", f"if abs(sum / {CHECKED_EDGES}) < {STOP_OFFSET:g}", "let going = 0",
              "end", "end"]
    return lines


def stopping_transient(vdd, ref_delay):
    """The transient in pieces, as ngspice control lines, stopping once the phase error has settled."""
    checks = np.arange(FIRST_CHECK, STOP - CHECK_EVERY / 2, CHECK_EVERY)
    lines = [f"stop when time > {checks[0]:.6g}", f"tran 1p {STOP:.6g} 0 {STEP:.3g} uic", "let going = 1"]
    lines += phase_check("c0", checks[0], ref_delay, vdd)
    for number, at in enumerate(checks[1:], start=1):
        lines += ["if going = 1", "delete all", f"stop when time > {at:.6g}", "resume"]
        lines += phase_check(f"c{number}", at, ref_delay, vdd)
        lines.append("end")
    lines += ["if going = 1", "delete all", "resume", "end"]
    return "\n".join(lines)


def phase_errors(waves, vdd, start=0.0, least=20):
    """Each fb edge after time start less the nearest clk_ref edge."""
    time = waves["time"]
    ref = measure.crossings(time, waves["v(clk_ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, waves["v(xdut.fb)"], vdd / 2, "rise")
    feedback = feedback[feedback > start]
    if len(feedback) < least or len(ref) < max(least, 2):
        raise spice.SimulationError(f"only {len(feedback)} feedback and {len(ref)} reference edges")
    index = np.clip(np.searchsorted(ref, feedback), 1, len(ref) - 1)
    after, before = ref[index], ref[index - 1]
    nearest = np.where(feedback - before < after - feedback, before, after)
    return feedback, feedback - nearest


def run(bench):
    vdd = bench.vdd

    # Preset the band by the search's own rule
    code = common.search_band(bench, N * FREF)
    print(f"preset band {code}", flush=True)

    # Release the divider near the third ref edge and find where its first fb edge lands
    # That edge falls on a VCO edge, whose phase at the release depends on the band and the corner, so a short run
    # with the detector held finds it, and the reference is then moved to put the first error at INITIAL_ERROR.
    point = common.operating_point(bench, code)
    edge = 2e-9 + 15e-12 + 2 * 4e-9
    release = {"pfd": None, "div": edge - 140e-12}
    probe = common.top_deck(bench, code, PROBE_STOP, preset=False, cp_enable=True, release=release,
                            save=("v(clk_ref)", "v(xdut.fb)"), step=STEP, point=point)
    waves = bench.run("probe", probe, stop=PROBE_STOP, parents=common.PARENTS).waves
    shift = phase_errors(waves, vdd, start=release["div"], least=1)[1][0] - INITIAL_ERROR
    print(f"reference moved by {shift * 1e12:.1f} ps for a first error of {INITIAL_ERROR * 1e12:.0f} ps", flush=True)

    # Release the detector just after the moved ref edge before the first fb edge, and close the loop
    ref_delay = 2e-9 + shift
    release["pfd"] = edge + shift + 50e-12
    deck = common.top_deck(bench, code, STOP, preset=False, cp_enable=True, release=release, save=SAVE, step=STEP,
                           point=point, ref_delay=ref_delay, analysis=stopping_transient(vdd, ref_delay))
    waves = bench.run("lock", deck, stop=FIRST_CHECK, parents=common.PARENTS).waves
    end = waves["time"][-1]
    print(f"the transient ended at {end * 1e9:.1f} ns" + (" (settled early)" if end < STOP * (1 - 1e-6) else ""),
          flush=True)

    # Judge the settling on the phase error and the output frequency
    times, errors = phase_errors(waves, vdd)
    tail = times > end - TAIL
    spread, offset = np.ptp(errors[tail]), np.mean(errors[tail])
    edges = measure.crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges > end - TAIL]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    settled = int(spread < 3e-12 and abs(offset) < 20e-12 and abs(frequency / (N * FREF) - 1) < 5e-4)
    print(f"initial phase error {errors[0] * 1e12:.1f} ps, final offset {offset * 1e12:.2f} ps, "
          f"spread {spread * 1e12:.2f} ps, f {frequency / 1e9:.5f} GHz", flush=True)

    # Measure supply power over the settled tail
    window = waves["time"] > end - TAIL
    time = waves["time"][window]
    power = -vdd * np.trapezoid(waves["i(vdd)"][window], time) / np.ptp(time)

    spice.figure("settled", settled)
    spice.figure("band", code)
    spice.figure("initial_error_ps", errors[0] * 1e12)
    spice.figure("offset_ps", offset * 1e12)
    if settled:
        spice.figure("settle_ns", common.settling_time(times, errors, 5e-12) * 1e9)
    spice.figure("fout_ghz", frequency / 1e9)
    spice.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    spice.main(run)
