# Kick linearity read from time points, not from the ring

The jitter bench repeats its kicks into r0 at twice the charge and stops when a repeat differs from twice its original by more than 10% of the largest shift. With 0.25 fC kicks the check read 8.21% at tt, close to its limit.

## Cause

Most of the 8.21% came from the simulator's time points, not from the ring.

- The ring edges were read by straight lines between samples 3 ps apart. A kicked run and the run without kicks sample an edge at different places once the kick has moved it, so each edge moved by a few femtoseconds at random. The kick fit's residual was 4.0 fs, and its slow part (9% of the shifts, changing sign from kick to kick) was mostly this scatter. The same raw files, read with crossings from a cubic through two samples on either side, gave a residual of 0.22 fs and slow parts under 0.003 ps.
- The five repeats ran at times of their own, three periods apart. Their breakpoints were not in the run without kicks, so the two runs took different time points from the first repeat on. The trap rule's phase error then jumps at each repeat by tens of femtoseconds, and that jump looks exactly like part of the kick's shift. The fit's residual does not show it. With 0.125 fC kicks and cubic crossings the same check read 8.95% at 3 ps and 1.62% at 1.5 ps, where the trap rule's error is four times smaller.

## Fix

- The kicks carry 0.125 fC. The largest moves an edge by 0.11 ps at tt, against a fit residual of 0.08 fs.
- Every edge of a kicked run and every r0 - r4 rise is read from the cubic through the two samples on either side of its crossing.
- Every kick into r0 is repeated at twice the charge at the same times as the first run. The repeat run then keeps the breakpoints of the run without kicks, and each repeat meets the ring after the same history of kicks as its original. The larger kicks before a repeat move the ring by up to 0.8 degrees, so the single kicks are interpolated to each repeat's own phase. All 20 kicks are compared, and the limit stays at 10% of the largest shift.

The repeat run is now as long as the other kicked runs (5095 time points at tt, against 2412 before), which costs about a CPU minute a corner.

## Runs

Each run is `signoff sim signoff/mpclk.toml jitter --corner tt` on the transistor schematic with 0.15 fF wire loads.

| commit | kicks | repeats | step | linearity | repeat fit residual | run folder |
|---|---|---|---|---|---|---|
| de76c43 | 0.25 fC, straight-line edges | 5 largest, 3 periods apart | 3 ps | 8.21% | 6.5 fs (refit by hand) | /work/runs/jitter-before |
| 71c961b | 0.125 fC, cubic edges | 5 largest, 3 periods apart | 3 ps | 8.95% | 0.92 fs | /work/runs/jitter-try1 |
| bfb87c0 | 0.125 fC, cubic edges | 5 largest, 3 periods apart | 1.5 ps | 1.62% | 0.16 fs | /work/runs/jitter-try2 |
| 5f77d76 | 0.125 fC, cubic edges | all 20, same times | 3 ps | 2.12% | 0.13 fs | /work/runs/jitter-try3 |
| 1f2b0a1 | 0.125 fC, cubic edges | all 20, same times | 1.5 ps | 1.67% | 0.09 fs | /work/runs/jitter-try4 |

At ss the same bench (commit c0521c1, `--corner ss`, /work/runs/jitter-ss) reads 0.48% with a repeat fit residual of 0.21 fs, and its random jitter is 2.13 ps. The cubic refit of the first run's raw files was made by hand with the bench's own kick fit. ff was not run.
