"""Duty detector thresholds and hysteresis"""

import os
import subprocess
from typing import NamedTuple

import numpy as np

from mpclk import measure, mismatch, spice

PHASES = 8
CLOCK = 4e-9
EDGE = 30e-12
# The first rising edge comes a quarter cycle after the operating point, and each decision is read a quarter cycle
# after the last edge, while the comparator still holds it.
FIRST_EDGE = CLOCK / 4
# One decision a run, read a quarter cycle after its edge. A held trial of 128 cycles adds the kick that its own
# decisions leave on the averages and the reference. Measured at tt on the nominal detector of commit eca8a07 (phase 0,
# chop 0, held 0.5 mV above and below the flip for 64 cycles each from the operating point, 5 ps steps over the
# edges): the sampled difference of the two comparator inputs moved by 0.2 uV over the first 48 cycles, the same way in
# both runs, and the two runs differed by at most 0.1 uV at the cycles read (1 to 48). The kick is common to both
# inputs, so the first decision reads what the 128th would, far inside any resolution used here; a detector whose kick
# is not matched needs this measured again. The hold latch starts at the decision of the side approached from, as the
# previous trial leaves it, so its load on the comparator is the one a trial's decisions see.
CYCLES = 1
# Steps above 5 ps fail at the clock edges (timestep too small at node clk), so the clock carries breakpoints 5 ps
# apart over each edge and 120 ps after it, and 100 ps steps elsewhere; a run that still fails is repeated at 5 ps.
EDGE_POINT = 5e-12
EDGE_AFTER = 120e-12
STEP = 100e-12
FINE_STEP = 5e-12
OUTPUT_LOAD = 0.6e-15
# Each run starts from the operating point at the held levels, so the averages and the reference start settled. The
# hold latch is held there by .ic at the previous decision: left free, the operating point puts it on its metastable
# point, from which the transient stops at the first edge.
MARK = "@@dutydet-done@@"
# Phases after the first start from a bracket one resolution wide around the first phase's flip, widened by doubling
# on each side that does not hold until it reaches the span's end.
SPAN = (-0.02, 0.02)
CONFIRM = 2
BENCH_RESOLUTION = 0.1e-3


class Threshold(NamedTuple):
    """Flip levels (V, the phase's mean level less half the supply) approached from below and from above."""
    up: float
    down: float

    @property
    def hysteresis(self):
        return self.up - self.down

    @property
    def centre(self):
        return (self.up + self.down) / 2


# Bisection

def flip(decide, span, resolution, guess=None, name="flip"):
    """Level at which decide(level) turns from False to True inside span, by bisection to resolution.

    With a guess, the search starts from a bracket one resolution wide around it and doubles each side that does not
    hold, up to the span's end. Raises measure.MeasureError where the flip does not lie inside the span or the
    decisions are not monotonic.
    """
    low_end, high_end = float(span[0]), float(span[1])
    if not (np.isfinite(low_end) and np.isfinite(high_end) and low_end < high_end) or not resolution > 0:
        raise measure.MeasureError(f"{name}: span {span} or resolution {resolution} unusable")
    known = {}

    def ask(level):
        level = float(np.clip(level, low_end, high_end))
        if level not in known:
            known[level] = bool(decide(level))
        return known[level]

    if guess is None or not low_end < guess < high_end:
        low, high = low_end, high_end
    else:
        low, high = max(guess - resolution / 2, low_end), min(guess + resolution / 2, high_end)
    width = resolution
    while ask(low):
        if low == low_end:
            raise measure.MeasureError(f"{name}: reads above already at the span's low end {low_end * 1e3:+.3f} mV")
        high, low = low, max(low - width, low_end)
        width *= 2
    width = resolution
    while not ask(high):
        if high == high_end:
            raise measure.MeasureError(f"{name}: reads below still at the span's high end {high_end * 1e3:+.3f} mV")
        low, high = high, min(high + width, high_end)
        width *= 2
    while high - low > resolution:
        middle = (low + high) / 2
        if ask(middle):
            high = middle
        else:
            low = middle
    # Confirm the flip from CONFIRM resolutions either side, where bisection alone would never see a misfire
    ask(low - CONFIRM * resolution)
    ask(high + CONFIRM * resolution)
    levels = sorted(known)
    decisions = [known[level] for level in levels]
    if any(earlier and not later for earlier, later in zip(decisions, decisions[1:])):
        pairs = ", ".join(f"{level * 1e3:+.3f} mV {'above' if known[level] else 'below'}" for level in levels)
        raise measure.MeasureError(f"{name}: decisions are not monotonic ({pairs})")
    return (low + high) / 2


