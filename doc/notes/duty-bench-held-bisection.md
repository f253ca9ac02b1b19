# Duty bench: held bisection and composed trim tables

## Cause

The duty bench read 4.1% at tt and 4.9% at ss after trim and failed at ff, and most of that came from the bench. Its detector run stepped the sixteen (phase, chop) combinations every clock cycle on one slow ramp, so each threshold rested on two or three decisions a direction, 14.4 mV apart, and a combination whose few decisions agreed was set to plus or minus infinity. Stepping select and chop every cycle also averaged away the detector's decision-dependent kick, which a calibration trial does not. A phase it could not resolve was replayed with a made-up code. The trim table started 12 cycles after power-up against a slow self-bias, so the mid code drifted by 0.45 to 1.16% within one run, and 26 of the 32 codes were interpolated.

## How the bench measures now

The bench tunes the oscillator as before: the band that the search picks, then vctrl for 3.25 GHz by a secant through two runs. A 10 ns warm-up run of the nominal oscillator at the mid code gives every seed's first run its starting point (.ic), and its last two 4-cycle windows must agree within 0.1%. Every transistor run uses trap with a 1.5 ps step, 205 points a cycle at 3.25 GHz. A 2 ps step was tried for run time and taken back: in the clean-clone CI run of commit 7f5ebb7 the two one-cycle halves of a slot at ff (seed 5, ph6, slot 7) differed by 0.053%, and the bench stopped on its 0.05% check. The same table deck rerun by hand gave at most 0.045% between the halves of any slot at 2 ps, with crossings read from a cubic through four samples, and 0.026% at 1.5 ps, so the difference is the step and not settling. On the confirming deck of seed 1 at ss a 2 ps step read every phase within 0.023% of a 1 ps run, and a 1.5 ps step within 0.009%. measure.window_duty now reads each crossing from that cubic (measure.fine_crossings), which the jitter bench already used.

For each of the ten seeds (mpclk.mismatch.SEEDS) the ring, buffers, divider taps and detector carry their own threshold shifts, and the bench runs the following.

| step | what is run | what is read |
|---|---|---|
| table run | bias, tail, ring, eight buffers, taps and spine loads, each buffer on its own bus of ten trim lines, all at codes 32, 0, 8, 16, 24, 40, 48, 56, 63, 32 after a 6-cycle lead-in | duty and mean level of each phase at the thermometer codes |
| detector | `dutydet.thresholds` on the seeded detector, held select and chop, bisection to 1 mV over +-40 mV from below and from above | up and down flip levels of each (phase, chop) |
| units run | each phase at its own codes: 32, then 8m, 8m+1, 8m+2, 8m+4 of every segment m that its searches can visit, the top of the last segment, and 32 | each least significant unit's share of its segment's step |
| replay | the logic's calibration on the composed mean levels | the code of each phase and every trial |
| confirming run | every phase at its own code, from the units run's last point | duty over the whole cycles of a 5-cycle window after 3 cycles of settling |

A slot holds a code for five cycles: two for the trim's load to settle (after a step from code 32 to 63 at ss the second cycle still read 0.035% off and the third 0.007%), then a window of three cycles with two whole cycles in it. Every slot's two cycles must agree within 0.05% of duty, and the mid code at the first and last slot of a run must agree within 0.1%. A run that misses either check fails the bench.

### Segments and composition

The first three trials of a 6-bit search are multiples of eight, so the table run and the detector's levels fix the segments in which each chop state's search can end: those between the lowest and the highest flip level of the phase. The mean of the two results lies between them or on the next multiple of eight, so the units run only measures these segments.

A code 8m + l is composed from its segment's lowest code and the units set in l. Each unit's share of the segment's step, (X(8m + u) - X(8m)) / (X(top) - X(8m)) with top 8m + 8 (63 in the last segment), is read within the units run, and the shares of a code's units are added and applied to the table run's own step. An offset or a gain between the two runs then cancels. Duty and mean level are composed alike. A code outside the measured segments has no value, and a replay that reaches one fails.

### Replay

The replay follows mpclk_dutycal: for each phase a 6-bit search in chop 0 and in chop 1, the mean (first + second + 2) >> 1 capped at 63, and one decision at the mean in each chop state, which lowers the code when both read above and raises it when both read below. The detector's raw output is sticky: a level between a combination's down and up levels keeps the previous raw decision, and the raw output carries through phase and chop changes. The replay starts with the raw output low. The log gives each phase's trials, and how many phases would end on another code had the output started high.

## Figures

The figures below come from `signoff sim signoff/mpclk.toml duty --corner tt --out build/sim-duty-tt` and the same command at ss, both run on commit 8dc667c. They are from the transistor schematic with 0.15 fF of wire load a net, ten mismatch seeds, at 3.25 GHz, with the phase buffer of commit 3218329, the detector of commit 522d894 and a 10 ns warm-up. The ff run (commit cb723c6) stopped in the band search before its first seed (note duty-bench-ff-band-search), so ff has no figures.

| figure | tt | ss |
|---|---|---|
| err_max_pct, worst \|duty - 50%\| after trim, confirming runs | 0.148 (seed 8 ph7) | 0.426 (seed 1 ph4) |
| err_untrimmed_max_pct, mid code | 1.200 | 3.013 |
| composition_err_max_pct, composed table against confirmed duty | 0.033 | 0.044 |
| trim_low_pct, highest duty at code 0 | 46.31 | 44.79 |
| trim_high_pct, lowest duty at code 63 | 53.65 | 49.81 |
| trim_step_max_pct, largest step between composed codes | 0.237 | 0.132 |
| detector_offset_max_mv, half the chop states' difference | 6.44 | 6.81 |
| detector_hysteresis_max_mv, up less down | 0.25 | 0.25 |
| band, vctrl_v | 44, 0.3215 | 103, 0.3194 |

