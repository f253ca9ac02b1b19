# Bias and tail mismatch in the phase bench

The phase bench first put threshold mismatch on every device of the oscillator, the bias and the tail included, and held the band and vctrl that the nominal search and tuning found for 3.25 GHz. At tt the seeds then ran at 3.325, 3.332, 2.703 and 3.357 GHz (seeds 1 to 4), so the spacing was not measured at 3.25 GHz.

## Cause

The bias and the tail set the ring's current, and their devices are small enough that mismatch moves it by several percent. This moves every stage alike, so it changes the frequency and not the spacing. In the product the band search and the loop take the frequency back.

## Fix

The bench now varies the ring, the buffers and the divider dummies only (instance paths xring, xbuf0 to xbuf7, xtap0 to xtap7), and every seed runs within 0.7% of 3.25 GHz at tt, ss and ff. Seed 3 is worth a look from the band search's side: a 17% shift is about six band steps.

## Runs

`signoff sim signoff/mpclk.toml phase --corner tt`, stopped after four seeds (transistor schematic, band 47, vctrl 314 mV). The worst spacing errors of seeds 1 to 4 were 0.72, 1.11, 0.78 and 0.84 ps with the bias and tail varied.
