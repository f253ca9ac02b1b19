"""Oscillator drift over temperature at fixed band and control voltage, and the hold of lock"""

import os
import subprocess
from pathlib import Path

import numpy as np

from mpclk import measure, spice
from mpclk.benches.common import BIAS_GUESS, RING_GUESS, TRIM_RESET, trim_nets, wire_loads
from mpclk.benches.slots import EDGE, SETTLE, SLOT, ring_edges, slot_frequency

TEMPS = (-40, 25, 125)
TARGETS = (2.5e9, 3.25e9)
# The divider's start offset can make a trial read slow up to 0.9% above the target.
SEARCH_BIAS = 0.009
TABLE = (0, 16, 32, 48, 64, 80, 96, 112, 127)
WINDOW_LOW, WINDOW_HIGH = 0.15, 0.50
# The first slot waits for the ring to start and its tail to settle.
START = 3.0e-9
# Each temperature has one transient, paused after each group of slots while the bench picks the next. A slot's
# band and vctrl change GAP after the previous slot's span ends, so that the pause (at the first time point past
# that span, at most one step later) always comes before the change.
GAP = 10e-12
PITCH = SLOT + GAP
# The transient's own stop time lies beyond any sequence of slots: the bench ends each run once its slots are done.
LAST = 500e-9
# The step rule of a frequency figure
LEAST_POINTS = 50
# A run that stalls (timestep too small) is repeated at half the step, and one whose operating point fails is
# repeated with a looser voltage tolerance, then with the bias enable as its only nodeset, as the osc bench has it.
# The ring nodeset sent the operating point of bands 4 and 12 at ff and -40 C into a failed gmin stepping.
# A repeat replays the whole sequence of slots so far from the start, as does a run whose fastest slot held fewer
# than LEAST_POINTS time points a cycle, at a step shortened to suit. Each attempt first repeats a failed
# operating point from the same nodesets moved by -3% and +3% (spice.GUESS_SCALES), so one temperature takes at
# most twelve starts.
RING_NODESET = f".nodeset {RING_GUESS} {BIAS_GUESS}"
ENABLE_NODESET = f".nodeset {BIAS_GUESS}"
ATTEMPTS = ((4e-12, "", RING_NODESET), (2e-12, "", RING_NODESET), (2e-12, " vntol=1e-4", RING_NODESET),
            (2e-12, "", ENABLE_NODESET))
SPINE = 25e-15
PARENTS = ("analog/ring.sp", "analog/divider.sp")
# The top's own wire loads on the nets this deck shares with it, the ring nodes among them
WIRED = ("iref_band", "iref_cp", "vmid", "vring", *(f"r{k}" for k in range(8)))
RING = " ".join(f"v(r{phase})" for phase in range(8))
MARK = "@@drift-done@@"


def circuit(vdd):
    """Bias, tail, ring and the eight loaded phase buffers, without sources for band and vctrl."""
    lines = ["* supply and bias", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "xbias en iref_band iref_cp vmid vdd 0 bias",
             "* stand-in for the pump's reference diode",
             "Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4", "",
             "* tail, ring and phase buffers at mid-scale trim",
             "xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid 0 vring vdd 0 vcotail",
             "xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring",
             "* wire loads of the top", wire_loads(WIRED)]
    for phase in range(8):
        lines.append(f"xbuf{phase} r{phase} {trim_nets(TRIM_RESET)} ph{phase} vdd 0 phbuf")
        lines.append(f"Cspine{phase} ph{phase} 0 {{{SPINE * 1e15:g}f*cscale}}")
        lines.append(f"xdivload{phase} ph{phase} vdd 0 divload")
    return "\n".join(lines)


def slot_start(index):
    return START + index * PITCH


