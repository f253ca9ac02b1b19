"""Detector flags and reset pulse in lock and at an offset"""

import numpy as np

from mpclk import measure, spice

PERIOD = 4e-9
FIRST_EDGE = 1e-9
TW = 40e-12
LOCK_CYCLES = 5
OFFSET_CYCLES = 2
SEARCH_STEPS = 4
# Delay from the fb clock to fb, less the delay from the source to ref, at tt; the first run corrects it
NOMINAL_SKEW = 39e-12
SAVED = "v(ref) v(fb) v(up) v(dn) v(late) v(early)"


def inverter_load(name, node, fins):
    """A logic input pin as an inverter of that size, its output on a wire load.

    A bare drain node is so fast that the time steps stall on it, so each output carries {cwire}.
    """
    return "\n".join([f"N{name}_n {name} {node} 0 0 nmos_rvt l=20n nfin={fins}",
                      f"N{name}_p {name} {node} vdd vdd pmos_rvt l=20n nfin={fins}",
                      f"C{name} {name} 0 {{cwire}}"])


# Logic clock pins on ref, and the synchroniser's data pins on the flags
LOGIC_LOADS = "\n".join([*(inverter_load(f"logic{k}", "ref", 2) for k in range(1, 5)),
                         inverter_load("late_sync", "late", 3), inverter_load("early_sync", "early", 3)])


def fixture(offsets, skew, step=5e-12):
    """The detector between its reference path, its fb flip-flop and its loads, for one offset per cycle.

    Cycle k has its ref edge at FIRST_EDGE + k PERIOD and its fb edge offsets[k] later (fb late for a
    positive offset). The fb flip-flop toggles, so its clock has one edge at mid-cycle and one at the fb edge.
    """
    clock = ["0 0"]
    for cycle, offset in enumerate(offsets):
        edges = [FIRST_EDGE + cycle * PERIOD + offset - skew]
        if cycle:
            edges.insert(0, edges[0] - offset - PERIOD / 2)
        for edge in edges:
            clock += [f"{edge:.6e} 0", f"{edge + 20e-12:.6e} {{vdd}}",
                      f"{edge + 500e-12:.6e} {{vdd}}", f"{edge + 520e-12:.6e} 0"]
    return f"""
.options klu

* supply and the 50 ohm reference source with a 20 fF pad
Vdd vdd 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} 30p 30p {PERIOD / 2 - 30e-12:.6e} {PERIOD:.6e})
Rsrc src ref_in 50
Cpad ref_in 0 20f
Xrefbuf ref_in ref vdd 0 refbuf

* fb from a toggling flip-flop like the divider's retiming one, started with fb low
Vclock fb_clock 0 pwl({" ".join(clock)})
Vset fb_setn 0 pwl(0 0 300p 0 500p {{vdd}})
Xfb_flop fb_clock fb vdd fb_setn fb vdd 0 dffr

* detector
Vrst rst 0 0
Xpfd ref fb rst up upb dn dnb early late vdd 0 pfd

* pump load, its reference sunk by an NMOS mirror of 20 uA/rscale
Ibias vdd bias_gate {{20u/rscale}}
Nbias_diode bias_gate bias_gate 0 0 nmos_lvt l=40n nfin=4
Nbias_sink iref bias_gate 0 0 nmos_lvt l=40n nfin=4
Vcp vcp 0 0.3
Xcp up upb dn dnb vdd iref vcp vdd 0 cp

* logic clock pins, flag synchroniser inputs and 2 fF of routing on ref
* Each clock pin is a flip-flop's 2-fin clock inverter, and each flag loads one 3-fin data pin.
Cref_route ref 0 2f
{LOGIC_LOADS}

* End a third of a step past the stop. When every step is the largest one, ngspice otherwise reaches the stop
* with a last step of rounding size and fails it as too small.
.control
save {SAVED}
tran {step:.3e} {stop(offsets) + step / 3:.6e} uic
write {{raw}} {SAVED}
.endc
"""


def stop(offsets):
    return FIRST_EDGE + (len(offsets) - 1) * PERIOD + PERIOD / 2


def simulate(bench, name, offsets, skew):
    # Retry a run that stalls with a 2 ps and then a 1 ps step
    # A flag flip-flop sampling right at its threshold during the search can stall Newton at one step size.
    for step in (5e-12, 2e-12, 1e-12):
        try:
            result = bench.run(name, fixture(offsets, skew, step=step), stop=stop(offsets))
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == 1e-12:
                raise
            print(f"{name}: the time step collapsed, so the run is repeated with a smaller step", flush=True)
    half = bench.vdd / 2
    waves = {key: result[f"v({key})"] for key in ("ref", "fb", "up", "dn", "late", "early")}
    time = result["time"]

    # Edges of each cycle at the detector's pins
    # Skip the first 500 ps, while the fb flip-flop is held set and the uic start can still cross half supply
    ref = measure.crossings(time, waves["ref"], half, "rise", least=len(offsets), name="ref")
    fb = measure.crossings(time, waves["fb"], half, "rise", least=len(offsets), name="fb")
    ref, fb = ref[ref > 500e-12], fb[fb > 500e-12]
    if len(ref) != len(offsets) or len(fb) != len(offsets):
        raise spice.SimulationError(f"{name}: {len(ref)} ref and {len(fb)} fb edges for {len(offsets)} cycles")

    # Flags as the logic reads them, halfway to the next edge
    cycles = []
    for k, edge in enumerate(ref):
        at = edge + PERIOD / 2
        flags = {key: float(np.interp(at, time, waves[key])) > half for key in ("late", "early")}
        cycles.append({"ref": edge, "offset": fb[k] - edge, **flags})
    return cycles, time, waves


