"""Deck pieces shared by the whole-loop benches"""

import re

import numpy as np

from mpclk import measure, spice

PARENTS = ("analog/ring.sp", "analog/divider.sp", "analog/mpclk.sp")
CORE_NETS = ("iref_band", "iref_cp", "vmid", "vcp", "vctrl", "vring", *(f"r{k}" for k in range(8)))
SPINE = 25e-15
PHASES = " ".join(f"ph{k}" for k in range(8))
# A buffer's trim enables, in port order, all active low: thermometer cell j is in when code >> 3 >= j, lsb i when
# bit i of the code is set
TRIM_PINS = ("th7n", "th6n", "th5n", "th4n", "th3n", "th2n", "th1n", "lsb2n", "lsb1n", "lsb0n")
TRIM_CODES = 64
TRIM_RESET = 32
TRIMS = " ".join(f"t{k}_{pin}" for k in range(8) for pin in TRIM_PINS)
# The bias block's enable inverter and its PTAT core: a guess that puts the core on its working side rather than
# at its zero-current point. Every deck that holds the bias block starts from it.
BIAS_GUESS = "v(xbias.enb)=0 v(xbias.core_n)=0.2 v(xbias.core_b)=0.2"
RING_GUESS = "v(r0)=0 v(r4)=0.4"


def trim_levels(code):
    """The level of each pin of TRIM_PINS at this code: True for high (cell out), False for low (cell in)."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {TRIM_CODES - 1}")
    cells = [int(code) >> 3 < j for j in range(7, 0, -1)]
    units = [not int(code) >> bit & 1 for bit in (2, 1, 0)]
    return cells + units


def trim_nets(code, high="vdd", low="0"):
    """The ten trim nets of one buffer instance at a fixed code, tied to high and low."""
    return " ".join(high if level else low for level in trim_levels(code))


def band_sources(code, vdd):
    return "\n".join(f"Vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(7))


def spine_loads():
    return "\n".join(f"Cspine{k} ph{k} 0 {{{SPINE * 1e15:g}f*cscale}}" for k in range(8))


def wire_loads(nets):
    """The top's own wire capacitors on these nets, as the top declares them."""
    text = (spice.ROOT / "analog/mpclk.sp").read_text()
    found = {net: value for _, net, value in re.findall(r"^Cw_(\w+) (\w+) vss (\{\w+\})\s*$", text, re.M)}
    if missing := [net for net in nets if net not in found]:
        raise spice.SimulationError(f"analog/mpclk.sp declares no wire load on {', '.join(missing)}")
    return "\n".join(f"Cw_{net} {net} 0 {found[net]}" for net in nets)


def core(bench, code, analysis):
    """Bias, pump, filter at preset, tail, ring and buffers with their loads: the oscillator as the band search sees it.

    The top's wire loads on these nets are part of it: without the 0.15 fF on each ring node the ring ran 0.32% fast.
    """
    buffers = "\n".join(f"xbuf{k} r{k} {trim_nets(TRIM_RESET)} ph{k} vdd 0 phbuf\nxtap{k} ph{k} vdd 0 divload"
                        for k in range(8))
    return f"""
Vdd vdd 0 {{vdd}}
{band_sources(code, bench.vdd)}
xbias vdd iref_band iref_cp vmid vdd 0 bias
xcp 0 vdd 0 vdd vdd iref_cp vcp vdd 0 cp
xlpf vcp vctrl vmid vdd vdd 0 lpf
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid vdd vring vdd 0 vcotail
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring
{buffers}
{spine_loads()}
{wire_loads(CORE_NETS)}
.nodeset {RING_GUESS} {BIAS_GUESS}
.options method=trap reltol=1e-3
.control
{analysis}
.endc
"""


def operating_point(bench, code):
    """Node voltages of the oscillator core at this band, filter preset, as .ic lines for the top.

    The whole top's operating point does not converge (the gmin and source stepping both fail after minutes), so
    the top starts by uic from this smaller circuit's point, which holds every slow node: the filter, the band
    mirror's filtered gate and the buffers' self-biased inputs. The digital blocks start reset.
    """
    deck = core(bench, code, "op\nwrite {raw} all")
    waves = bench.run(f"point{code}", deck, parents=PARENTS).waves
    inner = ("xbias.", "xcp.", "xlpf.", "xtail.", "xring.", "xbuf")
    point = {}
    for name, value in waves.items():
        node = name[2:-1] if name.startswith("v(") else ""
        if node.startswith(inner) or node in CORE_NETS:
            point[f"xdut.{node}"] = float(value[0])
    if "xdut.vring" not in point or len(point) < 50:
        raise spice.SimulationError(f"point{code}: the operating point holds {len(point)} nodes")

    # Push the ring off its balance point
    point["xdut.r0"], point["xdut.r4"] = point["xdut.r0"] - 0.1, point["xdut.r4"] + 0.1
    items = sorted(point.items())
    return "\n".join(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in items[start:start + 8])
                     for start in range(0, len(items), 8))


