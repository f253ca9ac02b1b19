# Phase buffer trim: the range sits above 50% at tt

## Cause

With the first stage of the phase buffer widened (16 fins, Rbias 50 kohm, Ccouple 12 fF; the attempt in note phbuf-first-stage-mismatch, since taken back), the drive stages kept their skew toward the falling edge. The buffer as it is gives 53.4% at mid code in the same hand deck (54.3% widened), so its range sits above 50% as well. In the duty bench at tt (3.25 GHz, band 47, vctrl 0.325 V, ten mismatch seeds, transistors) the reset code 16 gives 53.5% to 54.2%, code 0 gives 49.4% to 49.9% and code 31 gives 57.4% or more. The trim spans about 8% as the plan asks, but only about 0.5% of it lies below 50%, so a phase that runs long or a detector that reads low cannot be trimmed down, and the logic's first chop result then ends at code 0.

## Fix

Move the whole curve down by about 4% (13 ps of falling-edge delay at 3.25 GHz), so that code 16 gives 50% at tt: skew the drive stages less toward the falling edge, or shorten the slow path's fixed delay. The step (0.27% a code at tt) and the span then stay as they are.

## Runs

`signoff sim signoff/mpclk.toml duty --corner tt` (figures trim_low_pct, trim_high_pct, err_untrimmed_max_pct) with the cells as its log names them (phbuf f9b5466d, delaycell f65b0943).