def corners(levels):
    """PWL corner values holding each slot's level from its start, with EDGE transitions."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = slot_start(index)
            points += [(at, levels[index - 1]), (at + EDGE, levels[index])]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def source_levels(vdd, order):
    """Levels of each band bit and of vctrl, slot by slot, by source name."""
    levels = {f"vband{bit}": [vdd if code >> bit & 1 else 0.0 for code, _ in order] for bit in range(7)}
    levels["vctrl"] = [level for _, level in order]
    return levels


def slot_deck(vdd, temp, order, options, nodeset=RING_NODESET):
    """The circuit at one temperature with sources for the slots known so far; the run itself is sent by pipe."""
    lines = [circuit(vdd), "", "* band bits and control voltage as the logic and filter would hold them"]
    levels = source_levels(vdd, order)
    for bit in range(6, -1, -1):
        lines.append(f"Vband{bit} band{bit} 0 pwl({corners(levels[f'vband{bit}'])})")
    lines.append(f"Vctrl vctrl 0 pwl({corners(levels['vctrl'])})")

    # Lead the operating point off the ring's balance point
    lines += ["", nodeset, f".temp {temp}", ".options method=trap" + options, f".save {RING}"]
    return "\n".join(lines)


def sequence(pairs, level):
    """(code, level) slots, those at the present level first, then by level; the first slot after each change of
    level is run twice, since the fine path is still moving through it, and the later reading is the one kept."""
    order = sorted(pairs, key=lambda pair: (pair[1] != level, pair[1], pair[0]))
    slots = []
    for pair in order:
        slots.append(pair)
        if level is not None and pair[1] != level:
            slots.append(pair)
        level = pair[1]
    return slots


def slot_points(time, start, frequency):
    """Time points a ring cycle inside one slot's measuring span."""
    inside = np.count_nonzero((time > start + SETTLE) & (time < start + SLOT))
    return inside / ((SLOT - SETTLE) * frequency)


def shorter(step, frequency):
    """Factor on step that gives a slot at this frequency LEAST_POINTS time points a cycle, with 2% to spare."""
    return 1 / (LEAST_POINTS * 1.02 * frequency * step)


class Stalled(RuntimeError):
    """A run that stopped or found no operating point; the transient repeats it with the next attempt."""


