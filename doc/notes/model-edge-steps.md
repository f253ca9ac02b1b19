# Behavioural divider missing oscillator edges

## Cause

The oscillator first bounded the time step only ahead of each rising edge of ph0. Nothing placed a time point inside each low half cycle, so where the steps grew towards their 100 ps limit the divider's adc_bridge saw no low level between two rising edges and dropped whole clock cycles.

## Fix

The step is now bounded to land vco_tres (0.2 ps) past every rising and every falling crossing of ph0. The bridge then sees every edge, and always 0.2 ps past it, so the edge jitter that the bridge adds stays far below 0.1 ps.

## Runs

A hand deck of the behavioural loop at tt, N = 13, 24 ns, printed the divider's clock events (eprint). Before the fix the events showed gaps of up to 3.5 ns where the period is 0.3 ns. After it every rising-edge interval was one period.
