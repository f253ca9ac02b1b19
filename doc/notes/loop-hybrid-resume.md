# Hybrid run resumed after a pause

The loop bench's hybrid run (transistor reference buffer, detector, pump, filter and bias with the fitted Verilog-A oscillator and the XSPICE divider) ran for a fixed 84 reference cycles, about 340 ns, while its step settled in 130 to 250 ns. A first attempt ended it early by the lock bench's method: the transient paused after each reference edge from cycle 19 on (`stop when time > ...`, then `resume`), and the control block measured that cycle's phase error and the filter's charge and ended the run once the last ten errors lay within 5 ps of the pump's balance.

## Cause

The first `resume` collapsed the time step at once ("Timestep too small", a step of 6e-23 s, 5 ps after the pause). It did so with the 8 ps and 4 ps step combs, with gear and with trap, and at a pause at 11 ns in a quiet stretch of the cycle as well as at 83 ns. The same pause and resume work in the lock bench, whose deck holds no XSPICE device and only pulse sources. Without the step comb the hybrid collapses at the detector's release before any pause, as it always did, so the comb could not be tested apart. The likely cause is the breakpoint bookkeeping of the XSPICE devices and the PWL sources across a pause, which was not traced further.

## Fix

The hybrid's length is set before the run instead. The linear model (mpclk/loop.py) with the fitted pump, gain and delay gives the settling of the nominal 100 ps step, and the hybrid runs for 1.3 times that plus the ten cycles that the step response needs inside the run, and never for more than 84 cycles. agree_settle allows the model 20% from the hybrid, that is a hybrid up to 1.25 times slower than the model. A hybrid that has not settled with ten cycles to spare is refused by step_response, so the bench fails rather than giving a figure from a run that was too short.

## Runs

`signoff sim signoff/mpclk.toml loop --corner tt` with the paused stop rule (stopped by hand after the collapse with the 8 ps comb), and hand runs at tt of its hybrid deck paused at 11 ns and resumed: as built, with trap, and with the comb removed (transistor detector, pump, filter and bias with the fitted oscillator and divider).
