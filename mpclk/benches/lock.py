"""Whole loop on transistors at N = 13"""

import numpy as np

from mpclk import measure, spice
from mpclk.benches import common

N = 13
FREF = 250e6
STOP = 500e-9
REF_SHIFT = 120e-12
TAIL = 40e-9
# At 4 ps the start stalls (timestep too small); 3 ps runs through and keeps the run inside its time limit.
STEP = 3e-12
SAVE = ("v(clk_ref)", "v(xdut.fb)", "v(ph0)", "v(xdut.vctrl)", "i(vdd)")


def phase_errors(waves, vdd):
    """Each fb edge less the nearest clk_ref edge."""
    time = waves["time"]
    ref = measure.crossings(time, waves["v(clk_ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, waves["v(xdut.fb)"], vdd / 2, "rise")
    if len(feedback) < 20 or len(ref) < 20:
        raise spice.SimulationError(f"only {len(feedback)} feedback and {len(ref)} reference edges")
    index = np.clip(np.searchsorted(ref, feedback), 1, len(ref) - 1)
    after, before = ref[index], ref[index - 1]
    nearest = np.where(feedback - before < after - feedback, before, after)
    return feedback, feedback - nearest


def run(bench):
    vdd = bench.vdd

    # Preset the band by the search's own rule
    code = common.search_band(bench, N * FREF)
    print(f"preset band {code}", flush=True)

    # Release the detector and the divider near the third ref edge, and set the phase error by the reference
    # The first fb edge lands on a VCO edge, so the release time moves it only in steps of a VCO period. At tt the
    # releases below put it 20 ps ahead of the unshifted ref edge, so the reference comes 120 ps early for a 100 ps error.
    edge = 2e-9 + 15e-12 + 2 * 4e-9
    release = {"pfd": edge + 50e-12, "div": edge - 140e-12}
    deck = common.top_deck(bench, code, STOP, preset=False, cp_enable=True, release=release, save=SAVE, step=STEP,
                           ref_delay=2e-9 - REF_SHIFT)
    waves = bench.run("lock", deck, stop=STOP, parents=common.PARENTS, minutes=28).waves

    # Judge the settling on the phase error and the output frequency
    times, errors = phase_errors(waves, vdd)
    tail = times > STOP - TAIL
    spread, offset = np.ptp(errors[tail]), np.mean(errors[tail])
    edges = measure.crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges > STOP - TAIL]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    settled = int(spread < 3e-12 and abs(offset) < 20e-12 and abs(frequency / (N * FREF) - 1) < 5e-4)
    print(f"initial phase error {errors[0] * 1e12:.1f} ps, final offset {offset * 1e12:.2f} ps, "
          f"spread {spread * 1e12:.2f} ps, f {frequency / 1e9:.5f} GHz", flush=True)

    # Measure supply power over the settled tail
    window = waves["time"] > STOP - TAIL
    time = waves["time"][window]
    power = -vdd * np.trapezoid(waves["i(vdd)"][window], time) / np.ptp(time)

    spice.figure("settled", settled)
    spice.figure("band", code)
    spice.figure("initial_error_ps", errors[0] * 1e12)
    spice.figure("offset_ps", offset * 1e12)
    if settled:
        spice.figure("settle_ns", common.settling_time(times, errors, 5e-12) * 1e9)
    spice.figure("fout_ghz", frequency / 1e9)
    spice.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    spice.main(run)