class Transient:
    """One transient at one temperature, held by ngspice in pipe mode and paused between groups of slots."""

    def __init__(self, bench, temp):
        self.bench, self.temp, self.name = bench, temp, f"drift_{label(temp)}"
        self.order, self.points, self.process = [], [], None
        self.attempt, self.restarts, self.scale = 0, 0, 1.0
        self.deck, self.raw = bench.folder / f"{self.name}.sp", bench.folder / f"{self.name}.raw"
        self.log = bench.folder / f"{self.name}.log"

    def extend(self, pairs):
        """Run the slots for pairs after those already run; frequencies of every slot of the sequence, in order."""
        self.order += sequence(pairs, self.order[-1][1] if self.order else None)
        while True:
            try:
                if self.process is None:
                    self.start()
                else:
                    self.resume()
                frequencies = self.read()
            except Stalled as error:
                if self.attempt == len(ATTEMPTS) - 1:
                    self.close()
                    raise spice.SimulationError(f"{self.name}: {error}; see {self.log}") from None
                self.attempt += 1
                step, options, nodeset = ATTEMPTS[self.attempt]
                # Say it plainly: the sign-off tool reads ngspice's own words in this output as a failure.
                self.restart(f"stalled (its log keeps the cause), repeated from the start at a "
                             f"{self.step() * 1e12:.3g} ps step{options} with {nodeset}")
                continue
            least = min(self.points)
            if least >= LEAST_POINTS:
                return frequencies
            fastest = self.points.index(least)
            self.scale = min(self.scale, shorter(ATTEMPTS[self.attempt][0], frequencies[fastest]))
            self.restart(f"ran {least:.1f} points a cycle at band {self.order[fastest][0]}, repeated from the start "
                         f"at a {self.step() * 1e12:.3g} ps step")

    def step(self):
        """This attempt's step, rounded down to 0.01 ps."""
        return np.floor(ATTEMPTS[self.attempt][0] * self.scale * 1e14 + 1e-6) / 1e14

    def restart(self, reason):
        self.close()
        self.log.rename(self.log.with_suffix(f".try{self.restarts}.log"))
        self.restarts += 1
        print(f"  {self.name} {reason}", flush=True)

    def start(self):
        _, options, nodeset = ATTEMPTS[self.attempt]
        step = self.step()
        body = slot_deck(self.bench.vdd, self.temp, self.order, options, nodeset)
        lines = [f"* {self.name} at {self.bench.corner}", f'.include "{self.bench.header}"',
                 f'.include "{self.bench.netlist}"', *(f'.include "{spice.ROOT / parent}"' for parent in PARENTS)]
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        environment.setdefault("SPICE_USERINIT_DIR", str(spice.ROOT))
        for guess, scale in enumerate(spice.GUESS_SCALES):
            text = spice.moved_nodesets(body, scale) if guess else body
            self.deck.write_text("\n".join(lines) + "\n" + text + "\n.end\n")
            self.log.write_text("")
            self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.bench.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, errors="replace", bufsize=1)
            print(f"{self.name}: ngspice at {self.bench.corner}, {self.temp} C, {step * 1e12:.3g} ps step", flush=True)
            output = self.send([f"stop when time > {self.end():.6g}", f"tran {step:.4g} {LAST:.6g} 0 {step:.4g}"],
                               check=False)
            if not spice.OP_FAILED.search(output):
                self.check(output)
                break
            self.close()
            self.log.rename(self.log.with_suffix(f".guess{guess}.log"))
            print(f"  {self.name}: no starting point found (log in {self.name}.guess{guess}.log), repeated with the "
                  f"nodesets moved", flush=True)
        else:
            raise Stalled("no operating point")

    def resume(self):
        """Set the sources for the new slots, and run on to the end of the last."""
        commands = [f"alter @{name}[pwl] = [ {corners(levels)} ]"
                    for name, levels in source_levels(self.bench.vdd, self.order).items()]
        self.send(commands + ["delete all", f"stop when time > {self.end():.6g}", "resume"])

    def end(self):
        return slot_start(len(self.order) - 1) + SLOT

    def send(self, commands, check=True):
        """Send commands and return ngspice's output up to the mark that follows them."""
        if self.process.poll() is not None:
            raise Stalled(f"ngspice exited with {self.process.returncode}")
        self.process.stdin.write("\n".join(commands) + f"\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while (line := self.process.stdout.readline()) and line.strip() != MARK:
            lines.append(line)
        output = "".join(lines)
        with self.log.open("a") as log:
            log.write(output)
        if not line:
            raise Stalled(f"ngspice exited with {self.process.wait()}")
        if check:
            self.check(output)
        return output

    @staticmethod
    def check(output):
        if errors := [match.group(0) for match in spice.ERRORS.finditer(output)]:
            raise Stalled(f"ngspice said '{errors[0].strip()}'")

    def read(self):
        """Frequencies of every slot so far, from the ring edges of the whole run, and each slot's points a cycle."""
        self.raw.unlink(missing_ok=True)
        self.send([f"write {self.raw} {RING}"])
        waves = spice.read_raw(self.raw, least=2)
        end = self.end()
        if waves["time"][-1] < end:
            raise Stalled(f"the transient stopped at {waves['time'][-1]:.6g} s, short of {end:.6g} s")
        edges = ring_edges(waves)
        frequencies = [slot_frequency(edges, slot_start(index)) for index in range(len(self.order))]
        self.points = [slot_points(waves["time"], slot_start(index), frequency)
                       for index, frequency in enumerate(frequencies)]
        return frequencies

    def write_whole(self):
        """The whole sequence as one batch deck beside the run, for a hand rerun without the pauses."""
        step, options, nodeset = self.step(), ATTEMPTS[self.attempt][1], ATTEMPTS[self.attempt][2]
        text = self.deck.read_text().replace(".end\n", "").rsplit("* supply and bias", 1)[0]
        text += slot_deck(self.bench.vdd, self.temp, self.order, options, nodeset)
        text += f"\n.control\ntran {step:.4g} {self.end():.6g} 0 {step:.4g}\nwrite {self.name}.whole.raw {RING}\n.endc\n.end\n"
        self.deck.with_suffix(".whole.sp").write_text(text)

    def close(self):
        if self.process is not None:
            # A run that has ended may have closed its end of the pipe already
            try:
                if self.process.poll() is None:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
            self.process = None


class Table:
    """Frequencies by (temperature, band, vctrl), filled by one paused transient a temperature."""

    def __init__(self, bench, vmid):
        self.bench, self.vmid, self.known = bench, vmid, {}
        self.transients = {temp: Transient(bench, temp) for temp in TEMPS}

    def fill(self, wanted):
        """Simulate every (temp, band, vctrl) in wanted that is not known yet, as the next slots of each temperature."""
        for temp in TEMPS:
            pairs = {(code, level) for at, code, level in wanted if at == temp and (at, code, level) not in self.known}
            if not pairs:
                continue
            transient = self.transients[temp]
            # Start a new run at the shortest step that another temperature needed
            if not transient.order:
                transient.scale = min(other.scale for other in self.transients.values())
            print(f"{transient.name}: {len(pairs)} more slots at {temp} C", flush=True)
            frequencies = transient.extend(pairs)
            # A repeated slot's later reading overwrites the first; a repeated run's readings overwrite the former
            for (code, level), frequency in zip(transient.order, frequencies):
                self.known[(temp, code, level)] = frequency
            print(f"  cpu so far {self.cpu_min():.2f} min", flush=True)

    def restarts(self):
        return sum(transient.restarts for transient in self.transients.values())

    def cpu_min(self):
        """CPU of the finished ngspice runs and of those still paused."""
        live = 0.0
        for transient in self.transients.values():
            if transient.process is not None:
                fields = Path(f"/proc/{transient.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
                live += (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        return self.bench.cpu_min() + live / 60

    def close(self):
        for transient in self.transients.values():
            transient.close()
            if transient.order:
                transient.write_whole()

    def __getitem__(self, key):
        return self.known[key]


def searches(table):
    """Binary search from the MSB at vmid, a trial bit kept when the ring reads slow.

    Every search takes its bits in step with the others, so that each bit adds one group of slots a temperature.
    """
    cases = [(target, temp, target * (1 + bias)) for target in TARGETS for temp in TEMPS for bias in (0, SEARCH_BIAS)]
    codes = {case: 0 for case in cases}
    for bit in reversed(range(7)):
        table.fill({(case[1], codes[case] | 1 << bit, table.vmid) for case in cases})
        for case in cases:
            _, temp, threshold = case
            trial = codes[case] | 1 << bit
            if table[(temp, trial, table.vmid)] < threshold:
                codes[case] = trial
    return codes


def hold_voltage(levels, frequencies, target):
    """vctrl that gives target, linear between the points and extended beyond the ends."""
    levels, frequencies = np.asarray(levels), np.asarray(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError(f"frequency does not rise with vctrl: {frequencies / 1e9} GHz")
    segment = int(np.clip(np.searchsorted(frequencies, target) - 1, 0, len(levels) - 2))
    slope = (frequencies[segment + 1] - frequencies[segment]) / (levels[segment + 1] - levels[segment])
    return levels[segment] + (target - frequencies[segment]) / slope


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def bias_levels(bench):
    """vmid and the reference currents of the bias at each temperature, from operating points."""
    body = "\n".join(["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "xbias en iref_band iref_cp vmid vdd 0 bias",
                      "Vmeter_cp cp_diode iref_cp 0", "Vmeter_band band_diode iref_band 0",
                      "Ncpdiode cp_diode cp_diode vdd vdd pmos_lvt l=40n nfin=4",
                      "Nbanddiode band_diode band_diode vdd vdd pmos_lvt l=40n nfin=120",
                      ".control"]
                     + [line for temp in TEMPS for line in (
                         f"option temp={temp}", "op",
                         f"let vmid_{label(temp)} = v(vmid)", f"let icp_{label(temp)} = i(vmeter_cp)",
                         f"let iband_{label(temp)} = i(vmeter_band)",
                         f"print vmid_{label(temp)} icp_{label(temp)} iband_{label(temp)}")]
                     + [".endc"])
    meas = bench.run("bias_levels", body).meas
    return {temp: (meas[f"vmid_{label(temp)}"], meas[f"icp_{label(temp)}"], meas[f"iband_{label(temp)}"]) for temp in TEMPS}


def find_bands(table, vmid):
    """Table, searches and the found bands across the window at every temperature.

    A temperature whose run was repeated has new readings, so the searches are taken again from them until a pass
    repeats no run; slots already known are not run again.
    """
    while True:
        restarts = table.restarts()
        table.fill({(temp, code, vmid) for temp in TEMPS for code in TABLE})
        found = searches(table)
        bands = sorted(set(found.values()))
        table.fill({(temp, code, level) for temp in TEMPS for code in bands for level in (WINDOW_LOW, vmid, WINDOW_HIGH)})
        if table.restarts() == restarts:
            return found


def run(bench):
    # Read the bias at each temperature
    levels = bias_levels(bench)
    for temp in TEMPS:
        vmid, icp, iband = levels[temp]
        print(f"{temp:4d} C: vmid {vmid:.4f} V, iref_cp {icp * 1e6:.2f} uA, iref_band {iband * 1e6:.2f} uA", flush=True)
    # Hold vctrl at vmid's 25 C value, so that band and vctrl stay fixed over temperature
    vmid = round(levels[25][0], 4)
    print(f"vctrl held at vmid = {vmid} V (25 C) at every temperature", flush=True)

    # Every sixteenth band at vmid, bands by the search's own rule with and without the start bias, and the found
    # bands across the window
    table = Table(bench, vmid)
    try:
        found = find_bands(table, vmid)
    finally:
        table.close()
    for (target, temp, threshold), code in sorted(found.items()):
        print(f"search for {target / 1e9:.2f} GHz at {temp} C, slow below {threshold / 1e9:.4f} GHz: band {code}",
              flush=True)

    # Step rule
    for temp, transient in table.transients.items():
        least = min(range(len(transient.order)), key=lambda index: transient.points[index])
        code, level = transient.order[least]
        print(f"{temp} C: {len(transient.order)} slots in one transient to {transient.end() * 1e9:.2f} ns, least "
              f"{transient.points[least]:.1f} points a cycle (band {code}, vctrl {level:g} V)", flush=True)
        if transient.points[least] < LEAST_POINTS:
            raise spice.SimulationError(f"{transient.points[least]:.1f} points a cycle at band {code}, {temp} C, "
                                        f"under {LEAST_POINTS}")

    # Drift from 25 C at fixed band and vctrl
    drifts = []
    for code in sorted(set(TABLE) | set(found.values())):
        base = table[(25, code, vmid)]
        for temp in (-40, 125):
            drift = (table[(temp, code, vmid)] / base - 1) * 100
            drifts.append((drift, f"band {code} at {temp} C"))
        print(f"band {code:3d}: " + ", ".join(f"{table[(temp, code, vmid)] / 1e9:.4f}" for temp in TEMPS)
              + " GHz at -40, 25, 125 C", flush=True)
    rise, rise_at = measure.worst(drifts, "max")
    fall, fall_at = measure.worst(drifts, "min")
    print(f"largest rise {rise:.3f} % ({rise_at}), largest fall {fall:.3f} % ({fall_at})", flush=True)

    # Hold each output frequency from the band found at one temperature at the others
    margins = []
    for (target, search_temp, threshold), code in sorted(found.items()):
        for temp in TEMPS:
            if temp == search_temp:
                continue
            window = (WINDOW_LOW, vmid, WINDOW_HIGH)
            voltage = hold_voltage(window, [table[(temp, code, level)] for level in window], target)
            margin = min(voltage - WINDOW_LOW, WINDOW_HIGH - voltage) * 1e3
            margins.append((margin, f"{target / 1e9:.2f} GHz, band {code} from {search_temp} C, held at {temp} C"))
            print(f"{target / 1e9:.2f} GHz, band {code} found at {search_temp} C (slow below "
                  f"{threshold / 1e9:.4f}): vctrl {voltage:.4f} V at {temp} C, margin {margin:.1f} mV", flush=True)
    margin, margin_at = measure.worst(margins, "min")
    print(f"least hold margin {margin:.1f} mV ({margin_at})", flush=True)

    spice.figure("tdrift_max_pct", rise)
    spice.figure("tdrift_min_pct", fall)
    spice.figure("hold_margin_mv", margin)
    spice.figure("vmid_v", levels[25][0])


if __name__ == "__main__":
    spice.main(run)
