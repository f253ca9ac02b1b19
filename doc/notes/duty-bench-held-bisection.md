# Duty bench: held bisection and composed trim tables

## Cause

The duty bench read 4.1% at tt and 4.9% at ss after trim and failed at ff, and most of that came from the bench. Its detector run stepped the sixteen (phase, chop) combinations every clock cycle on one slow ramp, so each threshold rested on two or three decisions a direction, 14.4 mV apart, and a combination whose few decisions agreed was set to plus or minus infinity. Stepping select and chop every cycle also averaged away the detector's decision-dependent kick, which a calibration trial does not. A phase it could not resolve was replayed with a made-up code. The trim table started 12 cycles after power-up against a slow self-bias, so the mid code drifted by 0.45 to 1.16% within one run, and 26 of the 32 codes were interpolated.

## How the bench measures now

The bench tunes the oscillator as before: the band that the search picks, then vctrl for 3.25 GHz by a secant through two runs. A 10 ns warm-up run of the nominal oscillator at the mid code gives every seed's first run its starting point (.ic). Every transistor run uses trap with a 1.5 ps step, 205 points a cycle at 3.25 GHz.

For each of the ten seeds (mpclk.mismatch.SEEDS) the ring, buffers, divider taps and detector carry their own threshold shifts, and the bench runs the following.

| step | what is run | what is read |
|---|---|---|
| table run | bias, tail, ring, eight buffers, taps and spine loads, each buffer on its own bus of ten trim lines, all at codes 32, 0, 8, 16, 24, 40, 48, 56, 63, 32 after a 6-cycle lead-in | duty and mean level of each phase at the thermometer codes |
| detector | `dutydet.thresholds` on the seeded detector, held select and chop, bisection to 1 mV over +-40 mV from below and from above | up and down flip levels of each (phase, chop) |
| units run | each phase at its own codes: 32, then 8m, 8m+1, 8m+2, 8m+4 of every segment m that its searches can visit, the top of the last segment, and 32 | each least significant unit's share of its segment's step |
| replay | the logic's calibration on the composed mean levels | the code of each phase and every trial |
| confirming run | every phase at its own code, from the units run's last point | duty over four whole cycles after one cycle of settling |

A slot holds a code for four cycles: one for the trim's load to settle, then a window of three cycles with two whole cycles in it. Every slot's two cycles must agree within 0.05% of duty, and the mid code at the first and last slot of a run must agree within 0.1%. A run that misses either check fails the bench.

### Segments and composition

The first three trials of a 6-bit search are multiples of eight, so the table run and the detector's levels fix the segments in which each chop state's search can end: those between the lowest and the highest flip level of the phase. The mean of the two results lies between them or on the next multiple of eight, so the units run only measures these segments.

A code 8m + l is composed from its segment's lowest code and the units set in l. Each unit's share of the segment's step, (X(8m + u) - X(8m)) / (X(top) - X(8m)) with top 8m + 8 (63 in the last segment), is read within the units run, and the shares of a code's units are added and applied to the table run's own step. An offset or a gain between the two runs then cancels. Duty and mean level are composed alike. A code outside the measured segments has no value, and a replay that reaches one fails.

### Replay

The replay follows mpclk_dutycal: for each phase a 6-bit search in chop 0 and in chop 1, the mean (first + second + 2) >> 1 capped at 63, and one decision at the mean in each chop state, which lowers the code when both read above and raises it when both read below. The detector's raw output is sticky: a level between a combination's down and up levels keeps the previous raw decision, and the raw output carries through phase and chop changes. The replay starts with the raw output low. The log gives each phase's trials, and how many phases would end on another code had the output started high.

## Figures

The figures at each corner are listed below with the runs that made them.

## CPU by stage