def pulse_widths(time, wave, starts, half, name):
    """Width of the first pulse after each start, at half supply."""
    rises = measure.crossings(time, wave, half, "rise", name=name)
    falls = measure.crossings(time, wave, half, "fall", name=name)
    widths = []
    for start in starts:
        rise = rises[(rises > start - 100e-12) & (rises < start + PERIOD / 2)]
        if not rise.size:
            raise measure.MeasureError(f"{name}: no pulse after {start:.4e} s")
        fall = falls[falls > rise[0]]
        if not fall.size:
            raise measure.MeasureError(f"{name}: pulse at {rise[0]:.4e} s does not end")
        widths.append(fall[0] - rise[0])
    return np.array(widths), rises


def search(bench, skew, brackets):
    """Least offset that sets each flag, by bisection between an offset that did not and one that did.

    One run tries both flags, late in its second cycle and early in its third. A bracket whose upper end
    was only a guess fails when no trial sets the flag.
    """
    confirmed = {flag: low == 0.0 for flag, (low, high) in brackets.items()}
    for step in range(SEARCH_STEPS):
        trials = {flag: (low + high) / 2 for flag, (low, high) in brackets.items()}
        cycles, _, _ = simulate(bench, f"search{step}", [0.0, trials["late"], -trials["early"]], skew)
        for flag, cycle, sign in (("late", cycles[1], 1), ("early", cycles[2], -1)):
            measured = sign * cycle["offset"]
            low, high = brackets[flag]
            print(f"{flag} search: offset {measured * 1e12:.1f} ps, flag {'set' if cycle[flag] else 'clear'}",
                  flush=True)
            if cycle[flag]:
                brackets[flag] = (low, measured)
                confirmed[flag] = True
            else:
                brackets[flag] = (measured, high)
    for flag, (low, high) in brackets.items():
        if not confirmed[flag]:
            raise measure.MeasureError(f"{flag} was never set up to {high * 1e12:.0f} ps")
    return {flag: high for flag, (low, high) in brackets.items()}


def pfd_bench(bench):
    half = bench.vdd / 2

    # Align fb with ref at the pins
    print("calibrating the fb path", flush=True)
    cycles, _, _ = simulate(bench, "calibrate", [0.0, 0.0], NOMINAL_SKEW)
    skew = NOMINAL_SKEW + cycles[1]["offset"]
    print(f"fb skew {skew * 1e12:.1f} ps", flush=True)

    # Lock, then fb late and early by Tw + 10 ps
    offset = TW + 10e-12
    offsets = [0.0] * (1 + LOCK_CYCLES) + [offset] * OFFSET_CYCLES + [-offset] * OFFSET_CYCLES
    print(f"lock for {LOCK_CYCLES} cycles, then fb {offset * 1e12:.0f} ps late and early", flush=True)
    cycles, time, waves = simulate(bench, "lock", offsets, skew)
    lock = cycles[1:1 + LOCK_CYCLES]
    late = cycles[1 + LOCK_CYCLES:1 + LOCK_CYCLES + OFFSET_CYCLES]
    early = cycles[1 + LOCK_CYCLES + OFFSET_CYCLES:]

    false_flags = sum(cycle["late"] or cycle["early"] for cycle in lock)
    missed_flags = sum(not cycle["late"] for cycle in late) + sum(not cycle["early"] for cycle in early)
    wrong_flags = sum(cycle["early"] for cycle in late) + sum(cycle["late"] for cycle in early)
    lock_offset = max(abs(cycle["offset"]) for cycle in lock)

    # Reset overlap in lock
    starts = [cycle["ref"] for cycle in lock]
    up_widths, up_rises = pulse_widths(time, waves["up"], starts, half, "up")
    dn_widths, dn_rises = pulse_widths(time, waves["dn"], starts, half, "dn")
    skews = [abs(up_rises[up_rises > start - 100e-12][0] - dn_rises[dn_rises > start - 100e-12][0])
             for start in starts]
    pulse = max(up_widths.max(), dn_widths.max())

    # Flag thresholds, each side between lock and the offset that set it
    brackets = {}
    for flag, sign, sided in (("late", 1, late), ("early", -1, early)):
        if all(cycle[flag] for cycle in sided):
            brackets[flag] = (0.0, min(sign * cycle["offset"] for cycle in sided))
        else:
            brackets[flag] = (max(sign * cycle["offset"] for cycle in sided), 2 * offset)
    thresholds = search(bench, skew, brackets)
    window = max(thresholds.values())

    spice.figure("pulse_ps", pulse * 1e12)
    spice.figure("pulse_min_ps", min(up_widths.min(), dn_widths.min()) * 1e12)
    spice.figure("lock_skew_ps", max(skews) * 1e12)
    spice.figure("lock_offset_ps", lock_offset * 1e12)
    spice.figure("window_ps", window * 1e12)
    spice.figure("window_late_ps", thresholds["late"] * 1e12)
    spice.figure("window_early_ps", thresholds["early"] * 1e12)
    spice.figure("false_flags", false_flags)
    spice.figure("missed_flags", missed_flags)
    spice.figure("wrong_flags", wrong_flags)


if __name__ == "__main__":
    spice.main(pfd_bench)