def search(decide, span, resolution, combos, guess=None, name="detector"):
    """Threshold of each (phase, chop) from decide(phase, chop, level, approach), approach -1 from below, +1 from above.

    Without a guess the first combination of each chop state is searched over the whole span; with one (a level, or a
    dict of levels by combination) it starts from there. The others start from the last flip found in the same chop
    state, and the flip from above starts from the flip from below.
    """
    found, last = {}, {}
    for phase, chop in combos:
        start = last.get(chop, guess.get((phase, chop)) if isinstance(guess, dict) else guess)
        label = f"{name} ph{phase} chop {chop}"
        up = flip(lambda level: decide(phase, chop, level, -1), span, resolution, start, f"{label} from below")
        down = flip(lambda level: decide(phase, chop, level, +1), span, resolution, up, f"{label} from above")
        found[(phase, chop)] = Threshold(up, down)
        last[chop] = (up + down) / 2
        print(f"  {label}: up {up * 1e3:+.3f} mV, down {down * 1e3:+.3f} mV, hysteresis {(up - down) * 1e3:+.3f} mV",
              flush=True)
    return found


# ngspice in pipe mode

def clock_pwl(vdd, cycles):
    """Clock PWL with breakpoints over each edge; low until FIRST_EDGE."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * CLOCK
        for edge, start, end in ((rise, 0.0, vdd), (rise + CLOCK / 2, vdd, 0.0)):
            count = int(round((EDGE + EDGE_AFTER) / EDGE_POINT))
            for index in range(count + 1):
                offset = index * EDGE_POINT
                points.append((edge + offset, start + (end - start) * min(offset, EDGE) / EDGE))
    return "pwl(" + " ".join(f"{time:.7g} {value:.6g}" for time, value in points) + ")"


def detector_deck(vdd, cell):
    """The detector alone: each phase, the clock, the selects and chop from sources that the pipe run alters."""
    lines = ["* supply, clock and phases through 50 ohm", "Vdd vdd 0 {vdd}",
             f"Vclk clock 0 {clock_pwl(vdd, CYCLES)}", "Rclock clock clk 50"]
    for k in range(PHASES):
        lines += [f"Vph{k} source{k} 0 dc {{level{k}}}", f"Rph{k} source{k} ph{k} 50"]
    lines += [f"Vsel{bit} sel{bit} 0 dc {{select{bit}}}" for bit in range(3)]
    lines += ["Vchop chop 0 dc {chopped}",
              f"xdd {' '.join(f'ph{k}' for k in range(PHASES))} sel2 sel1 sel0 chop clk out vdd 0 {cell}",
              f"Cout out 0 {{{OUTPUT_LOAD * 1e15:g}f*cscale}}",
              "* hold latch at the previous decision",
              ".ic v(xdd.held)={held} v(xdd.heldbar)={vdd-held}",
              ".options method=trap reltol=1e-3"]
    return "\n".join(lines)


class PipeRun:
    """One ngspice in pipe mode that runs every decision of one detector, each a transient of CYCLES clock cycles
    from the operating point at the held levels."""

    def __init__(self, bench, text, cell, name):
        self.bench, self.name = bench, name
        self.deck, self.log = bench.folder / f"{name}.sp", bench.folder / f"{name}.log"
        self.decisions, self.retries = 0, 0
        bench.folder.mkdir(parents=True, exist_ok=True)
        vdd = bench.vdd
        parameters = {f"level{k}": vdd / 2 for k in range(PHASES)}
        parameters.update({f"select{bit}": 0.0 for bit in range(3)}, chopped=0.0, held=0.0)
        lines = [f"* {name} at {bench.corner}", f'.include "{bench.header}"', f'.include "{bench.netlist}"', text,
                 ".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()),
                 detector_deck(vdd, cell), ".end"]
        self.deck.write_text("\n".join(lines) + "\n")
        self.log.write_text("")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        environment.setdefault("SPICE_USERINIT_DIR", str(spice.ROOT))
        print(f"{name}: ngspice at {bench.corner} in pipe mode", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=bench.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, errors="replace", bufsize=1)
        self.send([], check=True)

    def send(self, commands, check=True):
        if self.process.poll() is not None:
            raise spice.SimulationError(f"{self.name}: ngspice exited with {self.process.returncode}; see {self.log}")
        self.process.stdin.write("\n".join(commands) + f"\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while (line := self.process.stdout.readline()) and line.strip() != MARK:
            lines.append(line)
        output = "".join(lines)
        with self.log.open("a") as log:
            log.write(output)
        if not line:
            raise spice.SimulationError(f"{self.name}: ngspice exited with {self.process.wait()}; see {self.log}")
        if check and (errors := [match.group(0) for match in spice.ERRORS.finditer(output)]):
            raise spice.SimulationError(f"{self.name}: ngspice said '{errors[0].strip()}'; see {self.log}")
        return output

    def decide(self, phase, chop, level, approach):
        """True when the detector, chop undone, reads phase's mean level (vdd/2 + level) above half the supply.

        approach -1 starts the hold latch at the decision 'below', +1 at 'above'.
        """
        vdd = self.bench.vdd
        # out is high when the positive input is above the negative; chop high puts the reference on the positive
        previous = (approach > 0) != bool(chop)
        values = {f"level{k}": vdd / 2 + (level if k == phase else 0.0) for k in range(PHASES)}
        values.update({f"select{bit}": vdd * (phase >> bit & 1) for bit in range(3)}, chopped=vdd * chop,
                      held=vdd if previous else 0.0)
        read = FIRST_EDGE + (CYCLES - 1) * CLOCK + CLOCK / 4
        stop = read + 2 * FINE_STEP
        commands = [f"alterparam {key}={value:.9g}" for key, value in values.items()] + ["reset"]
        self.decisions += 1
        for attempt, step in enumerate((STEP, FINE_STEP)):
            output = self.send(commands + ["destroy all", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                                           f"meas tran decided find v(out) at={read:.6g}"], check=False)
            failed = spice.ERRORS.search(output) or spice.FAILED_MEASURE.search(output) or "decided" not in output
            if not failed:
                break
            if attempt:
                raise spice.SimulationError(f"{self.name}: ph{phase} chop {chop} at {level * 1e3:+.4f} mV failed at "
                                            f"{FINE_STEP * 1e12:g} ps steps too; see {self.log}")
            self.retries += 1
            print(f"  {self.name}: ph{phase} chop {chop} at {level * 1e3:+.4f} mV stopped (its log keeps the cause), "
                  f"repeated at {FINE_STEP * 1e12:g} ps steps", flush=True)
        values = dict(spice.VALUE.findall(output))
        if "decided" not in values:
            raise spice.SimulationError(f"{self.name}: no decision read at {level * 1e3:+.4f} mV; see {self.log}")
        out = float(values["decided"])
        if 0.2 * vdd < out < 0.8 * vdd:
            raise spice.SimulationError(f"{self.name}: out at {out:.3f} V is no decision ({level * 1e3:+.4f} mV)")
        return (out > vdd / 2) != bool(chop)

    def close(self):
        if self.process is not None:
            try:
                if self.process.poll() is None:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
            self.process = None


def all_combos():
    return [(phase, chop) for phase in range(PHASES) for chop in (0, 1)]


def thresholds(bench, text, cell, span, resolution=1e-3, combos=None, guess=None):
    """Flip levels of each (phase, chop) of the detector cell defined in text, with select and chop held.

    span is (low, high) in V of the phase's mean level less half the supply. Returns {(phase, chop): Threshold}.
    Raises spice.SimulationError for a failed run and measure.MeasureError where a flip lies outside the span or the
    decisions are not monotonic.
    """
    combos = list(combos) if combos is not None else all_combos()
    pipe = PipeRun(bench, text, cell, f"thresholds_{cell}")
    try:
        found = search(pipe.decide, span, resolution, combos, guess, cell)
    finally:
        pipe.close()
    print(f"{cell}: {pipe.decisions} decisions, {pipe.retries} repeated at {FINE_STEP * 1e12:g} ps", flush=True)
    return found


# Figures

def offsets(found):
    """Offset left after the chop of each phase: the mean of the two chop states' flip centres (V)."""
    phases = sorted({phase for phase, _ in found})
    missing = [(phase, chop) for phase in phases for chop in (0, 1) if (phase, chop) not in found]
    if missing:
        raise measure.MeasureError(f"no threshold for {missing}")
    return {phase: (found[(phase, 0)].centre + found[(phase, 1)].centre) / 2 for phase in phases}


