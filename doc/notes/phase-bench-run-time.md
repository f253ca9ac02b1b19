# Phase bench run time

The phase bench took 16.1 to 17.2 CPU minutes a corner in CI against a budget of 8. Besides the ten seeds that give the figure, every corner ran the split of the spread by source: seeds 1 to 4 again with the ring's devices varied only, then with the buffers' and divider dummies' only. Those eight runs were a third or more of the bench's time, and no row reads their figures.

## Fix

The split now runs only when the environment variable MPCLK_PHASE_SPLIT is 1. `make phase-split` runs the bench at tt that way and prints the split from its log. CI runs the band search, the tuning, the nominal and both trim runs and the ten seeds with every device varied, as before, so spacing_err_max_ps and the other figures come from the same runs. The split's own figures (spacing_sigma_ring_ps, spacing_err_ring_max_ps, spacing_sigma_buffers_ps, spacing_err_buffers_max_ps, split_seeds) appear only in the split's run.

Each transient now keeps only the vectors that the bench reads (`.save`): the eight phases, the ring's nodes in the tuning runs and the buffers' gates in the nominal run. The bench prints the CPU time of each stage after the seeds.

The measured runs now take 205 points a cycle against 154 before, to meet the rule for edge timing (note phase-bench-time-step). In back-to-back hand runs of the seed 1 deck that step cost 16% more CPU time (57.6 against 49.6 s, the means of three runs each), and in the seeds of the two bench runs below 35% more.

## What is left

| stage | CPU minutes at tt |
|---|---|
| band search (7 runs of 4 ns) | 2.75 |
| tuning (3 runs of 12 cycles, 2 ps) | 1.48 |
| nominal (28 cycles) and both trim ends (22 cycles) | 3.10 |
| ten seeds (22 cycles each) | 8.61 |
| whole bench | 15.94 |

The figures are from run folder phase-try3 below, on a machine shared with seven other simulations. The run of commit de76c43 at the same time (run folder phase-before2) took 18.62 CPU minutes: about 6.2 before the seeds, 6.4 for the ten seeds and 6.0 for the split. Dropping the split saved 6.0 minutes, and the finer step of the measured runs cost 3.3 (1.1 in the nominal and trim runs, 2.2 in the seeds), so the bench now takes 0.86 of its old time. The bench remains over its budget. Most of the rest is the ten seeds, whose length the self-bias's time constant sets, and the band search, which the duty bench shares.

## Runs

Transistor schematic with 0.15 fF wires at tt, `signoff sim signoff/mpclk.toml phase --corner tt`, at the same time as each other and as other benches on the same 8 cores:

| run folder | commit | split | spacing_err_max_ps | CPU minutes |
|---|---|---|---|---|
| phase-before2 | de76c43 | yes | 0.963 | 18.62 |
| phase-try3 | f62a7a4 | no | 0.968 | 15.94 |

`make phase-split` on commit b52c0c5 gave the split at tt: sigma 0.180 ps with the ring's devices only and 0.240 ps with the buffers' and dummies' only (worst 0.430 and 0.677 ps), against 0.180 and 0.238 ps (0.428 and 0.674 ps) in the run of de76c43 (run folder phase-before). Over seeds 1 to 4 the spread with every device varied was 0.326 ps in both, against 0.300 ps from the split's root sum of squares (0.299 ps before).
