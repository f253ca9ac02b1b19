# Lock run tracking the slow relaxation of its own start

In the sign-off run of the lock bench (tt, band 47, N = 13) the phase error sat between -19 and -21 ps from 330 to 480 ns, while vctrl fell in a straight line at about 27 mV/us. A type-II loop holds a steady error like that only while it tracks a ramp of the oscillator's frequency, here about 1%/us at fixed vctrl. The same run showed the top about 1% slower than the band search had read, because the loop pulled vctrl up by 29 mV within its first 60 ns.

## Cause

The top starts by `uic` from the operating point of the smaller core circuit (see the lock bench start note). The .ic lines set the nodes, but the BSIM-CMG devices do not take their charges from them. At the first time point 6.1 mA flowed into the ring's supply, vring stood at 9 mV instead of 373 mV and fine_gate at 0.81 V instead of 0.43 V, so the ring started from a jolt and not from its balance point.

The jolt pushed the band mirror's filtered gate (xtail.bias) 1.5 mV and the offset gate (xtail.ctat_gate) 0.9 mV away from their diodes. With vc_preset low from the start, each gate then returned through its 150 kOhm filter resistor with a time constant of 320 ns. The tail current started 1.3% low, so the ring ran 0.9% slow at 40 ns and was still 0.17% slow at 600 ns. No slow mode of the design itself was involved. The sequencer keeps vc_preset high through the band search, and the bypass switches settle both gates in about 12 ns.

| run (core at band 47, vctrl held at vmid, tt) | 20 to 40 ns | 250 to 260 ns | 470 to 480 ns | settled |
|---|---|---|---|---|
| vc_preset low from the start: ring frequency (GHz) | 3.2160 | 3.2297 | 3.2368 | 3.2390 at 600 ns, still rising |
| the same, tail current (uA) | 429.7 | 432.5 | 433.9 | |
| the same, xtail.bias less iref_band (mV) | 1.35 | 0.67 | 0.34 | |
| vc_preset high throughout: ring frequency (GHz) | 3.2423 | 3.2445 | | 3.2445 from 60 ns |
| the same, tail current (uA) | 435.1 | 435.5 | | 435.5 |

Between 250 and 470 ns the first run's frequency rose by 0.22%, the 1%/us that the loop had tracked.

## Fix

The lock bench now starts as the sequencer leaves the band search, with vc_preset high, cp_en low and the detector held reset, and runs the whole closing in one transient:

1. The divider is released after 30 ns of preset. At the close, 13 ns later, the ring is within 0.02% of its settled frequency.
2. The run pauses after the second fb edge. The reference, off until then, is started so that its first edge leads the predicted third fb edge by 100 ps.
3. It pauses after the third fb edge, measures the first clk_ref edge against it and moves the reference by the remainder while the reference is high, so the move makes no step.
4. vc_preset falls, cp_en rises and pfd_rst falls together (the close), and the fourth fb edge is the first compared.

The separate 15 ns probe run is gone, so the start costs one 43 ns stretch of the top instead of a probe and a repeated start. mpclk.benches.common.top_deck takes `sequenced=True` for a run that moves its sources this way. tests/test_slots.py replays the closing lines on sources and checks the first compared error and the closing time.

## Runs

The core deck of the band search (bias, pump, filter, tail, ring, eight buffers with spines and divider dummies, band 47, vctrl held at 0.3005 V, 4 ps step) was run by hand from the lock bench's .ic point at tt for 600 ns with vc_preset low and for 200 ns with it high, with the tail current metered into vring. The transistor schematic was used in both runs, with the sign-off tool's header and cells for the lock bench. The frequency is that of the differential ring pair r0 - r4 in each window.

The lock bench at tt (`signoff sim signoff/mpclk.toml lock --corner tt`, transistor schematic) then gave:

| run | loop closed | stopped | first error | offset over the last 40 ns | vctrl over the last 40 ns | ph0 | CPU minutes |
|---|---|---|---|---|---|---|---|
| sign-off run, before | 10 ns | 480 ns | 99.9 ps | -19.5 ps | falling 27 mV/us | 3.24987 GHz | 49.6 |
| 40 ns preset hold | 52.7 ns | 362.7 ns | 98.5 ps | +9.5 ps, falling | 312.91 mV, +0.4 mV/us | 3.25017 GHz | 52.6 |
| 30 ns preset hold (this tree) | 42.8 ns | 352.8 ns | 98.2 ps | +9.7 ps, falling | 313.00 mV, -0.02 mV/us | 3.25019 GHz | 42.0 |

In both new runs the error falls from its first 100 ps without a sign change and decays with a time constant of 143 to 161 ns, the loop's own tail, and vctrl stays flat to within 1 mV/us (averaged over each reference period). The offset figure is the mean of a tail that is still falling toward zero, not a static offset. Between the two runs the pump's reference sink in analog/bias.sp went from 16 to 15 fins (Icp 200 uA at tt), so the 30 ns run also has a 5% lower pump current. The core and top runs above came before that change, which does not touch the band reference. The first error falls 1.8 ps short of 100 ps because the fourth fb period was 1.8 ps shorter than the second, from which the bench predicted it (vc_preset falls in between).
