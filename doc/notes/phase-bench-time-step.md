# Phase bench time step

The phase bench reads the rising-edge spacings of the eight phases to a few hundredths of a picosecond, so its measured runs (nominal, both trim ends and the seeds) fall under the step rule for edge timing, at least 200 time points a cycle. They ran at a fixed 2 ps step, which is 154 points a cycle at 3.25 GHz. The tuning runs read only a frequency, where 50 points a cycle are enough.

## Cause

The step had been chosen for a frequency and was never counted against the rule for edge timing. ngspice took every step at the 2 ps bound (4316 points in the 28-cycle nominal run of the baseline), so the bound sets the count.

A plain 1.5 ps step (205.04 points a cycle) met the count but not the accuracy. Each edge then meets the step at nearly the same phase cycle after cycle, and that phase drifts by only 0.04 of a step a cycle. In the nominal run the spacings read cycle by cycle swung by +-0.04 ps with a beat of about 28 cycles, the 8-cycle means kept up to 0.02 ps of it, and the nominal run moved by 0.037 ps between its two windows against 0.007 ps at 2 ps. At 2 ps (153.8 points a cycle) the edges had met the step at well spread phases by chance.

## Fix

The tuning runs keep the 2 ps step (154 points a cycle). The measured runs take their step from the frequency that the tuning read, at 205 and three eighths points a cycle (1.4974 ps at 3.2518 GHz at tt). Over each 8-cycle window every edge then meets the step at eight phases spread evenly, and the step's error averages out. The bench counts the fewest time points in any cycle that each run reads, fails a run under its rule (50 for the tuning runs, 200 for the measured ones), and prints the count of each run and the figures `tune_points_a_cycle` and `spacing_points_a_cycle`.

With this step the nominal run's spacings read cycle by cycle still swing by +-0.04 ps, but their 8-cycle means stay within 0.005 ps, and its spacings match the 2 ps run's to 0.01 ps (38.45 to 38.46 ps).

The tuning's frequency at 2 ps is 0.018% under the same deck's at 1.5 ps (3.25058 against 3.25117 GHz at 312.5 mV, band 44, tt), well inside the tuning's tolerance of 0.2%. At 3, 4 and 6 ps it was 0.048%, 0.088% and 0.26% under.

## Runs

Transistor schematic with 0.15 fF wires at tt, `signoff sim signoff/mpclk.toml phase --corner tt`: commit de76c43 at 2 ps (run folder phase-before), commit a3cf1f9 at a fixed 1.5 ps (run folder phase-try1, stopped after its nominal run) and commit b52c0c5 with this fix (run folder phase-try2). The step sweep is a hand run of the bench's tuning deck at band 44 and 312.5 mV. The cycle-by-cycle spacings were read from each run's nominal.raw with the bench's own phase_spacing.

With this fix the worst spacing error over the ten seeds is 0.968 ps (seed 6) against 0.963 ps at 2 ps, and every seed's worst error is within 0.005 ps of its value at 2 ps. The sigma is 0.369 ps in both. The nominal error (0.005 against 0.004 ps), the trim shift (0.009 against 0.002 ps) and the largest settling move (0.031 against 0.043 ps) differ by no more than the step's residue of about 0.01 ps.
