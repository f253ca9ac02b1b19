"""Whole loop held in lock after closing"""

import os
import re
import subprocess

import numpy as np

from mpclk import measure, spice
from mpclk.benches import common, lock

STOP = 700e-9
PRESET_HOLD = 60e-9
# The logic's outputs change this long after the clk_ref edge that closes the loop
CLOSE_DELAY = 50e-12
REF_DELAY = 2e-9
# div_rst is a PWL whose fall waits past any run until the closing moves it
DIVIDER_PARK = 1e-6
SAVE = ("v(clk_ref)", "v(xdut.fb)", "v(early)", "v(late)", "v(xdut.vctrl)", "v(xdut.xtail.bias)",
        "v(xdut.xtail.ctat_gate)", "i(vdd)")
SHOWN = (("vctrl", "v(xdut.vctrl)"), ("bias", "v(xdut.xtail.bias)"), ("ctat_gate", "v(xdut.xtail.ctat_gate)"))

# The shipped synchroniser and lock detector are replayed in Icarus on the flags read at each clk_ref rise (as an
# ideal flop at vdd / 2), not run through d_cosim. Nothing of the logic feeds back into this run, so the replay sees
# what the logic would, and the long transistor transient carries no event-driven bridges to add time points.
REPLAY = ("rtl/mpclk_sync.sv", "rtl/mpclk_lockdet.sv", "tb/lockdet_replay.sv")
REPLAY_LINE = re.compile(r"cycle (\d+) lock_seen ([01]) loss_seen ([01])")
REPLAY_COUNT = re.compile(r"cycles = (\d+)")


def stop_time():
    """STOP, or a shorter end from MPCLK_HOLD_STOP (seconds) for a quick trial."""
    text = os.environ.get("MPCLK_HOLD_STOP")
    if text is None:
        return STOP
    value = float(text)
    if not PRESET_HOLD + 20e-9 <= value <= STOP:
        raise ValueError(f"MPCLK_HOLD_STOP {text} is not from {(PRESET_HOLD + 20e-9) * 1e9:g} to {STOP * 1e9:g} ns")
    return value


def closing(vdd, stop):
    """Control lines that start the reference, hold the preset and close the loop CLOSE_DELAY after a clk_ref rise.

    The run pauses at PRESET_HOLD, waits for clk_ref low and then pauses on its next rise, so the closing edge is
    the first clk_ref rise after PRESET_HOLD. Preset, pfd_rst and div_rst fall and cp_en rises together.
    """
    half = f"{vdd / 2:g}"
    return "\n".join([
        f"alter @vsrc[pulse] = [ 0 {vdd:g} {REF_DELAY:g} 30p 30p {2e-9 - 30e-12:.6g} {1 / lock.FREF:g} ]",
        f"stop when time > {PRESET_HOLD:g}",
        f"tran 1p {stop:.6g} 0 {lock.STEP:.3g} uic",
        "delete all", f"stop when v(clk_ref) < {half}", "resume",
        "delete all", f"stop when v(clk_ref) > {half}", "resume",
        f"meas tran closing_edge when v(clk_ref)={half} rise=1 from={PRESET_HOLD:g}",
        f"let close = closing_edge + {CLOSE_DELAY:g}",
        "let closed = close + 20p",
        f"alter @vprst[pulse] = [ {vdd:g} 0 $&close 20p 20p 1 2 ]",
        f"alter @vpre[pulse] = [ {vdd:g} 0 $&close 20p 20p 1 2 ]",
        f"alter @vcpen[pulse] = [ 0 {vdd:g} $&close 20p 20p 1 2 ]",
        f"alter @vdrst[pwl] = [ 0 {vdd:g} $&close {vdd:g} $&closed 0 ]",
        "print closing_edge close",
        "delete all", "resume",
    ])


