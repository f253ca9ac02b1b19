"""Whole loop on transistors at N = 13"""

import numpy as np

from mpclk import measure, spice
from mpclk.benches import common

N = 13
FREF = 250e6
STOP = 500e-9
INITIAL_ERROR = 100e-12
TAIL = 40e-9
# Each run took 4.3 Newton iterations a time point at 3 ps. Larger steps took more iterations a point and
# stalled later in the run, and 4 ps saved a tenth of the time over 40 ns, so the run keeps 3 ps.
STEP = 3e-12
SAVE = ("v(clk_ref)", "v(xdut.fb)", "v(ph0)", "v(xdut.vctrl)", "i(vdd)")

# The run starts as the sequencer leaves the band search: vc_preset high, cp_en low, the detector reset. Under uic
# the transistors do not take their charges from the .ic point, so the start jolts the bias and the tail's filtered
# gates. The preset's bypass settles them with a 12 ns time constant, where the open filters would take 320 ns
# and the loop would track their drift, so the divider is released only after PRESET_HOLD.
PRESET_HOLD = 30e-9
# The first ref edge is placed from the divider's first two fb edges, then trimmed by the third (refbuf's delay).
FIRST_PAUSE = 9.6e-9
REF_LATENCY = 40e-12

# The run pauses every CHECK_EVERY from FIRST_CHECK after the loop closes, and ends early once the last ten phase
# errors spread by less than STOP_SPREAD around a mean under STOP_OFFSET. Python then judges the whole tail again,
# against 3 ps.
FIRST_CHECK = 150e-9
CHECK_EVERY = 10e-9
CHECKED_EDGES = 10
STOP_SPREAD = 2.5e-12
STOP_OFFSET = 20e-12


def closing(vdd, release):
    """Control lines that place the reference from the divider's edges and close the loop at vector close.

    The reference is off until then. The first pause falls after the second fb edge: its period predicts the
    third, and the reference starts so that its first edge leads that fb edge by INITIAL_ERROR. The second pause
    falls after the third fb edge, measures the first clk_ref edge and moves the reference by what remains, with
    the reference high on both sides of the move. The detector, preset and pump then change state together, so
    the fourth fb edge is the first compared, INITIAL_ERROR after its ref edge.
    """
    half, pulse = f"{vdd / 2:g}", f"30p 30p {2e-9 - 30e-12:.6g} 4n"
    return [
        f"meas tran fb1 when v(xdut.fb)={half} rise=1 from={release:.6g}",
        f"meas tran fb2 when v(xdut.fb)={half} rise=2 from={release:.6g}",
        "let period = fb2 - fb1",
        f"let start = fb2 + period - {INITIAL_ERROR:g} - {REF_LATENCY:g}",
        f"alter @vsrc[pulse] = [ 0 {vdd:g} $&start {pulse} ]",
        "let pause = fb2 + period + 300p",
        "delete all", "stop when time > $&pause", "resume",
        f"meas tran ref3 when v(clk_ref)={half} rise=1 from={release + FIRST_PAUSE:.6g}",
        f"meas tran fb3 when v(xdut.fb)={half} rise=3 from={release:.6g}",
        f"let start = start + fb3 + period - ref3 - {1 / FREF:g} - {INITIAL_ERROR:g}",
        f"alter @vsrc[pulse] = [ 0 {vdd:g} $&start {pulse} ]",
        "let close = pause + 100p",
        f"alter @vprst[pulse] = [ {vdd:g} 0 $&close 20p 20p 1 2 ]",
        f"alter @vpre[pulse] = [ {vdd:g} 0 $&close 20p 20p 1 2 ]",
        f"alter @vcpen[pulse] = [ 0 {vdd:g} $&close 20p 20p 1 2 ]",
        "print close start period",
    ]


def phase_check(name, vdd):
    """meas lines for the last ten fb edges less their ref edges before vector at, and the settled test.

    Each pair is searched from 2 ns before its ref edge, half a period, so that a fb edge early or late by up to
    2 ns pairs with the right ref edge.
    """
    lines = [f"let last = floor((at - 1n - start) * {FREF:g})"]
    for index in range(CHECKED_EDGES):
        lines += [f"let window = start + (last - {index}) / {FREF:g} - {0.5 / FREF:g}",
                  f"meas tran {name}e{index} trig v(clk_ref) val={vdd / 2:g} rise=1 from=$&window "
                  f"targ v(xdut.fb) val={vdd / 2:g} rise=1 from=$&window"]
    lines += [f"let lo = {name}e0", f"let hi = {name}e0", f"let sum = {name}e0"]
    for index in range(1, CHECKED_EDGES):
        error = f"{name}e{index}"
        lines += [f"if {error} < lo", f"let lo = {error}", "end", f"if {error} > hi", f"let hi = {error}", "end",
                  f"let sum = sum + {error}"]
    lines += [f"if hi - lo < {STOP_SPREAD:g}", f"if abs(sum / {CHECKED_EDGES}) < {STOP_OFFSET:g}", "let going = 0",
              "end", "end"]
    return lines


