# Bias enable stalling the transient

## Cause

The first bias inverted en with a plain inverter. With en high, its output enb sat within a few nanovolts of 0 V, and the pull-down device carried nothing but the gate leakage of the devices that enb holds off. Transients then stopped with "Timestep too small" at that net. The preset bench stopped at the rising edge of bias_en, and the drift bench stopped at -40 C with "trouble with node xbias.enb". The cause appears to be numerical, because the net itself did not move (it stayed between 10.93 and 11.02 nV in a run that passed with a 1 TOhm shunt on every node).

## Fix

enb is now pulled up by 200 kOhm (times rscale) and pulled down by one low-threshold device, so the pull-down carries about 3.5 uA while the bias is enabled and no current when it is off. The preset bench then runs with a 10 ps step, where it had needed a 1 ps step before. The start-up transient of benches/bias_tt.sp still stalls at the edge of bias_en with a 10 ps step, so that deck keeps a 1 ps step.

## Runs

benches/preset_ss.sp at ss (0.665 V, 125 C, rscale = cscale = 1.2), before and after. mpclk/benches/drift.py at tt, run drift0_m40 (-40 C), before and after. The drift bench still stalls at -40 C for another reason (see drift-bench-step.md).
