# Oscillator bench stalled with the divider's dummy

Each buffer output in the osc bench is loaded by a 2-fin inverter that stands for the prescaler's clock input. When that was replaced by the divider's own dummy (divload in analog/divider.sp, the 2-fin inverter followed by a 4-fin one), the bench's first transient stalled with "Timestep too small" at its 4 ps step at tt and ff, and the range rows had no value.

## Cause

Not found. The second inverter's output node carries only its wire load, the kind of fast node that stalled the pfd bench before its clock-pin outputs were given wire loads.

## Fix

The bench keeps the single 2-fin inverter, which was run green at every corner. The divider dummy's second stage is left out of the osc bench's load, and the difference stands on the pending list.

## Runs

`signoff run signoff/mpclk.toml` on a clean clone, osc bench, runs osc_0 at tt and ff.