def flag_levels(time, level, edges, vdd):
    """A flag read at each edge as the synchroniser's first flop reads it (high above vdd / 2), and its voltages."""
    time, level = measure.check_waveform(time, level, "flag")
    edges = measure.check_edges(edges, least=1, name="clk_ref edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("clk_ref edges outside the flag's waveform")
    values = np.interp(edges, time, level)
    return values > vdd / 2, values


def sample_lines(early, late):
    """The replay's input: cycle number, early and late, one line a cycle."""
    early, late = np.asarray(early), np.asarray(late)
    if early.dtype != bool or late.dtype != bool or early.ndim != 1 or early.shape != late.shape or not early.size:
        raise measure.MeasureError("early and late must be equal, non-empty lists of levels")
    return "".join(f"{cycle} {int(early_bit)} {int(late_bit)}\n"
                   for cycle, (early_bit, late_bit) in enumerate(zip(early, late), start=1))


def read_replay(text, cycles):
    """lock_seen and loss_seen after each of cycles edges, from the replay's output."""
    lock_seen, loss_seen, total = [], [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if found := REPLAY_LINE.fullmatch(line):
            if total is not None or int(found[1]) != len(lock_seen) + 1:
                raise spice.SimulationError(f"replay: cycle line out of order: '{line}'")
            lock_seen.append(found[2] == "1")
            loss_seen.append(found[3] == "1")
        elif found := REPLAY_COUNT.fullmatch(line):
            if total is not None:
                raise spice.SimulationError("replay: two cycle counts")
            total = int(found[1])
        else:
            raise spice.SimulationError(f"replay: unread line '{line}'")
    if total is None or total != cycles or len(lock_seen) != cycles:
        raise spice.SimulationError(f"replay: {len(lock_seen)} cycles shown and a count of {total}, "
                                    f"for {cycles} samples")
    return np.array(lock_seen), np.array(loss_seen)


def replay(folder, early, late):
    """lock_seen and loss_seen after each edge, from the shipped synchroniser and lock detector in Icarus."""
    samples = folder / "flags.txt"
    samples.write_text(sample_lines(early, late))
    compiled = folder / "lockdet_replay.vvp"
    compiled.unlink(missing_ok=True)
    print(f"replaying {len(early)} cycles of flags through the lock detector in Icarus", flush=True)

    # Build, then run on the samples
    sources = [str(spice.ROOT / name) for name in REPLAY]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *sources], capture_output=True,
                           text=True, errors="replace")
    (folder / "replay_build.log").write_text(build.stdout + build.stderr)
    if build.returncode or not compiled.exists():
        raise spice.SimulationError(f"replay: iverilog exited with {build.returncode}; "
                                    f"see {folder / 'replay_build.log'}")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+samples={samples}"], capture_output=True, text=True,
                          errors="replace")
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    if done.returncode or done.stderr.strip():
        raise spice.SimulationError(f"replay: vvp exited with {done.returncode}; see {folder / 'replay.log'}")
    return read_replay(done.stdout, len(early))


def rises(levels):
    """Indices where levels goes from low to high; a high first level counts."""
    levels = np.asarray(levels, dtype=bool)
    return np.flatnonzero(levels & ~np.concatenate(([False], levels[:-1])))


def judge(edges, close, lock_seen, loss_seen, feedback, errors, stop):
    """Print the first lock_seen, every loss_seen and lock_seen fall after it, and the lock figures."""
    spice.figure("initial_error_ps", errors[0] * 1e12)
    locks = np.flatnonzero(lock_seen)
    spice.figure("locked", int(locks.size > 0))
    if not locks.size:
        print(f"lock_seen never rose up to {stop * 1e9:g} ns", flush=True)
        return
    first = locks[0]
    print(f"first lock_seen after the clk_ref rise at {edges[first] * 1e9:.3f} ns, "
          f"{(edges[first] - close) * 1e9:.2f} ns after closing (cycle {first + 1})", flush=True)

    # Count a loss at each rise of loss_seen, as the sequencer's LOCKED state counts one
    losses = first + rises(loss_seen[first:])
    for index in losses:
        span = np.flatnonzero(~loss_seen[index:])
        cycles = span[0] if span.size else len(edges) - index
        print(f"loss_seen after the clk_ref rise at {edges[index] * 1e9:.3f} ns, {(edges[index] - close) * 1e9:.2f} ns "
              f"after closing, for {cycles} cycles", flush=True)
    for index in first + rises(~lock_seen[first:]):
        print(f"lock_seen fell after the clk_ref rise at {edges[index] * 1e9:.3f} ns", flush=True)
    if not losses.size:
        print(f"no loss of lock after the first lock up to STOP ({stop * 1e9:g} ns)", flush=True)
    spice.figure("first_lock_ns", (edges[first] - close) * 1e9)
    spice.figure("losses_after_lock", losses.size)
    # Take every cycle from the edge that raised lock_seen, each fb edge by the clk_ref rise it pairs with
    held = feedback - errors > edges[first] - 1e-12
    if held.any():
        spice.figure("peak_error_after_lock_ps", np.max(np.abs(errors[held])) * 1e12)
    else:
        print("no fb edge after the first lock, so no peak error after it", flush=True)


