# Hybrid loop run and its time step

The loop bench's hybrid run puts the transistor reference buffer, detector, pump, filter and bias around the fitted Verilog-A oscillator and the XSPICE divider. Between reference edges only the oscillator and the filter move, so the run should take far longer steps than the 3 ps that the whole top needs.

## Cause

With a maximum step of 8 to 20 ps the time step collapsed ("Timestep too small") at the first switching of the detector after its reset was released, or at the first edge of the reference. The collapse followed whichever transistor edge came first. It did not depend on the oscillator or the divider, since a copy of the deck with both removed collapsed at the same point. It did not depend on the integration method (trap, gear, and gear at order 1 all failed), on KLU against Sparse, on the reference's 50 ohm source and pad, or on starting by uic from the operating point. The same deck ran with a 3 ps maximum step, like the lock bench, but at 1.4 CPU seconds a nanosecond. That is 3 ps steps through the quiet 3.5 ns of every reference cycle.

## Fix

The hybrid deck carries a PWL source on its own 1 kOhm load, with a breakpoint every 8 ps inside a window around each reference edge (0.15 ns before to 0.55 ns after the rising edge, 0.05 ns before to 0.25 ns after the falling one) and around the release. ngspice cuts the step at each breakpoint, so the step stays under a few picoseconds wherever the detector, the pump or the fb buffer switch, and grows to the oscillator's own bound in between. A run that still collapses is repeated with a 4 ps and then a 2 ps comb. The windows hold the fb edge while it lies within about 0.4 ns of its reference edge, which covers the bench's 100 ps step.

A 12 ps comb collapsed at the detector's release, and an 8 ps comb ran through at tt and ss. At ff the hybrid's own operating point failed (gmin and source stepping, with NaN on the reference buffer's nodes), so the bench then starts the run by uic from the top's operating point of the bias, pump and filter, with a comb over its first nanosecond too. That run collapsed with the 8 ps comb 0.2 ns after the fifth reference edge and ran through with the 4 ps comb.

## Runs

Cuts of the hybrid deck at tt run by hand to 21, 26, 30 and 60 ns: maximum steps of 3, 8 and 20 ps, trap, gear and gear at order 1, KLU, no pad, 200 fF pad, uic from the operating point, the oscillator and divider removed, and combs of 3, 8 and 12 ps. The 8 ps comb ran 60 ns at 0.45 CPU seconds a nanosecond against 1.4 for the 3 ps step. `signoff sim signoff/mpclk.toml loop` at tt, ss and ff, where the whole hybrid run of about 340 ns took about 0.9 CPU seconds a nanosecond with the oscillator and divider in it.

## The ten whole-top cycles against the edge-timing step

The ten cycles of the whole top step at 3 ps, 103 points a ph0 cycle, under the 200 that edge timing needs. Their deck from a loop bench run at tt on commit ce4a4e2 (the bench's own fit, operating point and top_cycles, only the cycles run kept) was rerun by hand with only its step at 1.5 ps (206 points a cycle), and both raw files were read by the bench's own code. Transistor schematic, 0.15 fF wire loads.

| figure | 3 ps | 1.5 ps | 3 ps less 1.5 ps |
|---|---|---|---|
| cycles_first_error_ps | 41.65 | 38.52 | +3.14 |
| cycles_last_error_ps | 2.26 | -5.07 | +7.33 |
| cycles_balance_ps | 2.57 | 2.83 | -0.26 |
| cycles_charge_fc | 6.914 | 6.317 | +0.597 |
| cycles_fout_ghz | 3.2532 | 3.2536 | -0.0004 |

The 1.5 ps run took 18.1 CPU minutes, and the 3 ps run 10.8 under a heavier load on the same machine, so the cycles stay at 3 ps and the log prints each edge figure with its difference at tt beside it (loop.STEP_ERROR). The error is measured at tt only, and the last error's 7.3 ps is larger than the figure itself, so the three edge figures are read as a check that the loop corrects in the right direction (count_ok, sign_ok), not as timings. They gate no row.
