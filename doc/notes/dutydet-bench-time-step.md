# Duty detector transients stalling above a 5 ps step

## Cause

The duty bench runs the detector alone for 96 reference cycles to find its thresholds. With a largest step of 10, 20, 50 or 100 ps, every run stopped at the first or second clock edge with "Timestep too small ... trouble with node clk", whether the clock came through 50 ohm, 1 kohm or straight from the source. Gear integration, tighter reltol, looser vntol, abstol or chgtol, a larger itl4, slower clock edges (100 ps), extra breakpoints before each edge and a capacitor on clk did not help. Without the reset devices, or without the hold latch, the runs stalled in the same way. A lone nmos and pmos on the same clock ran at 50 ps.

## Fix

The bench runs the detector at a 5 ps step, which finished every run tried. It then costs about 0.9 s of CPU a reference cycle, most of the bench's time, so the bench takes its decisions from one slow sweep with the selects and chop stepped at every cycle instead of one sweep a phase.

## Runs

Threshold decks of mpclk/benches/duty.py at tt, seed 1, varied by hand in the bench's run folder: the first 40 ns at each step and option.