At tt every trimmed phase lands within 0.15% of 50%. The two chop results of a phase differ by 0 to 12 codes, as the detector's offset of that seed (up to 6.4 mV each way, at 1.1 mV of mean level a code) makes them, and their mean cancels it. The mid code held within 0.012% between the first and last slot of every run, and the two halves of every slot agreed within 0.018%.

At ss the trim tops out near 50% (49.81% to 50.77% at code 63), so the chop state whose flip lies 4 to 7 mV above the mid level ends its search at 63 in 59 of the 80 phases. The mean of the two results then sits up to half the detector's offset low, which gives the 0.43% after trim. A wider trim range at ss, or a smaller detector offset, would remove most of it.

The detector's flips from below and from above differ by 0.25 mV or less, in either sign, which is below the 1 mV resolution of the bisection, so the held trials show no hysteresis that the bench can resolve. The replay treats a negative difference as read, and in no seed would a high start of the raw output have moved a code.

### Later buffer and detector, partial runs

With the buffer of commit ddb24d5 (trim centred on code 32) and the tree-mux detector of commit eca8a07, the runs below were stopped before their last seed, so they give no figure. At ss (commit 4daaaa6) the trim spans about 44.7% to 56.0%, and seeds 1 to 4 trimmed every phase to within 0.20% of 50% (seed 1 ph2, 50.196%), with no chop state's search ending at 63. At ff (commit 1adffbb) the trim spans about 46.9% to 55.9%, and seed 1 trimmed every phase to within 0.10% of 50%, its composed table within 0.022% of the confirmed duty. Seed 1 took about 8 CPU minutes at ff, so a whole ff run will need more than the 90 minutes of the bench entry, which now says 120.

## CPU by stage

| stage | tt (min) | ss (min) |
|---|---|---|
| tuning: band search and two vctrl runs | 2.20 | 1.81 |
| warm-up run | 0.46 | 0.41 |
| table runs, ten seeds | 19.55 | 18.03 |
| detector thresholds, ten seeds | 8.09 | 8.33 |
| units runs, ten seeds | 18.73 | 18.48 |
| confirming runs, ten seeds | 2.81 | 2.56 |
| total | 51.8 | 49.6 |

The bench takes about four times the aim of 12 CPU minutes a corner. A slot costs five cycles at 205 points a cycle, and a seed needs 17 to 25 slots, so the table and units runs take three quarters of the time. The units runs could drop the segments that lie only between the two chop states' bands (up to four of their 15 slots), and the table run's 6-cycle lead-in could be shortened, since the mid code held within 0.012%. Neither was tried.

## The warm-up's step

The clean-clone CI run of commit 7f5ebb7 stopped the bench at tt in its warm-up: ph1 read 52.588% and 52.483% in the last two 4-cycle windows, 0.105% apart against the 0.1% check. The warm-up then stepped at 4 ps, and the difference is the step, not settling. The same deck rerun by hand for 60 ns at 4 ps gives window-to-window differences of up to 0.13% that repeat every 25 ns, a beat of the time grid against the period, while at 2 ps the windows agree within 0.015% from 10 ns to 30 ns (ph1 52.525 to 52.550%). The warm-up now steps at the slots' 2 ps. The 30 ns stop was set at ff from a 10 ns run at 4 ps that moved 0.1%, most likely the same beat. The warm decks of the clean-clone CI run of commit 01a6732, rerun by hand to 10 ns at 1.5 ps, read their last two 4-cycle windows within 0.0001% (ss) and 0.014% (ff), where the 30 ns runs of that CI run read 0.000% and 0.014%, so the warm-up now stops at 10 ns (about 4.7 CPU minutes less a corner).

## Seeds side by side

In the clean-clone CI run of commit ce4a4e2, stopped by hand after about 100 minutes, the bench took 7 to 11 CPU minutes a seed at each corner, with eight benches and other runs on the 8 cores (seed 7 at tt ended 71.1 CPU minutes into the run, seed 3 at ff 42.3), so one corner holds a core for about 100 minutes. Commit c78bbaf ran the seeds two at a time in worker processes, each from the same warm state. A hand run of three seeds at tt gave the same trimmed duties as the serial run, and the clean-clone CI run of commit 01a6732 ended the bench at tt, ss and ff (99.2, 93.3 and 106.8 CPU minutes). But the sign-off tool starts one run a core, so the three duty corners' second workers put about ten runs on the 8 cores, and the lock bench's whole-loop transient, at about 80% of a core, was stopped by its 90-minute time-out after 64 CPU minutes (note lock-bench-time-out). A bench that takes more than its one core at the same priority only moves its cost onto the others, so commit 414f712 ran the seeds one at a time again.

A serial corner, though, holds its core for about 100 minutes from the 24th minute of the run (ss and ff start when the phase runs end), which alone takes the whole CI run past 120 minutes. The seeds now run in four worker processes (duty.run_seeds, SEED_WORKERS). The first keeps the bench's priority, and the other three run at nice 19, so they take only cores that no other run wants and the lock and the other benches keep theirs. Once every seed has started, the bench sets every worker and its ngspice run back to its own priority, so the last seeds never wait on a starved worker. The figures do not depend on the number of workers, since each seed starts from the same warm state and reads nothing of another's. The CPU time stays what it is; the wall time falls as far as idle cores allow. When a seed fails, the bench kills the seeds still running: in the clean-clone CI run of commit 0b0d1ab the run at ss failed on seed 1's detector step 24 minutes into the CI run (8 minutes after it started), and then waited until the 71st minute for seeds held by starved workers at nice 19.
