"""Tail current when the preset falls"""

import numpy as np
from scipy import signal

from mpclk import fit, loop, spice
from mpclk.benches import common

FREF = 250e6
N = 13
TARGET = N * FREF
# The sequencer's presets end with the band search: 48 cycles then 7 trials of 22 at reset release, 32 on a relock
FIRST_PRESET = (48 + 7 * 22) / FREF
RELOCK_PRESET = (32 + 7 * 22) / FREF
# The supply ramps up with the bias disabled, which floats the mirror gates up, and reset is released at START
RAMP = 10e-9
START = 300e-9
# The first band trial counts its flags over cycles 7 to 19 after the preset's first 48 cycles
FIRST_COUNT = ((48 + 7) / FREF, (48 + 19) / FREF)
# Watch each fall for over three of the band filter's time constants at ss (0.6 us)
WATCH = 2.2e-6
BANDS = (0, 32, 64, 96, 127)
FINE_STEP = 0.01
# The preset's switching settles within this after each edge; the step is the mean over the next STEP_SPAN
STEP_FROM = 20e-9
STEP_SPAN = 20e-9
GRID = 0.5e-9
# At ss and -40 C a 2 ns largest step stalled 19 ns after the bias's enable (timestep too small at its enable node)
MAX_STEP = 0.5e-9
SAVE = ("i(vring)", "v(preset)", "v(xtail.bias)", "v(xtail.ctat_gate)")
# The first fall is judged once the lock detector could have seen 32 clean cycles after closing
LOCK_FROM = 35 / FREF


def edges():
    """Times of the preset's edges: rise at reset release, fall, rise on a relock, fall, and the run's end."""
    first_fall = START + FIRST_PRESET
    relock = first_fall + WATCH
    second_fall = relock + RELOCK_PRESET
    return START, first_fall, relock, second_fall, second_fall + WATCH


def tail_circuit(bench, code, vring, supply="{vdd}", ring=None):
    """Bias and tail at this band, vctrl and vref on vmid, vring held at the ring's operating point."""
    return f"""
* supply and bias, with the pump's reference diode as its other load
Vdd vdd 0 {supply}
xbias bias_en iref_band iref_cp vmid vdd 0 bias
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4

* tail, its current metered into a held vring
{common.band_sources(code, bench.vdd)}
Vfine vctrl vmid 0
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid preset vring vdd 0 vcotail
Vring vring 0 {ring or f"{vring:.6g}"}
{common.wire_loads(("iref_band", "iref_cp", "vmid", "vctrl"))}
Cwpreset preset 0 {{cwire}}
Cwbias_en bias_en 0 {{cwire}}
"""


def lock_deck(bench, code, vring):
    """The tail in lock (bias on, preset low) with vctrl swept a step either side of vmid."""
    return tail_circuit(bench, code, vring) + f"""
Ven bias_en 0 {{vdd}}
Vpreset preset 0 0
.nodeset {common.BIAS_GUESS}
.options reltol=1e-4
.control
dc Vfine {-FINE_STEP:g} {FINE_STEP:g} {FINE_STEP:g}
write {{raw}} i(vring)
.endc
"""


def step_deck(bench, code, vring):
    """From power-up with the bias disabled: the first preset and its fall, then a relock's preset and its fall.

    The run starts from zero (uic) because the operating point with the bias disabled does not converge at ff.
    """
    start, first_fall, relock, second_fall, end = edges()
    edge = 30e-12

    def pwl(times):
        points = ["0 0"]
        for index, at in enumerate(times):
            low, high = ("0", "{vdd}") if index % 2 == 0 else ("{vdd}", "0")
            points += [f"{at:.6g} {low}", f"{at + edge:.6g} {high}"]
        return "pwl(" + " ".join(points) + ")"

    supply, ring = f"pwl(0 0 {RAMP:g} {{vdd}})", f"pwl(0 0 {RAMP:g} {vring:.6g})"
    return tail_circuit(bench, code, vring, supply, ring) + f"""
* logic outputs through 100 ohm
Venable enable_source 0 {pwl([start])}
Vpreset preset_source 0 {pwl([start, first_fall, relock, second_fall])}
Renable enable_source bias_en 100
Rpreset preset_source preset 100

* At reltol 1e-3 the current 20 ns after a fall read half a point off at ss
.options method=trap reltol=1e-4
.control
tran 1n {end:.6g} 0 {MAX_STEP:g} uic
write {{raw}} {' '.join(SAVE)}
.endc
"""


