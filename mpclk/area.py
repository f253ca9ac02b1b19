"""Area estimate from devices and passives

ASAP7 here has no layout of these blocks and no resistor or capacitor device, so the area is an estimate from
counts: each fin at its pitch and a contacted gate pitch, times a layout factor, and each resistor and capacitor
at an assumed density. Wire loads ({cwire}) are parasitics, not drawn capacitors, and count zero.
"""

import argparse
import re
import sys

from mpclk import spice

# Assumed densities
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
LAYOUT_FACTOR = 4.0          # wells, contacts, spacing and local routing
CAP_DENSITY_F_PER_UM2 = 2e-15  # stacked-metal finger capacitor
SHEET_OHM = 200.0            # resistor of 0.1 um width at 0.2 um pitch
RES_WIDTH_UM, RES_PITCH_UM = 0.1, 0.2

FILES = ("refbuf", "pfd", "dffr", "cp", "lpf", "bias", "vcotail", "ring", "delaycell", "phbuf", "divider",
         "prescaler", "divctl", "dutydet", "mpclk")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\w+)[^\n]*\n(.*?)^\.ends\b", re.I | re.M | re.S)


class AreaError(ValueError):
    """A value or line the estimate can't read."""


def value(text, scales=None):
    """A device value such as {16*0.22f*cscale + 15*cwire}, with the scales at 1 and cwire at 0."""
    scales = {"cscale": 1.0, "rscale": 1.0, "cwire": 0.0, **(scales or {})}
    expression = text.strip().strip("{}")
    for name, number in scales.items():
        expression = re.sub(rf"\b{name}\b", repr(number), expression)
    expression = NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)),
                            expression)
    if not re.fullmatch(r"[\d.e+\-*/() ]+", expression):
        raise AreaError(f"can't read the value {text}")
    return float(eval(expression))  # only digits and arithmetic remain


def parse(text):
    """Each subcircuit: fins, capacitance (F), resistance (ohm) and its child instances."""
    cells = {}
    for name, body in SUBCKT.findall(text):
        cell = {"fins": 0, "farads": 0.0, "ohms": 0.0, "children": []}
        header = True
        for line in body.splitlines():
            words = line.partition("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].startswith("+") and header:
                continue
            header = False
            kind = words[0][0].upper()
            if kind == "N":
                fins = re.search(r"\bnfin=(\d+)", line)
                if not fins:
                    raise AreaError(f"{name}: {words[0]} has no nfin")
                cell["fins"] += int(fins[1])
            elif kind == "C":
                cell["farads"] += value(" ".join(words[3:]))
            elif kind == "R":
                cell["ohms"] += value(" ".join(words[3:]))
            elif kind == "X":
                cell["children"].append([word for word in words[1:] if "=" not in word][-1].lower())
            elif not words[0].startswith("."):
                raise AreaError(f"{name}: unread line {line.strip()}")
        cells[name.lower()] = cell
    return cells


def totals(cells, name):
    """Fins, farads and ohms of a cell with its children."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    cell = cells[name]
    fins, farads, ohms = cell["fins"], cell["farads"], cell["ohms"]
    for child in cell["children"]:
        more = totals(cells, child)
        fins, farads, ohms = fins + more[0], farads + more[1], ohms + more[2]
    return fins, farads, ohms


def area_um2(fins, farads, ohms):
    devices = fins * FIN_PITCH_UM * 2 * GATE_PITCH_UM * LAYOUT_FACTOR
    capacitors = farads / CAP_DENSITY_F_PER_UM2
    resistors = ohms / SHEET_OHM * RES_WIDTH_UM * RES_PITCH_UM
    return devices, capacitors, resistors


def blocks(cells, top="mpclk"):
    """The top's instances grouped by block, each with its count."""
    counts = {}
    for child in cells[top]["children"]:
        counts[child] = counts.get(child, 0) + 1
    return counts


def table(cells, top="mpclk"):
    rows = ["| block | instances | fins | capacitors (pF) | resistors (kohm) | devices (um2) | capacitors (um2) "
            "| resistors (um2) | total (um2) |", "|---|---|---|---|---|---|---|---|---|"]
    whole = [0.0] * 3
    for block, count in blocks(cells, top).items():
        fins, farads, ohms = (count * part for part in totals(cells, block))
        parts = area_um2(fins, farads, ohms)
        whole = [a + b for a, b in zip(whole, parts)]
        rows.append(f"| {block} | {count} | {fins} | {farads * 1e12:.3g} | {ohms / 1e3:.4g} | "
                    + " | ".join(f"{part:.1f}" for part in parts) + f" | {sum(parts):.1f} |")
    rows.append("| total | | | | | " + " | ".join(f"{part:.1f}" for part in whole) + f" | {sum(whole):.1f} |")
    return rows, sum(whole)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    text = "\n".join((spice.ROOT / f"analog/{name}.sp").read_text() for name in FILES)
    try:
        rows, total = table(parse(text))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("Area estimate of the analog blocks (make area), from device counts and assumed densities:")
    print(f"fin {FIN_PITCH_UM} um by two gate pitches of {GATE_PITCH_UM} um, times {LAYOUT_FACTOR:g}; "
          f"capacitors {CAP_DENSITY_F_PER_UM2 * 1e15:g} fF/um2; resistors {SHEET_OHM:g} ohm/sq, "
          f"{RES_WIDTH_UM} um wide at {RES_PITCH_UM} um pitch; wire loads not counted")
    print("\n".join(rows))
    print(f"area_um2 = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