def worst_figures(results):
    """Worst |offset after the chop| and worst hysteresis (mV) over every circuit and phase, with their labels.

    results maps a circuit's label to its {(phase, chop): Threshold}.
    """
    if not results:
        raise measure.MeasureError("no circuits")
    offset_pairs, hysteresis_pairs = [], []
    for label, found in results.items():
        for phase, value in offsets(found).items():
            offset_pairs.append((value * 1e3, f"{label} ph{phase}"))
        for (phase, chop), threshold in found.items():
            hysteresis_pairs.append((threshold.hysteresis * 1e3, f"{label} ph{phase} chop {chop}"))
    return measure.worst(offset_pairs, "abs"), measure.worst(hysteresis_pairs, "max")


# Bench

def run(bench):
    netlist = bench.netlist.read_text()
    if "dutydet" not in mismatch.definitions(netlist):
        raise spice.SimulationError(f"{bench.netlist}: no subcircuit dutydet")
    results = {}
    nominal = thresholds(bench, "", "dutydet", SPAN, BENCH_RESOLUTION)
    results["nominal"] = nominal
    start = {combo: threshold.up for combo, threshold in nominal.items()}
    for seed in mismatch.SEEDS:
        varied = mismatch.Mismatch(seed, netlist)
        cell = varied.instance("dutydet", "xdd")
        print(varied.summary(), flush=True)
        results[f"seed {seed}"] = thresholds(bench, varied.text(), cell, SPAN, BENCH_RESOLUTION, guess=start)
        print(f"seed {seed}: cpu so far {bench.cpu_min():.2f} min", flush=True)
    (offset, where_offset), (hysteresis, where_hysteresis) = worst_figures(results)
    print(f"largest offset after the chop: {where_offset}; largest hysteresis: {where_hysteresis}", flush=True)
    spice.figure("offset_max_mv", offset)
    spice.figure("hysteresis_max_mv", hysteresis)


if __name__ == "__main__":
    spice.main(run)