def ring_deck(bench, code):
    """Bias, tail and ring at this band in lock, for the ring's operating point.

    The buffers load the ring through their coupling capacitors only, so they are left out. Every ring node starts
    from one guess, near the balanced point that the operating point finds; the core's guess, which leads the ring
    off balance, took minutes to converge at some bands.
    """
    guess = " ".join(f"v(r{k})=0.2" for k in range(8))
    return f"""
Vdd vdd 0 {{vdd}}
Ven bias_en 0 {{vdd}}
xbias bias_en iref_band iref_cp vmid vdd 0 bias
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4
{common.band_sources(code, bench.vdd)}
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vmid vmid 0 vring vdd 0 vcotail
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring
{common.wire_loads(("iref_band", "iref_cp", "vmid", "vring", *(f"r{k}" for k in range(8))))}
.nodeset {guess} v(vring)=0.4 {common.BIAS_GUESS}
.control
op
let ring = v(vring)
print ring
.endc
"""


def ring_voltages(bench):
    """vring at each band, the ring balanced at its operating point."""
    found = {}
    for code in BANDS:
        result = bench.run(f"ring{code}", ring_deck(bench, code), parents=common.PARENTS)
        if "ring" not in result.meas:
            raise spice.SimulationError(f"ring{code}: the operating point printed no vring")
        found[code] = result.meas["ring"]
    return found


def pump_current(bench):
    """Mean of the pump's up and down currents at vmid, from the fit's own sweep."""
    waves = bench.run("pump", fit.pump_deck(bench)).waves
    bare = {name[2:-1] if name[:2] in ("v(", "i(") else name: values for name, values in waves.items()}
    if missing := [name for name in ("vcp", "upward", "down", "leakage") if name not in bare]:
        raise spice.SimulationError(f"pump: the sweep wrote no {', '.join(missing)}")
    up, down, _ = fit.pump_figures(bare["vcp"], bare["upward"], bare["down"], bare["leakage"])
    return (up + down) / 2


def error_response(model, disturbance, step):
    """Phase error at the detector (s, fb late positive) for a vctrl-referred disturbance of the oscillator (V).

    The oscillator runs at Kvco (vctrl + disturbance); the loop sees the fb phase against a quiet reference.
    """
    disturbance = np.asarray(disturbance, dtype=float)
    if disturbance.ndim != 1 or disturbance.size < 3 or not np.all(np.isfinite(disturbance)) or not step > 0:
        raise ValueError("the disturbance needs three or more finite samples and a positive step")
    numerator, denominator = loop._polynomials(model)
    shunt = denominator // np.polynomial.Polynomial([0, 0, 1])
    forward = model.kvco / (model.n * FREF) * np.polynomial.Polynomial([0, 1]) * shunt
    system = signal.lti(forward.coef[::-1], (numerator + denominator).coef[::-1])
    time = np.arange(disturbance.size) * step
    _, response, _ = signal.lsim(system, disturbance, time)
    # A slower oscillator puts fb late
    return -response