def held_levels(bench, code, preset, cp_enable):
    """The driven nets at their first level. Under uic a capacitor to a net that is not named here starts as if that net were at 0 V."""
    trims = [f"t{k}_{pin}" for k in range(8) for pin, level in zip(TRIM_PINS, trim_levels(TRIM_RESET)) if level]
    high = ["vdd", "bias_en", "n1", "n0", "pfd_rst", "div_rst", *trims]
    high += [f"band{bit}" for bit in range(7) if code >> bit & 1] + ["vc_preset"] * preset + ["cp_en"] * cp_enable
    return ".ic " + " ".join(f"v({net})={bench.vdd:g}" for net in high)


# Supply meters of the top, by block: each group's instances take vdd through their own zero-volt source
METER_GROUPS = {
    "refbuf": ("xref",), "pfd": ("xpfd",), "cp": ("xcp",), "lpf": ("xlpf",), "bias": ("xbias",),
    "tail_and_ring": ("xtail",), "buffers": tuple(f"xbuf{k}" for k in range(8)),
    "divider": ("xdiv", *(f"xdivdummy{k}" for k in range(1, 8))), "dutydet": ("xdd",),
}


def metered_top():
    """The top as mpclk_metered, with a zero-volt source in the supply of every instance, and the meters' names.

    Every instance of the top with a vdd pin must belong to a group of METER_GROUPS, so that no block's power is
    left out.
    """
    text = (spice.ROOT / "analog/mpclk.sp").read_text()
    body = re.search(r"^\.subckt mpclk\b(.*?)^\.ends\b", text, re.M | re.S)
    if not body:
        raise spice.SimulationError("analog/mpclk.sp has no mpclk subcircuit")
    group_of = {instance: group for group, instances in METER_GROUPS.items() for instance in instances}
    lines, meters, seen = [], {}, set()
    for line in body.group(1).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instance = words[0].lower()
            if "vdd" not in words and instance not in group_of:
                # Draws through another block's pins (the ring from the tail's vring)
                lines.append(line)
                continue
            if instance not in group_of or words.count("vdd") != 1:
                raise spice.SimulationError(f"the top's instance {words[0]} has no meter group or no single vdd pin")
            seen.add(instance)
            lines.append(f"Vmeter_{instance} vdd vdd_{instance} 0")
            line = " ".join(f"vdd_{instance}" if word == "vdd" else word for word in words)
            meters[instance] = f"i(v.xdut.vmeter_{instance})"
        lines.append(line)
    if missing := sorted(set(group_of) - seen):
        raise spice.SimulationError(f"the top has no instance {', '.join(missing)}")
    return f".subckt mpclk_metered{chr(10).join(lines)}\n.ends mpclk_metered\n", meters


