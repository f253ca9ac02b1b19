# Phase buffer: the 6-bit centred duty trim

## Design

The trim delays only the falling edge of the buffer's output. The output rises with the fast inverter and falls
when the slow node falls, and the slow node carries the switched loads. The code is 6-bit offset binary. The logic
decodes its top three bits into seven equal thermometer cells of 8 units, and its three low bits switch binary cells
of 4, 2 and 1 units. Every enable is active low and drives its cell's gates directly, so a cell is a switch and a
clear device and the buffer keeps 38 devices.

| port | meaning |
|---|---|
| in | ring node |
| th7n to th1n | thermometer cell j in when low; the logic drives it low when code >> 3 is at least j |
| lsb2n to lsb0n | binary cell of 2^i units in when low; low when bit i of the code is set |
| out | phase output, to the 25 fF spine and the divider's clock input |

The reset code is 32 (th1n to th4n low, the rest high). A higher code gives a higher duty.

A unit is three slvt fins of PMOS switch from the slow node to its capacitor (1.35 fF plus the merged units' wire
loads), with a one-fin clear device that holds the capacitor at ground while the cell is out. The centre comes from
the falling path only:

- the slow path's base delay is short (12 slvt fins on the split pull-up, 16 rvt fins on the slow pull-down),
- the merge's slow-side pull-up, which loads only the slow node, is 128 fins,
- the falling-edge drive devices are widened (32 and 40 fins, from 16 and 20),
- the fast inverter's pull-down is doubled to 16 fins, which lowers its trip.

These do not reach code 32 at 50% (see Figures). Each further lever that was tried loads the rising path or stalls
the 4 ps steps at ff.

The output pull-up is 60 slvt fins against the 48-fin slvt pull-down, so the two output edges have the same shape
and the mean level equals duty x vdd. The rising-edge devices keep their sizes and flavours except the output
pull-up. The slow pull-down is rvt like the rising path, which keeps the centre closer across corners than slvt did.

## Figures

Trim sweep of the eight nominal buffers in the ring at 3.25 GHz (mpclk/benches/trim_range.py, 1.5 ps steps, every
code held for three cycles, commit ddb24d5). Duty is the worst phase at each end, the step is the largest and
smallest over all phases and codes, and the offset is the mean level over vdd less the duty, largest magnitude.

| corner | code 0, highest | code 32 | code 63, lowest | largest step | smallest step | monotonic | mean-level offset |
|---|---|---|---|---|---|---|---|
| tt | 46.55% | 52.55% | 58.26% | 0.211% | 0.119% | yes | +0.014% |
| ss | 44.95% | 50.85% | 55.66% | 0.201% | 0.128% | yes | -0.038% |
| ff | 47.14% | 51.51% | 55.68% | 0.162% | 0.093% | yes | +0.029% |

The trim is monotonic, its steps stay under 0.25% (0.211% at most, at tt), the mean level stays within 0.05% of duty x vdd, and code 63
reaches past 54% at every corner. It is not centred: code 32 sits 2.55% above 50% at tt and code 0 does not reach
46% at tt or ff. The falling edge would need about 2.5% (8 ps) more lead at tt, and every lever left for it was
either tried and failed (below) or loads the rising path.

Phase bench (ten seeds, rising edges, transistor schematic, commit ddb24d5):

| corner | spacing_err_max_ps | spacing_sigma_ps | trim_shift_ps (code 0 to 63) | before (5-bit buffer) |
|---|---|---|---|---|
| tt | 1.072 | 0.410 | 0.0012 | 0.968 |
| ss | 1.337 | 0.496 | 0.0028 | 1.211 |

The first 6-bit version (commit 3218329, drive devices 24 and 32 fins, fast pull-down 24 fins) gave 1.000 ps at tt
with a trim shift of 0.0011 ps.

The buffer draws 245 uW at code 32 at tt in the one-buffer deck (the deck agrees with the sweep within 0.02% at tt) with its spine and divider dummy, so the eight
buffers draw about 2.0 mW against the 6 mW allowed.

## What failed on the way

Each of these was seen in the one-buffer deck (benches/phbuf_tt.sp with its ring-like input, or the same deck at
ss and ff) or in the trim sweep, on the transistor schematic.

- The first 6-bit version (commit 3218329) kept one rvt switch fin a unit. The pmos switch let the capacitor lag the
  falling slow node, so a load acted less the faster the node fell: the first 8 units moved the slow node's fall by
  1.1 ps and the last 31 by 18 ps (deck, tt), and the first codes stepped about 0.05% against 0.16% near the top.
  In the trim sweep at tt it reached 46.14% at code 0, 49.08% at code 32 and 53.97% at code 63, and ph2 stepped back
  0.014% from code 0 to 1 while its self-bias was still settling (the sweep now waits 10 cycles, not 7). Slvt
  switches with three fins a unit gave 0.19 to 0.22% a code over the whole range in the deck.