def fall_figures(time, current, settled, fall, until):
    """Deviation of the tail current from its settled value before and after one fall of the preset."""
    deviation = current / settled - 1
    before = (time > fall - STEP_SPAN) & (time < fall)
    after = (time > fall + STEP_FROM) & (time < fall + STEP_FROM + STEP_SPAN)
    tail = (time > fall + STEP_FROM) & (time < until)
    if min(np.count_nonzero(before), np.count_nonzero(after), np.count_nonzero(tail)) < 3:
        raise spice.SimulationError("too few time points around the preset's fall")
    grid = np.arange(fall, until, GRID)
    return {"preset_pct": float(np.mean(deviation[before]) * 100), "step_pct": float(np.mean(deviation[after]) * 100),
            "worst_pct": float(np.max(np.abs(deviation[tail])) * 100), "grid": grid,
            "disturbance": np.interp(grid, time, deviation) - np.mean(deviation[before])}


def run(bench):
    rscale, cscale = bench.params.get("rscale", 1.0), bench.params.get("cscale", 1.0)
    parts = fit.filter_values(bench.netlist.read_text())
    icp = pump_current(bench)
    print(f"pump {icp * 1e6:.1f} uA at vmid", flush=True)
    rings = ring_voltages(bench)
    start, first_fall, relock, second_fall, end = edges()

    worst = {"step_pct": 0.0, "preset_pct": 0.0, "count_pct": 0.0, "error_ps": 0.0, "late_ps": 0.0}
    for code in BANDS:
        # Settled current and the fine gain in lock
        waves = bench.run(f"lock{code}", lock_deck(bench, code, rings[code])).waves
        sweep = waves["i(vring)"]
        if sweep.size != 3 or np.any(sweep <= 0):
            raise spice.SimulationError(f"lock{code}: the vctrl sweep gave {sweep}")
        settled, gain = sweep[1], (sweep[2] - sweep[0]) / (2 * FINE_STEP)
        kvco = TARGET * gain / settled
        model = loop.at_corner(icp, kvco, N, 0.5 / FREF, rscale, cscale, **parts)

        # Both falls of the preset
        result = bench.run(f"step{code}", step_deck(bench, code, rings[code]), stop=end)
        time, current = result.waves["time"], result.waves["i(vring)"]
        counting = (time > start + FIRST_COUNT[0]) & (time < start + FIRST_COUNT[1])
        found = {"count_pct": float(np.max(np.abs(current[counting] / settled - 1)) * 100)}
        text = []
        for name, fall, until in (("first", first_fall, relock), ("relock", second_fall, end)):
            fell = fall_figures(time, current, settled, fall, until)
            error = error_response(model, fell["disturbance"] * settled / gain, GRID)
            late = fell["grid"] >= fall + LOCK_FROM
            fell["error_ps"] = float(np.max(np.abs(error)) * 1e12)
            fell["late_ps"] = float(np.max(np.abs(error[late])) * 1e12)
            text.append(f"{name} fall: before {fell['preset_pct']:+.3f} %, step {fell['step_pct']:+.3f} %, largest "
                        f"{fell['worst_pct']:.3f} %, phase error {fell['error_ps']:.1f} ps, "
                        f"{fell['late_ps']:.1f} ps from {LOCK_FROM * 1e9:.0f} ns")
            for key in ("step_pct", "preset_pct", "error_ps", "late_ps"):
                found[key] = max(found.get(key, 0.0), abs(fell[key]))
        for key in worst:
            worst[key] = max(worst[key], found[key])
        print(f"band {code:3d}: vring {rings[code]:.4f} V, tail {settled * 1e6:.1f} uA, fine gain "
              f"{gain / settled * 100:.1f} %/V ({kvco / 1e9:.3f} GHz/V at {TARGET / 1e9:.2f} GHz), "
              f"{found['count_pct']:.3f} % off during the first trial's count; " + "; ".join(text), flush=True)

    spice.figure("step_max_pct", worst["step_pct"])
    spice.figure("preset_err_max_pct", worst["preset_pct"])
    spice.figure("first_count_err_max_pct", worst["count_pct"])
    spice.figure("error_max_ps", worst["error_ps"])
    spice.figure("error_after_lock_max_ps", worst["late_ps"])


if __name__ == "__main__":
    spice.main(run)
