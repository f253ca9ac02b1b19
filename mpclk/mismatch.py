"""Threshold mismatch from fixed seeds"""

import re
import zlib

import numpy as np

SIGMA_ONE_FIN = 10e-3
SEEDS = tuple(range(1, 11))

SUBCKT = re.compile(r"^\.subckt\s+(\w+)([^\n]*)\n(.*?)^\.ends\b[^\n]*$", re.I | re.M | re.S)
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.I)
PARAMETER = re.compile(r"^\w+\s*=")


class MismatchError(ValueError):
    """A cell that can't be varied."""


def definitions(*texts):
    """Each subcircuit in these netlists: name -> (port text, body)."""
    found = {}
    for text in texts:
        for name, ports, body in SUBCKT.findall(text):
            found[name.lower()] = (ports, body)
    return found


def shift(seed, path, nfin, sigma=SIGMA_ONE_FIN):
    """One device's threshold shift (V): a draw keyed by the seed and the device's path, so any bench gets the same."""
    if nfin < 1:
        raise MismatchError(f"{path}: nfin {nfin}")
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return float(generator.normal(0.0, sigma / np.sqrt(nfin)))


class Mismatch:
    """Copies of cells in which every transistor carries its own delvtrand, sigma 10 mV / sqrt(nfin).

    instance(cell, path) returns the name of a copy for the instance at that path (xbuf3, xring.x2); its
    subcircuits are copied too, each under its own path. Cells not in the netlists (the kit's) stay as they
    are and are listed in unvaried.
    """

    def __init__(self, seed, *texts, sigma=SIGMA_ONE_FIN):
        self.seed, self.sigma = seed, sigma
        self.cells = definitions(*texts)
        self.copies = {}
        self.shifts = {}
        self.unvaried = set()

    def instance(self, cell, path):
        cell = cell.lower()
        if cell not in self.cells:
            raise MismatchError(f"no subcircuit {cell} in the netlists")
        name = f"{cell}_s{self.seed}_" + re.sub(r"\W", "_", path.lower())
        if name in self.copies:
            raise MismatchError(f"{path} varied twice")
        ports, body = self.cells[cell]
        self.copies[name] = None
        lines = [self._line(line, path) for line in body.splitlines()]
        self.copies[name] = f".subckt {name}{ports}\n" + "\n".join(lines) + f"\n.ends {name}"
        return name

    def _line(self, line, path):
        code, _, comment = line.partition("$")
        words = code.split()
        if not words or words[0].startswith("*"):
            return line
        if words[0].startswith("+"):
            raise MismatchError(f"{path}: continuation lines are not handled: {line.strip()}")
        head = words[0][0].upper()
        if head == "N":
            nfin = NFIN.search(code)
            if not nfin or "delvtrand" in code.lower():
                raise MismatchError(f"{path}.{words[0]}: no nfin, or a delvtrand already")
            device = f"{path}.{words[0]}".lower()
            value = shift(self.seed, device, int(nfin.group(1)), self.sigma)
            self.shifts[device] = (int(nfin.group(1)), value)
            return f"{code.rstrip()} delvtrand={value:.6e}" + (f" ${comment}" if comment else "")
        if head == "X":
            where = max(index for index, word in enumerate(words) if index and not PARAMETER.match(word))
            child = words[where].lower()
            if child in self.cells:
                words[where] = self.instance(child, f"{path}.{words[0]}")
                return " ".join(words) + (f" ${comment}" if comment else "")
            self.unvaried.add(child)
        return line

    def text(self):
        return "\n\n".join(self.copies.values()) + "\n"

    def summary(self):
        """Count and spread of the applied shifts, for the log."""
        values = np.array([value for _, value in self.shifts.values()])
        if not len(values):
            raise MismatchError("no device varied")
        nfins = np.array([nfin for nfin, _ in self.shifts.values()])
        return (f"seed {self.seed}: {len(values)} devices, delvtrand sigma {self.sigma * 1e3:g} mV / sqrt(nfin), "
                f"normalised spread {np.std(values * np.sqrt(nfins)) * 1e3:.2f} mV"
                + (f", kit cells left unvaried: {', '.join(sorted(self.unvaried))}" if self.unvaried else ""))
