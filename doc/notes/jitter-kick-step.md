# Kicked runs at 3 ps against the 200-point rule

A jitter figure needs 200 time points a cycle, which is 1.54 ps at 3.25 GHz. The jitter bench's kicked runs (the run without kicks, the kicks into r0, into vring and from vring into r0, and the repeats at twice the charge) take 3 ps, which is 102.6 points a cycle at tt. The bench prints the points a cycle beside the ring's frequency before the first kick.

## Cause

The kicked runs are most of the bench's time. Each is a 14.6 ns transient of the whole oscillator core with its buffers (about 580 BSIM-CMG devices), 5095 time points at 3 ps and 9942 at 1.5 ps. At 1.5 ps the bench took 18.3 CPU minutes at tt against 13.7 at 3 ps, both on a loaded machine, and its budget is 8.

## What was done

The kicked runs stay at 3 ps. The bench was run at 1.5 ps (205 points a cycle) with nothing else changed, and every noise and sensitivity figure moves by less than 2% from the 3 ps run: random jitter by 0.02%, the ring line by 0.14%, and its check through the kicks from vring into r0 by 0.51%. The supply sensitivity by the ripple transient moves by 0.79% because its windows hold vring at the level of the run without kicks. Two figures move more, and both measure the simulator's own scatter: the kick fit's residual falls from 0.078 to 0.045 fs, and the kick linearity from 2.12% to 1.67% of the largest shift, against its limit of 10%. The earlier repeats at times of their own read 8.95% at 3 ps and 1.62% at 1.5 ps, which the note "Kick linearity read from time points, not from the ring" explains, and the bench no longer uses them. The ring's frequency before the first kick reads 0.04% higher at 1.5 ps. That is the trap rule's phase error over three cycles, and it cancels between a kicked run and the run without kicks.

## With the kicks closer together

The kicks are now one and a half periods and a twentieth apart, at the same twenty phases (note "Jitter bench run time"). Commit b13e936 put them one period and a twentieth apart, 3055 time points a kicked run at 3 ps, and the comparison was made again on that commit, with only the kicked runs' step changed to 1.5 ps (5842 time points a run, 205.0 points a cycle). Against the 3 ps run every figure moves by less than 2%: random jitter by +0.11%, the ring line by +0.61%, its check through the kicks from vring into r0 by +0.28%, r0's sensitivity for every source by +0.17%, the mean sensitivity at vring by -0.04%, and the supply sensitivity by the ripple transient by -1.07%. The kick linearity reads 0.88% against 0.52%, the fit residual 0.042 against 0.059 fs, and the ring's frequency before the first kick again 0.04% higher. The bench took 11.90 CPU minutes at 1.5 ps against 8.73 at 3 ps, on the same machine with a load average of 6 to 12. The run at 1.5 ps is `signoff sim signoff/mpclk.toml jitter --corner tt` on commit b13e936 with KICK_STEP set to 1.5e-12 and not committed.

## Runs

Each run is `signoff sim signoff/mpclk.toml jitter --corner tt` on the transistor schematic with 0.15 fF wire loads. The two pairs differ only in the kicked runs' step. Figures in ps rms unless named.

| figure | 3 ps, 71c961b | 1.5 ps, bfb87c0 | change | 3 ps, 5f77d76 | 1.5 ps, 1f2b0a1 | change |
|---|---|---|---|---|---|---|
| ring frequency before the first kick (GHz) | 3.2504 | 3.2517 | +0.04% | 3.2504 | 3.2517 | +0.04% |
| ring | 0.87412 | 0.87531 | +0.14% | 0.87412 | 0.87531 | +0.14% |
| ring, kicks from vring into r0 for their sources | 0.8703 | 0.87475 | +0.51% | 0.8703 | 0.87475 | +0.51% |
| ring, r0's sensitivity for every source | 1.4357 | 1.4359 | +0.01% | 1.4357 | 1.4359 | +0.01% |
| mean sensitivity at vring (rad/fC) | 0.010403 | 0.010407 | +0.04% | 0.010403 | 0.010407 | +0.04% |
| tail | 1.8024 | 1.8024 | +0.00% | 1.8326 | 1.8327 | +0.01% |
| bias | 1.5285 | 1.5285 | +0.00% | 1.5541 | 1.5541 | +0.00% |
| pump | 0.25122 | 0.25122 | +0.00% | 0.25122 | 0.25122 | +0.00% |
| filter | 0.34338 | 0.34338 | +0.00% | 0.34338 | 0.34338 | +0.00% |
| reference | 0.027484 | 0.027484 | +0.00% | 0.027484 | 0.027484 | +0.00% |
| random jitter (rj_ps) | 2.0481 | 2.0486 | +0.02% | 2.0747 | 2.0752 | +0.02% |
| supply sensitivity by the ripple transient (MHz/V) | 864.43 | 857.61 | -0.79% | 864.43 | 857.61 | -0.79% |
| supply jitter (supply_ps) | 26.154 | 26.153 | -0.00% | 26.593 | 26.592 | -0.00% |
| kick linearity (%) | 8.951 | 1.6208 | -81.89% | 2.1195 | 1.6741 | -21.01% |
| kick fit residual (fs) | 0.078396 | 0.044839 | -42.80% | 0.078396 | 0.044839 | -42.80% |
| CPU minutes | 13.1 | 17.513 | +33.69% | 13.701 | 18.319 | +33.71% |

The first pair repeats the five largest kicks three periods apart, and the second repeats all twenty at the same times. The tail step of the first pair ran after the supply steps, which moved the tail's figures by 1.6% and is why the bench runs it first (the note "Jitter bench run time" has the reason). Run folders: /work/runs/jitter-try1, jitter-try2, jitter-try3 and jitter-try4.
