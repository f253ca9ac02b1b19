"""Bias reference currents over temperature"""

import numpy as np

from mpclk import spice
from mpclk.benches.common import BIAS_GUESS

FIRST, LAST, STEP = -40, 125, 5
PROBES = {"band": "i(vmeter_band)", "flat": "@n.xbias.nbandflat[ids]", "ptat": "@n.xbias.nbandptat[ids]",
          "leg": "-@n.xbias.nsumdiode[ids]", "cp": "i(vmeter_cp)", "mid": "v(vmid)"}


def deck():
    """The bias with the pump's input diode and the tail's 120-fin band diode as its loads, swept over temperature."""
    lines = ["* supply and bias", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "xbias en iref_band iref_cp vmid vdd 0 bias", "",
             "* stand-ins for the reference loads", "Vmeter_cp cp_diode iref_cp 0", "Vmeter_band band_diode iref_band 0",
             "Ncpdiode cp_diode cp_diode vdd vdd pmos_lvt l=40n nfin=4",
             "Nbanddiode band_diode band_diode vdd vdd pmos_lvt l=40n nfin=120", "",
             f".nodeset {BIAS_GUESS}", ".control",
             "save all " + " ".join(probe.lstrip("-") for probe in PROBES.values() if probe.lstrip("-").startswith("@")),
             f"dc temp {FIRST} {LAST} {STEP}"]
    lines += [f"let {name} = {probe}" for name, probe in PROBES.items()]
    lines += ["write {raw} " + " ".join(PROBES), ".endc"]
    return "\n".join(lines)


def spread_pct(values):
    """Half the range over the middle of the range, in percent: the +- band that holds every value."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.any(values <= 0):
        raise spice.SimulationError(f"a spread needs two or more positive values, got {values}")
    return float((values.max() - values.min()) / (values.max() + values.min()) * 100)


def tempco_ppm(temps, values, middle=25):
    """Change from the first to the last temperature over the value at middle, in ppm a degree."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    if temps.size < 3 or not np.any(np.isclose(temps, middle)) or np.any(values <= 0):
        raise spice.SimulationError(f"a tempco needs positive values at {middle} C and at both ends")
    at_middle = values[np.flatnonzero(np.isclose(temps, middle))[0]]
    return float((values[-1] - values[0]) / (at_middle * (temps[-1] - temps[0])) * 1e6)


def run(bench):
    waves = bench.run("bias_temp", deck()).waves
    temps = waves.get("temp-sweep")
    expected = np.arange(FIRST, LAST + STEP / 2, STEP)
    if temps is None or temps.size != expected.size or not np.allclose(temps, expected):
        raise spice.SimulationError(f"the temperature sweep has {0 if temps is None else temps.size} of "
                                    f"{expected.size} points")
    currents = {name: waves[f"i({name})"] if f"i({name})" in waves else waves[f"v({name})"] for name in PROBES}

    # Currents at the ends and the middle
    for temp in (FIRST, 25, LAST):
        index = int(np.flatnonzero(np.isclose(temps, temp))[0])
        print(f"{temp:4d} C: iref_band {currents['band'][index] * 1e6:.3f} uA (flat {currents['flat'][index] * 1e6:.3f}, "
              f"PTAT {currents['ptat'][index] * 1e6:.3f}), sum leg {currents['leg'][index] * 1e6:.3f} uA, "
              f"iref_cp {currents['cp'][index] * 1e6:.3f} uA, vmid {currents['mid'][index]:.4f} V", flush=True)

    # Flatness and tempcos over the sweep
    flat = spread_pct(currents["flat"])
    tempco = tempco_ppm(temps, currents["band"])
    print(f"over {FIRST} to {LAST} C in {STEP} C steps: flat leg within +-{flat:.3f} %, sum leg within "
          f"+-{spread_pct(currents['leg']):.3f} %, iref_cp within +-{spread_pct(currents['cp']):.3f} %, "
          f"iref_band {tempco:.1f} ppm/C (flat leg {tempco_ppm(temps, currents['flat']):.1f} ppm/C)", flush=True)

    spice.figure("flat_spread_pct", flat)
    spice.figure("band_tempco_ppm", tempco)


if __name__ == "__main__":
    spice.main(run)
