"""Band and control-voltage slots stepped inside one transient"""

import numpy as np

from mpclk import measure

SETTLE = 0.3e-9
SPAN = 0.5e-9
SLOT = SETTLE + SPAN
EDGE = 20e-12


def pwl(levels, start):
    """PWL text holding each slot's level from the slot's start, with EDGE transitions."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * SLOT
            points += [(at, levels[index - 1]), (at + EDGE, levels[index])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def ring_edges(waves):
    """Zero crossings of the four differential ring pairs, eight a period, equally spaced by the ring's symmetry.

    The buffer outputs are not used for frequency because each buffer's self-biased input
    drifts for nanoseconds after a step, which moves its edges.
    """
    time = waves["time"]
    edges = [measure.crossings(time, waves[f"v(r{pair})"] - waves[f"v(r{pair + 4})"], 0.0, "both", least=3,
                               name=f"r{pair} - r{pair + 4}") for pair in range(4)]
    return np.sort(np.concatenate(edges))


def slot_frequency(edges, start):
    """Frequency from the ring edges inside one slot's measuring span."""
    inside = edges[(edges > start + SETTLE) & (edges < start + SLOT)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} ring edges in the slot at {start * 1e9:.2f} ns")
    return (inside.size - 1) / (8 * (inside[-1] - inside[0]))


def by_level(pairs):
    """(code, level) slots grouped by level, the first slot after each change of level run twice.

    After a step of vctrl the fine path is still moving through the next slot (0.2 to 0.5% between the halves of
    its span), while a band step settles within the slot's settling time. So vctrl changes once a level, and the
    slot after the change is repeated; the later reading is the one a bench keeps.
    """
    order = sorted(pairs, key=lambda pair: (pair[1], pair[0]))
    slots = []
    for index, pair in enumerate(order):
        slots.append(pair)
        if index and pair[1] != order[index - 1][1]:
            slots.append(pair)
    return slots
