"""Phase spacing under threshold mismatch at 3.25 GHz"""

import numpy as np

from mpclk import measure, mismatch, spice
from mpclk.benches.common import PARENTS, band_sources, search_band, spine_loads, wire_loads

TARGET = 3.25e9
MID_CODE = 16
STEP = 2e-12
# The buffers' self-biased inputs settle within about 2 ns, and the last 12 cycles start near 2.8 ns
STOP = 6.5e-9
CYCLES = 12
VCTRL_START = (0.30, 0.33)
VCTRL_TRIES = 4
TOLERANCE = 2e-3
# The top's own wire loads on the nets this deck shares with it
WIRED = ("iref_band", "iref_cp", "vmid", "vctrl", "vring", *(f"r{k}" for k in range(8)))
# Blocks varied, by the duty bench's instance paths. The figure varies all; the others split the budget by hand.
# Mismatch in the bias and tail moves only the frequency (by up to 17% at the held vctrl), which the loop takes
# back, so those two stay nominal and every seed runs near 3.25 GHz.
SOURCES = {
    "all": ("xring", "buffers"),
    "ring": ("xring",),
    "buffers": ("buffers",),
}


def trim_sources(code, vdd):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def deck(bench, band, vctrl, code=MID_CODE, seed=None, varied=(), stop=STOP):
    """Bias, tail, ring and buffers with their spines, divider dummies and wire loads, at a held vctrl."""
    names = {}
    copies = ""
    if seed is not None:
        texts = [bench.netlist.read_text()] + [(spice.ROOT / parent).read_text() for parent in PARENTS]
        shifts = mismatch.Mismatch(seed, *texts)
        for cell, path in (("bias", "xbias"), ("vcotail", "xtail"), ("ring", "xring")):
            if path in varied:
                names[path] = shifts.instance(cell, path)
        for k in range(8 if "buffers" in varied else 0):
            names[f"xbuf{k}"] = shifts.instance("phbuf", f"xbuf{k}")
            names[f"xtap{k}"] = shifts.instance("divload", f"xtap{k}")
        print(shifts.summary(), flush=True)
        copies = shifts.text()

    def name(path, cell):
        return names.get(path, cell)

    trims = "trim4 trim3 trim2 trim1 trim0"
    buffers = "\n".join(f"xbuf{k} r{k} {trims} ph{k} vdd 0 {name(f'xbuf{k}', 'phbuf')}\n"
                        f"xtap{k} ph{k} vdd 0 {name(f'xtap{k}', 'divload')}" for k in range(8))
    phases = " ".join(f"v(ph{k})" for k in range(8))
    return f"""
* varied copies
{copies}
* supply, band, trim and control voltage
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{band_sources(band, bench.vdd)}
{trim_sources(code, bench.vdd)}
Vctrl vctrl 0 {vctrl:.6f}

* bias with a stand-in for the pump's reference diode
xbias en iref_band iref_cp vmid vdd 0 {name('xbias', 'bias')}
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4

* tail, ring and buffers, each phase with its spine and divider dummy
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl 0 vring vdd 0 {name('xtail', 'vcotail')}
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 {name('xring', 'ring')}
{buffers}
{spine_loads()}
{wire_loads(WIRED)}

.nodeset v(r0)=0 v(r4)=0.4 v(xbias.enb)=0
.options method=trap reltol=1e-3
.control
tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}
write {{raw}} {phases}
.endc
"""


def spacing(bench, name, band, vctrl, **options):
    """Rising-edge spacings over the last cycles of one run."""
    result = bench.run(name, deck(bench, band, vctrl, **options), stop=options.get("stop", STOP), parents=PARENTS)
    waves = result.waves
    phases = [waves[f"v(ph{k})"] for k in range(8)]
    return measure.phase_spacing(waves["time"], phases, bench.vdd / 2, cycles=CYCLES, name=name)


def tune(bench, band):
    """vctrl for 3.25 GHz at this band, by secant steps on short runs."""
    readings = []
    for index in range(VCTRL_TRIES):
        if index < 2:
            vctrl = VCTRL_START[index]
        else:
            (low, f_low), (high, f_high) = readings[-2], readings[-1]
            if f_high == f_low:
                raise spice.SimulationError("vctrl does not move the frequency")
            vctrl = high + (TARGET - f_high) * (high - low) / (f_high - f_low)
        found = 1 / spacing(bench, f"tune{index}", band, vctrl, stop=5e-9).period
        print(f"vctrl {vctrl * 1e3:.1f} mV: {found / 1e9:.4f} GHz", flush=True)
        readings.append((vctrl, found))
        if abs(found / TARGET - 1) < TOLERANCE:
            return vctrl
    raise spice.SimulationError(f"vctrl not found for 3.25 GHz at band {band} in {VCTRL_TRIES} runs")


def worst_over_seeds(errors):
    """Largest absolute spacing error and its seed, from a mapping of seed to err_max."""
    if not errors:
        raise measure.MeasureError("no seeds")
    return measure.worst(((value, seed) for seed, value in errors.items()), "abs")


def trim_shift(low, high):
    """Largest move of any rising-edge spacing between two runs."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (8,) or high.shape != (8,) or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("two sets of eight finite spacings needed")
    return float(np.max(np.abs(high - low)))


def run(bench):
    # Pick the band and hold vctrl at 3.25 GHz
    band = search_band(bench, TARGET)
    vctrl = tune(bench, band)
    print(f"band {band}, vctrl {vctrl * 1e3:.1f} mV", flush=True)

    # Nominal spacing, then the trim at both ends
    nominal = spacing(bench, "nominal", band, vctrl)
    print(f"nominal: {nominal.period * 1e12:.2f} ps, spacings "
          + " ".join(f"{value * 1e12:.2f}" for value in nominal.spacings), flush=True)
    ends = {code: spacing(bench, f"trim{code}", band, vctrl, code=code) for code in (0, 31)}
    shift = trim_shift(ends[0].spacings, ends[31].spacings)

    # Seeds with mismatch
    errors = {}
    for seed in mismatch.SEEDS:
        result = spacing(bench, f"seed{seed}", band, vctrl, seed=seed, varied=SOURCES["all"])
        errors[seed] = result.err_max
        print(f"seed {seed}: {1 / result.period / 1e9:.4f} GHz, worst {result.err_max * 1e12:.3f} ps at {result.worst}, "
              "errors "
              + " ".join(f"{value * 1e12:+.3f}" for value in result.errors), flush=True)
        print(f"  cpu so far {bench.cpu_min():.2f} min", flush=True)
    worst, seed = worst_over_seeds(errors)
    print(f"worst seed {seed}", flush=True)
    spice.figure("spacing_err_max_ps", worst * 1e12)
    spice.figure("sigma_mv_one_fin", mismatch.SIGMA_ONE_FIN * 1e3)
    spice.figure("spacing_err_nominal_ps", nominal.err_max * 1e12)
    spice.figure("trim_shift_ps", shift * 1e12)


if __name__ == "__main__":
    spice.main(run)