- A 6-fin slvt split pull-down made the slow node rise while merge was still falling. Through merge's keeper on the
  slow node, the rising-edge delay then moved 0.27 ps at tt and 0.46 ps at ss from code 0 to 63 (deck). With 3 rvt
  fins it moves 0.02 ps or less; 4 rvt fins gave 0.05 ps.
- A 24-fin slow pull-up did not finish the slow node's rise at ss with every cell in (0.628 of 0.665 V), so code
  63 gave only 51.7% at ss (deck). The pull-up is 64 fins.
- Lowering the fast inverter's trip with 32 slvt pull-down fins stopped the trim sweep at ff in the band search
  (deck search64, 4 ps steps): "Timestep too small" at 1.04 ns, reported at xbias.enb, as in note
  osc-ff-step-phbuf. The same deck ran with 16 or 24 fins and with the 5-bit buffer, and failed at its first time
  point with commit 3218329. The pull-down is 16 fins and the rest of the centring comes from the falling path.
- Moving the merge gate behind the drive chain (the slow path in parallel with two inverters, the NOR driving the
  output stage) made the rising path 12 ps faster, so code 0 rose to 51.2%, and the output's fall followed the slow
  node's slope (6.8 to 8.2 ps from code 0 to 63), so the mean level fell 0.05 to 0.19% below duty x vdd (deck, tt).
- Driving the split inverter from the coupled gate node instead of the fast node slowed the slow path, because the
  gate node's swing is small: code 0 rose to 50.4% (deck, tt).
- Disabling merge's keeper left merge floating between the fast node's fall and the slow node's fall, and the ss
  range fell to 41.3 to 49.2% (deck).
- With every falling-edge device slvt and the rising path rvt, the centre drifts with the corner: code 32 gave
  50.36% at tt, 48.95% at ss and 49.98% at ff in the trim sweep of an intermediate version (two slvt switch fins a
  unit, 0.9 fF, slvt slow pull-down, drive devices 32 and 40 fins). The rvt slow pull-down narrows this in the
  deck. Widening the slvt drive devices to centre the tt code widens it again, and the step at ss grows with the
  range that ff needs.
- Centring by the drive devices alone (54 and 62 fins, commit 6293a94) put code 32 at 50.35% at tt in the deck,
  with the sweep at ss giving 41.45 to 53.93% and at ff 44.99 to 53.95% (steps up to 0.235% at ss, for the same
  design with 56 and 64 fins, commit 26a6c77). The wider pull-downs load merge, which the 6-fin rvt rising-edge
  device pulls down, and the wider pull-ups load drive1: the phase bench's seed 6 gave 1.254 ps at tt and 1.601 ps
  at ss, against 1.5 ps (runs stopped after seeds 6 and 7). The drive devices went back to 32 and 40 fins.
- The one-buffer deck's input is not a ring node at the slow and fast corners: the ring-driven sweep sat about 0.9%
  above the deck at ss and 0.9% below it at ff, and within 0.2% at tt. Confirm every corner with the sweep.

## Runs

Every figure comes from the transistor schematic (no model).

| run | command | commit |
|---|---|---|
| trim sweep, final | `signoff sim signoff/mpclk.toml trim_range --corner CORNER` (tt, ss, ff) | ddb24d5 |
| phase bench, final | `signoff sim signoff/mpclk.toml phase --corner CORNER` (tt, ss) | ddb24d5 |
| phase bench, first 6-bit version | `signoff sim signoff/mpclk.toml phase --corner tt` | 3218329 |
| trim sweep, first 6-bit version | `signoff sim signoff/mpclk.toml trim_range --corner tt` | 3218329 |
| trim sweep, drive devices 56 and 64 fins | `signoff sim signoff/mpclk.toml trim_range --corner ss` and `--corner ff` | 26a6c77 |
| phase bench, drive devices 54 and 62 fins, stopped after seed 6 (tt) and 7 (ss) | as above | 6293a94 |
| trim sweep, intermediate version (two fins a unit, 0.9 fF) | as above, tt, ss and ff | working copy, not committed |
| one-buffer deck | `SPICE_USERINIT_DIR=$PWD ngspice -b benches/phbuf_tt.sp`, and the same circuit at ss and ff with its sizes varied by hand | working copies |