def block_power(waves, meters, vdd, window):
    """Supply power of each meter group (W), averaged over the time window (start, stop)."""
    time = waves["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise spice.SimulationError("fewer than three time points in the power window")
    span = time[inside][-1] - time[inside][0]
    power = {}
    for group, instances in METER_GROUPS.items():
        total = 0.0
        for instance in instances:
            if meters[instance] not in waves:
                raise spice.SimulationError(f"no current {meters[instance]} in the run")
            total += vdd * np.trapezoid(waves[meters[instance]][inside], time[inside]) / span
        power[group] = total
    return power


def top_deck(bench, code, stop, preset, cp_enable, release=None, save=("v(ph0)",), step=2e-12, point=None,
             ref_delay=2e-9, analysis=None, sequenced=False, metered=False):
    """The top with the logic's outputs held as sources. release gives the times of pfd_rst and div_rst falling.

    analysis replaces the plain transient, for a run that stops itself. With sequenced, the reference, pfd_rst,
    vc_preset and cp_en are pulses parked a second away (the reference off, the rest at their first level), for
    the analysis to move with alter once it has found the divider's edges. Only the divider's release is fixed.
    """
    vdd = bench.vdd

    def level(high):
        return "{vdd}" if high else "0"

    def reset(at):
        return f"pwl(0 {{vdd}} {at:.6g} {{vdd}} {at + 20e-12:.6g} 0)" if at is not None else "{vdd}"

    def parked(high):
        return f"pulse({level(high)} {level(not high)} 1 20p 20p 1 2)"

    release = release or {"pfd": None, "div": None}
    source = f"pulse(0 {{vdd}} {1 if sequenced else ref_delay:.6g} 30p 30p {2e-9 - 30e-12:.6g} 4n)"
    preset_source, enable_source = (parked(preset), parked(cp_enable)) if sequenced else (level(preset), level(cp_enable))
    pfd_source = parked(True) if sequenced else reset(release['pfd'])
    trims = "\n".join(f"Vt{k}_{pin} t{k}_{pin} 0 {level(high)}" for k in range(8)
                      for pin, high in zip(TRIM_PINS, trim_levels(TRIM_RESET)))
    top, cell, supplies = "", "mpclk", ""
    if metered:
        top, meters = metered_top()
        cell, save = "mpclk_metered", (*save, *meters.values())
        # Name each block's supply net too: under uic a capacitor to an unnamed net starts as if it were at 0 V
        supplies = ".ic " + " ".join(f"v(xdut.vdd_{instance})={vdd:g}" for instance in meters)
    return f"""{top}
* supply and reference
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vsrc src 0 {source}
Rsrc src ref_in 50
Cpad ref_in 0 {{20f*cscale}}

* logic outputs, held
{band_sources(code, vdd)}
{trims}
Ven bias_en 0 {{vdd}}
Vpre vc_preset 0 {preset_source}
Vcpen cp_en 0 {enable_source}
Vn1 n1 0 {{vdd}}
Vn0 n0 0 {{vdd}}
Vsel2 dd_sel2 0 0
Vsel1 dd_sel1 0 0
Vsel0 dd_sel0 0 0
Vchop dd_chop 0 0
Vprst pfd_rst 0 {pfd_source}
Vdrst div_rst 0 {reset(release['div'])}

* the design
xdut ref_in clk_ref {PHASES} band6 band5 band4 band3 band2 band1 band0 bias_en vc_preset cp_en pfd_rst div_rst n1 n0
+ vdd vss {TRIMS} dd_sel2 dd_sel1 dd_sel0 dd_chop dd_out early late {cell}

* loads: lane clock spine, the logic's clock and flag inputs
{spine_loads()}
Cclk clk_ref 0 {{5f*cscale}}
Cearly early 0 {{0.6f*cscale}}
Clate late 0 {{0.6f*cscale}}
Cdd dd_out 0 {{0.6f*cscale}}

{point or operating_point(bench, code)}
{held_levels(bench, code, preset, cp_enable)}
{supplies}

.options method=trap reltol=1e-3
.save {' '.join(save)}
.control
{analysis or f"tran 1p {stop:.6g} 0 {step:.3g} uic"}
write {{raw}} {' '.join(save)}
.endc
"""


def frequency(bench, code, name, stop=4e-9):
    """ph0's frequency at this band with the filter preset to vmid and the pump off."""
    deck = core(bench, code, f"tran 4p {stop:.6g} 0 4p\nwrite {{raw}} v(ph0)")
    result = bench.run(name, deck, stop=stop, parents=PARENTS)
    edges = measure.crossings(result.waves["time"], result.waves["v(ph0)"], bench.vdd / 2, "rise")
    edges = edges[edges > stop / 2]
    if len(edges) < 4:
        raise spice.SimulationError(f"{name}: ph0 has {len(edges)} edges in the second half, the ring did not run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def search_band(bench, target):
    """Binary search from the MSB: a trial bit is kept when the ring reads slow."""
    code = 0
    for bit in reversed(range(7)):
        trial = code | 1 << bit
        found = frequency(bench, trial, f"search{trial}")
        print(f"band {trial}: {found / 1e9:.4f} GHz, {'slow' if found < target else 'fast'}", flush=True)
        if found < target:
            code = trial
    return code


def settling_time(times, errors, tolerance):
    """The time after which the error stays within tolerance of its final value."""
    final = np.mean(errors[-8:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if len(outside) == 0:
        return times[0]
    if outside[-1] + 1 >= len(times):
        raise spice.SimulationError("the phase error never settled within tolerance")
    return times[outside[-1] + 1]