def sequenced_transient(vdd, release):
    """The transient in pieces, as ngspice control lines: close the loop, then stop once the phase error has settled."""
    lines = [f"stop when time > {release + FIRST_PAUSE:.6g}", f"tran 1p {STOP:.6g} 0 {STEP:.3g} uic"]
    lines += closing(vdd, release)
    lines += [f"let at = close + {FIRST_CHECK:g}", "delete all", "stop when time > $&at", "resume", "let going = 1"]
    lines += phase_check("c0", vdd)
    checks = int((STOP - release - 15e-9 - FIRST_CHECK) // CHECK_EVERY)
    for number in range(1, checks):
        lines += ["if going = 1", f"let at = at + {CHECK_EVERY:g}", "delete all", "stop when time > $&at", "resume"]
        lines += phase_check(f"c{number}", vdd)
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
    return feedback, measure.pair_edges(ref, feedback)[1]


def slope(time, values):
    """Least-squares slope of values over time, per second."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 3 or time.size != values.size or np.ptp(time) <= 0:
        raise measure.MeasureError(f"a slope needs three or more points over time, got {time.size}")
    return float(np.polyfit(time - time[0], values, 1)[0])


def cycle_means(time, values, edges):
    """Mid-times and means of values over each interval between consecutive edges."""
    time, values, edges = np.asarray(time, dtype=float), np.asarray(values, dtype=float), np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError(f"{edges.size} edges, or edges outside the waveform")
    middles, means = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        span = np.concatenate(([start], time[inside], [stop]))
        level = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
        middles.append((start + stop) / 2)
        means.append(np.trapezoid(level, span) / (stop - start))
    return np.array(middles), np.array(means)


def run(bench):
    vdd = bench.vdd

    # Preset the band by the search's own rule
    code = common.search_band(bench, N * FREF)
    print(f"preset band {code}", flush=True)

    # Hold the preset, release the divider, place the reference and close the loop in one run
    point = common.operating_point(bench, code)
    release = PRESET_HOLD
    deck = common.top_deck(bench, code, STOP, preset=True, cp_enable=False, release={"pfd": None, "div": release},
                           save=SAVE, step=STEP, point=point, sequenced=True, metered=True,
                           analysis=sequenced_transient(vdd, release))
    result = bench.run("lock", deck, stop=release + FIRST_PAUSE, parents=common.PARENTS)
    waves, close = result.waves, result.meas.get("close")
    if close is None or not release < close < release + 20e-9:
        raise spice.SimulationError(f"the loop closed at {close} s, outside the 20 ns after the divider's release")
    end = waves["time"][-1]
    print(f"loop closed at {close * 1e9:.2f} ns, the transient ended at {end * 1e9:.1f} ns"
          + (" (settled early)" if end < STOP * (1 - 1e-6) else ""), flush=True)
    # close comes back from the log rounded, and a run that settles at its first check stops one step past it
    if end < close + FIRST_CHECK - STEP:
        raise spice.SimulationError(f"the transient ended at {end * 1e9:.1f} ns, before its first check")

    # Judge the settling on the phase error and the output frequency
    times, errors = phase_errors(waves, vdd, start=close)
    tail = times > end - TAIL
    spread, offset = np.ptp(errors[tail]), np.mean(errors[tail])
    edges = measure.crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges > end - TAIL]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    settled = int(spread < 3e-12 and abs(offset) < 20e-12 and abs(frequency / (N * FREF) - 1) < 5e-4)
    print(f"initial phase error {errors[0] * 1e12:.1f} ps, final offset {offset * 1e12:.2f} ps, "
          f"spread {spread * 1e12:.2f} ps, f {frequency / 1e9:.5f} GHz", flush=True)

    # Show the control voltage over the tail, which a slow mode would still move
    # Average it over each reference period first, because the pump's spikes bias a plain fit.
    refs = measure.crossings(waves["time"], waves["v(clk_ref)"], vdd / 2, "rise")
    middles, means = cycle_means(waves["time"], waves["v(xdut.vctrl)"], refs[refs > end - TAIL])
    drift = slope(middles, means)
    print(f"vctrl {np.mean(means) * 1e3:.2f} mV over the last {TAIL * 1e9:.0f} ns, moving {drift * 1e-3:.2f} mV/us",
          flush=True)
    window = waves["time"] > end - TAIL
    time = waves["time"][window]

    # Measure supply power over the settled tail
    power = -vdd * np.trapezoid(waves["i(vdd)"][window], time) / np.ptp(time)
    _, meters = common.metered_top()
    blocks = common.block_power(waves, meters, vdd, (time[0], time[-1]))
    print(f"supply power over the last {TAIL * 1e9:.0f} ns: {power * 1e3:.3f} mW; by block " + ", ".join(
        f"{group} {value * 1e3:.3f}" for group, value in blocks.items()) + " mW", flush=True)
    if abs(sum(blocks.values()) - power) > 0.01 * power:
        raise measure.MeasureError(f"the blocks' meters add to {sum(blocks.values()) * 1e3:.3f} mW against "
                                   f"{power * 1e3:.3f} mW from the supply")

    spice.figure("settled", settled)
    spice.figure("band", code)
    spice.figure("initial_error_ps", errors[0] * 1e12)
    spice.figure("offset_ps", offset * 1e12)
    if settled:
        spice.figure("settle_ns", (common.settling_time(times, errors, 5e-12) - close) * 1e9)
    spice.figure("fout_ghz", frequency / 1e9)
    spice.figure("vctrl_drift_mv_per_us", drift * 1e-3)
    spice.figure("power_mw", power * 1e3)
    for group, value in blocks.items():
        spice.figure(f"power_{group}_mw", value * 1e3)


if __name__ == "__main__":
    spice.main(run)
