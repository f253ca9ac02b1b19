# Oscillator bench operating point at ff (open)

This failure is not fixed. At ff (0.735 V, -40 C, rscale = cscale = 0.8) mpclk/benches/osc.py stops at its second transient (bands 32 to 63, vctrl starting at 0.15 V). The operating point fails with "Timestep too small" at xbias.enb, and every node voltage is NaN.

## Cause

The cause is not known. The same deck with the previous tail (analog/vcotail.sp before the fine path and offset were reworked) failed in the same way after 95 s of operating-point iterations, so the tail change did not cause it. The node is the one described in the note on the bias enable pull-up, where a transient stalled for numerical reasons. A hand deck of the same bias, tail, ring and buffers at ff, -40 C, band 32 and vctrl = 0.15 V started from its operating point and ran normally (3.78 GHz).

## Runs

`signoff sim signoff/mpclk.toml osc --corner ff`, run osc_32. Its deck was then rerun by hand in a scratch folder as an operating point alone, once with the current cells and once with the previous tail.
