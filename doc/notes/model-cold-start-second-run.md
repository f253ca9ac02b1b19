# Cold starts repeated for bands the fit had not measured

The model bench's cold start runs the logic's band search on the fitted loop, whose oscillator takes each band's frequency from the fit's table. A band that the logic visits and the fit did not measure is then measured, with its neighbours, and the cold start is run again, so that every band the logic sees is a measured one. On de76c43 this happened at N = 10 (bands 21 and 22), and once the fit measured fewer speculative bands, at N = 13 too (band 47). Each case cost a band run and a second cold start.

## Cause

The logic does not decide a trial by comparing frequencies. It releases the divider and counts the detector's flags for about 16 reference cycles, and the last flag decides. fb starts a few VCO periods late (the divider's extra first cycle and the delays from the release), so a trial that runs fast reads fast only once its fb edges have slipped by that much and the flag window. A trial a little fast therefore reads slow. At tt the logic kept band 46 at 1.0% fast for N = 13 and band 20 at 1.6% fast for N = 10, and dropped band 47 at 1.8% and band 21 at 2.9%. At ss it kept band 109 at 2.0% (N = 13) and band 55 at 1.8% (N = 10), and dropped band 110 at 2.3% and band 56 at 2.5%. The fit's replay compares frequencies and drops them, so it never measured the path below them.

## Fix

The model bench asks the fit to measure, at the cold-start ratios 13 and 10, the trials of both decisions wherever a trial lies between the target and 0.3 / N fast (2.3% at N = 13, 3% at N = 10). At tt this adds bands 21, 22 and 47 to the fit's second run, and both cold starts run once. At ss the second run holds 27 bands, and both cold starts again run once. The zone at N = 13 only just covers what the logic did at ss, so a wider threshold at another corner falls back to the repeated cold start. The fit's own bands and gains are unchanged, and a band the logic still visits outside that zone is measured and the cold start repeated, as before.

## Runs

`signoff sim signoff/mpclk.toml model --corner tt` on de76c43 (runs model-before and model-before2), 5f31419 (model-try1, which repeated both cold starts) and c762b58 (model-after1), and `--corner ss` on ee42180 (model-after1-ss), transistor schematic for the fit and the fitted model for the loop.