def run(bench):
    vdd, stop = bench.vdd, stop_time()
    print(f"run to {stop * 1e9:g} ns" + ("" if stop == STOP else " (shortened by MPCLK_HOLD_STOP)"), flush=True)

    # Preset the band by the search's own rule
    code = common.search_band(bench, lock.N * lock.FREF)
    print(f"preset band {code}", flush=True)

    # Hold the preset, then close the loop on a clk_ref edge as the sequencer does
    point = common.operating_point(bench, code)
    deck = common.top_deck(bench, code, stop, preset=True, cp_enable=False, release={"pfd": None, "div": DIVIDER_PARK},
                           save=SAVE, step=lock.STEP, point=point, sequenced=True, analysis=closing(vdd, stop))
    result = bench.run("hold", deck, stop=stop, parents=common.PARENTS)
    waves, closing_edge, close = result.waves, result.meas.get("closing_edge"), result.meas.get("close")
    if closing_edge is None or close is None:
        raise spice.SimulationError("the run did not report its closing edge")
    time = waves["time"]
    refs = measure.crossings(time, waves["v(clk_ref)"], vdd / 2, "rise", least=2, name="clk_ref")
    later = refs[refs > PRESET_HOLD]
    if not later.size or abs(later[0] - closing_edge) > 1e-12:
        raise spice.SimulationError(f"the closing edge at {closing_edge * 1e9:.4f} ns is not the first clk_ref rise "
                                    f"after {PRESET_HOLD * 1e9:g} ns")
    print(f"loop closed at {close * 1e9:.3f} ns, {(close - closing_edge) * 1e12:.1f} ps after the clk_ref rise",
          flush=True)

    # Read the flags at every clk_ref rise after closing
    edges = refs[refs > close]
    early, early_volts = flag_levels(time, waves["v(early)"], edges, vdd)
    late, late_volts = flag_levels(time, waves["v(late)"], edges, vdd)
    # Name any flag caught mid-swing, which the real synchroniser could read either way
    swinging = (np.abs(early_volts - vdd / 2) < 0.4 * vdd) | (np.abs(late_volts - vdd / 2) < 0.4 * vdd)
    for index in np.flatnonzero(swinging):
        print(f"flag mid-swing at the clk_ref rise at {edges[index] * 1e9:.3f} ns: early {early_volts[index] * 1e3:.0f} "
              f"mV, late {late_volts[index] * 1e3:.0f} mV, read as {int(early[index])} {int(late[index])}", flush=True)
    lock_seen, loss_seen = replay(bench.folder, early, late)

    # Pair each fb edge with its cycle
    feedback, errors = lock.phase_errors(waves, vdd, start=close, least=2)
    cycle_errors = {}
    for fb_edge, error in zip(feedback, errors):
        index = int(np.argmin(np.abs(edges - (fb_edge - error))))
        if abs(edges[index] - (fb_edge - error)) > 1e-12:
            raise measure.MeasureError(f"the fb edge at {fb_edge * 1e9:.3f} ns pairs with no clk_ref rise "
                                       "after closing")
        cycle_errors.setdefault(index, []).append(error)

    # Show every cycle, its levels averaged over the cycle
    means = [lock.cycle_means(time, waves[name], edges)[1] for _, name in SHOWN]
    print(f"{'cycle':>5} {'t_ns':>9} {'error_ps':>9} {'early':>5} {'late':>5} {'lock_seen':>9} {'loss_seen':>9} "
          + " ".join(f"{label + '_mv':>11}" for label, _ in SHOWN), flush=True)
    for index in range(len(edges) - 1):
        shown = ",".join(f"{error * 1e12:.1f}" for error in cycle_errors.get(index, [])) or "none"
        print(f"{index + 1:5d} {edges[index] * 1e9:9.3f} {shown:>9} {int(early[index]):5d} {int(late[index]):5d} "
              f"{int(lock_seen[index]):9d} {int(loss_seen[index]):9d} "
              + " ".join(f"{levels[index] * 1e3:11.2f}" for levels in means), flush=True)

    # Judge lock on the detector's outputs
    print(f"initial phase error {errors[0] * 1e12:.1f} ps", flush=True)
    spice.figure("band", code)
    judge(edges, close, lock_seen, loss_seen, feedback, errors, stop)

if __name__ == "__main__":
    spice.main(run)
