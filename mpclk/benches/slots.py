"""Band and control-voltage slots stepped inside one transient"""

import numpy as np

from mpclk import measure

SETTLE = 0.3e-9
SPAN = 0.5e-9
SLOT = SETTLE + SPAN
EDGE = 20e-12


def pwl(levels, start):
    """PWL text holding each slot's level from the slot's start, slots SLOT apart from start."""
    return pwl_at(levels, [start + index * SLOT for index in range(len(levels))])


def pwl_at(levels, starts):
    """PWL text holding each slot's level from its own start, with EDGE transitions."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index], levels[index - 1]), (starts[index] + EDGE, levels[index])]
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


def span_frequency(edges, begin):
    """Frequency from the ring edges inside the reading span that begins at begin."""
    inside = edges[(edges > begin) & (edges < begin + SPAN)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} ring edges in the span at {begin * 1e9:.2f} ns")
    return (inside.size - 1) / (8 * (inside[-1] - inside[0]))


def slot_frequency(edges, start):
    """Frequency from the ring edges inside one slot's measuring span."""
    return span_frequency(edges, start + SETTLE)
