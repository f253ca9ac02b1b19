"""ngspice runs for the command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
    r"no such vector|^Undefined parameter|Unable to open|is not a valid .* line|Too (few|many) parameters|"
    r"could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
# In batch mode ngspice runs a dot analysis by itself after the .control block, so a run there repeats it.
DOT_ANALYSIS = re.compile(r"^\s*\.(tran|op|ac|dc|noise|pz|tf)\b", re.M | re.I)
CONTROL_RUN = re.compile(r"^\s*run\s*$", re.M | re.I)
# An operating point that the solver did not find. Its start is only a guess, so the run is repeated from
# nodesets moved by a few percent, which leaves the circuit and its solution as they are.
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated", re.I)
NODESET_VALUE = re.compile(r"(=\s*)([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
GUESS_SCALES = (1.0, 0.97, 1.03)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    """A run that failed, stopped early or measured nothing. Its results are never used."""


def moved_nodesets(body, scale):
    """body with every numeric value of its .nodeset lines multiplied by scale; other lines unchanged."""
    lines = []
    for line in body.split("\n"):
        if line.lstrip().lower().startswith(".nodeset"):
            line = NODESET_VALUE.sub(lambda match: f"{match[1]}{float(match[2]) * scale:.6g}", line)
        lines.append(line)
    return "\n".join(lines)


class Result:
    def __init__(self, log, meas, waves):
        self.log, self.meas, self.waves = log, meas, waves

    def __getitem__(self, name):
        return self.waves[name.lower()]


def read_raw(path, least=2):
    """Vectors of an ngspice raw file, binary or ASCII, by lower-case name. Complex data is refused."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    names, points, count, flags, offset = [], None, None, "", 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise SimulationError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = rest.strip().lower()
        elif key == "no. variables":
            count = int(rest)
        elif key == "no. points":
            points = int(rest)
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise SimulationError(f"{path}: garbled variable list")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or count != len(names) or points is None:
        raise SimulationError(f"{path}: header names no variables or points")
    if "complex" in flags:
        raise SimulationError(f"{path}: complex data is not read here")
    if key == "binary":
        whole = offset + (len(data) - offset) // 8 * 8
        values = np.frombuffer(data[offset:whole], dtype="<f8")
        usable = len(values) // count
        if usable < points:
            raise SimulationError(f"{path}: {usable} of {points} points present")
        table = values[: points * count].reshape(points, count)
    else:
        words = data[offset:].decode("latin-1").split()
        if len(words) < points * (count + 1):
            raise SimulationError(f"{path}: {len(words) // (count + 1)} of {points} points present")
        try:
            table = np.array(words[: points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise SimulationError(f"{path}: garbled values") from None
    if points < least or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: too few points or non-finite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


class Bench:
    """The corner, header, netlist and folder that the sign-off tool hands to a command bench."""

    def __init__(self, header, netlist, folder, corner, vdd, temp, params):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.corner, self.vdd, self.temp, self.params = corner, vdd, temp, params
        self.started = self._cpu()

    @classmethod
    def from_env(cls):
        need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        if missing := [name for name in need if not os.environ.get(name)]:
            raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset "
                                  "(run it as: signoff sim signoff/mpclk.toml BENCH --corner tt)")
        params = {key[8:].lower(): float(value) for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_") and key[8:] in ("RSCALE", "CSCALE")}
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params)

    @staticmethod
    def _cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def cpu_min(self):
        return (self._cpu() - self.started) / 60

    def run(self, name, body, stop=None, optional=(), parents=()):
        """Run one deck. body holds the circuit and its .control; {raw} in it becomes the raw file's path.

        No run has a time-out of its own: the sign-off tool bounds each bench, so that a figure never depends on
        how fast the machine is.
        """
        if DOT_ANALYSIS.search(body) and CONTROL_RUN.search(body):
            raise SimulationError(f"{name}: the deck has a dot analysis and a run command, so ngspice -b would simulate it twice")
        folder = self.folder
        folder.mkdir(parents=True, exist_ok=True)
        raw = folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        lines = [f"* {name} at {self.corner}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / parent}"' for parent in parents]
        deck = folder / f"{name}.sp"
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        environment.setdefault("SPICE_USERINIT_DIR", str(ROOT))
        print(f"{name}: ngspice at {self.corner}", flush=True)
        has_guess = ".nodeset" in body.lower()
        for attempt, scale in enumerate(GUESS_SCALES):
            text = moved_nodesets(body, scale) if attempt else body
            deck.write_text("\n".join(lines) + "\n" + text.replace("{raw}", str(raw)) + "\n.end\n")
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                                  text=True, errors="replace")
            log = done.stdout + done.stderr
            (folder / f"{name}.log").write_text(log)
            if not (has_guess and OP_FAILED.search(log)) or attempt == len(GUESS_SCALES) - 1:
                break
            # Keep the failed attempt's log, and say it plainly: the sign-off tool reads ngspice's words as a failure
            (folder / f"{name}.try{attempt}.log").write_text(log)
            print(f"  {name}: no starting point found (log in {name}.try{attempt}.log), repeated with the nodesets "
                  f"times {GUESS_SCALES[attempt + 1]:g}", flush=True)
        if errors := [match.group(0) for match in ERRORS.finditer(log)]:
            raise SimulationError(f"{name}: ngspice said '{errors[0].strip()}'; see {folder / name}.log")
        if done.returncode:
            raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
        failed = {(match[1] or match[2]).lower() for match in FAILED_MEASURE.finditer(log)}
        if missed := sorted(failed - {word.lower() for word in optional}):
            raise SimulationError(f"{name}: measure {', '.join(missed)} failed; see {folder / name}.log")
        meas = {key.lower(): float(value) for key, value in VALUE.findall(log) if key.lower() not in failed}
        waves = read_raw(raw, least=1 if stop is None else 2) if raw.exists() else {}
        if stop is not None:
            reached = waves["time"][-1] if "time" in waves else None
            if reached is None or reached < stop * (1 - 1e-6):
                raise SimulationError(f"{name}: the transient stopped at {reached} s, short of {stop} s")
        return Result(log, meas, waves)


def figure(name, value):
    """Print one figure for the sign-off tool, refusing anything that is not a finite number."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def main(bench_function):
    """Run a bench function with the sign-off tool's environment, and exit non-zero on any failure."""
    try:
        bench = Bench.from_env()
        bench_function(bench)
        print(f"cpu_min = {bench.cpu_min():.3f}", flush=True)
    except (SimulationError, ValueError, KeyError, IndexError, ZeroDivisionError) as error:
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
