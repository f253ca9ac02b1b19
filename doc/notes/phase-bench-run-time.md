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

## Seed runs settle at the search's step

In the clean-clone CI run of commit 01a6732 (about ten runs on 8 cores) the bench took 23.0, 24.2 and 24.7 CPU minutes at tt, ss and ff. At tt that was 3.30 minutes of band search, 1.80 of tuning, 3.81 of nominal and trim runs and 14.13 for the ten seeds.

### Where the time goes

Hand runs of that run's tt decks with ngspice's `rusage all`, transistor schematic, one at a time on this machine:

| run | runs | time points each | Newton iterations each | share of the bench |
|---|---|---|---|---|
| band search, 4 ns at 4 ps | 7 | 1,013 | 5,024 (735 in the operating point) | 13% |
| shunted operating points | 6 | | 724 | 2% |
| tuning, 12 cycles at 2 ps | 3 | 1,854 | 6,890 | 7% |
| nominal, 28 cycles | 1 | 5,759 | 20,846 | 7% |
| trim ends, 22 cycles | 2 | 4,526 | 16,666 (code 0) | 12% |
| seeds, 22 cycles | 10 | 4,526 | 16,515 (seed 1) | 59% |

That is about 280,000 iterations, and loading the devices is 91 to 93% of each run's time. No step is rejected in the measured runs, so their length and the step set the count.

The runs are not longer than their own settling. Read from the CI run's own waveforms cut short, one cycle less on the seed and trim runs raised the largest settling move at tt from 0.036 to 0.089 ps, and at 20 cycles trim0 failed its 0.1 ps check. At ss, 24 cycles instead of 25 raised it from 0.018 to 0.028 ps. A tuning run's reading still moves 0.03 to 0.05% from its 11th to its 12th cycle, since the ring starts from its balance point. The nominal run at 24 cycles moved 0.027 ps at ss against 0.004. Cut to 3.5 ns with 1.5 ns of settling, the band search's runs of all three corners read within 0.023% of their 4 ns values, which would save about 1.5% of the bench, but the duty bench shares that search, so it was left as it is.

The run had no failed operating point (no try logs at any corner). Saving only ph0 in a band search run left its counts unchanged and its CPU time within the load's noise (18.7 against 19.1 s). The nominal run's starting point (point32) repeats the last tuning run's point, one run of 724 iterations.

### Fix

Nothing is read from the settling of a seed run, so that part now runs at the band search's 4 ps step (77 points a cycle). The run is split in two. The first part lasts all but the last 18 cycles and writes every node's voltage at its end. The second part holds every plain node at those voltages by `.ic` while its operating point is found, then runs the two 8-cycle windows and two spare cycles at the spacing step, as before. The total length is still the one that the self-bias time constant sets.

In hand runs with `rusage all` of both runs' decks, seed 1 at tt now takes 317 and 3,705 time points (4,022 against 4,526) and 1,397 and 13,572 iterations (14,969 against 16,515, 9.4% fewer). Over the ten seeds that is about 15,500 of the bench's 280,000 iterations at tt. At ss, where 7 of the 25 cycles are at 4 ps, seed 1 takes 4,252 time points against 5,143 and 14,281 iterations against 16,825 (15% fewer). At ff only 2 of the 20 cycles are at 4 ps.

The trim ends still run whole at the spacing step. Their settling moves are the largest of the bench at every corner, and in a run with both trim ends split as well (run folder phase-after, on the tree just before commit 1e1ea13) they moved from 0.036 to 0.019 ps (code 0) and from 0.018 to 0.024 ps (code 63), with the trim shift at 0.0028 against 0.0012 ps.

### Runs

Transistor schematic with 0.15 fF wires, `signoff sim signoff/mpclk.toml phase --corner C --out build/signoff/phase-after2` (tt), `--out build/signoff/phase-after-ss` (ss) and `--out build/signoff/phase-after-ff` (ff) on commit 1e1ea13, against the clean-clone CI run of commit 01a6732:

| figure | 01a6732, tt | 1e1ea13, tt | 01a6732, ss | 1e1ea13, ss | 01a6732, ff | 1e1ea13, ff |
|---|---|---|---|---|---|---|
| spacing_err_max_ps | 1.07181 (seed 6) | 1.07123 (seed 6) | 1.33671 (seed 6) | 1.33661 (seed 6) | 0.982794 (seed 6) | 0.986276 (seed 6) |
| spacing_sigma_ps | 0.410214 | 0.409965 | 0.496316 | 0.496366 | 0.389375 | 0.389451 |
| spacing_err_nominal_ps | 0.0013949 | 0.0013949 | 0.00168823 | 0.00168823 | 0.00200391 | 0.00200391 |
| trim_shift_ps | 0.00120739 | 0.00120739 | 0.00278896 | 0.00278896 | 0.00123807 | 0.00123807 |
| settle_move_max_ps | 0.0358 (trim0) | 0.0358 (trim0) | 0.0182955 (trim63) | 0.0182955 (trim63) | 0.0508334 (trim0) | 0.0508334 (trim0) |
| self_bias_time_constant_ps | 359.59 | 359.59 | 534.021 | 534.021 | 210.646 | 210.646 |
| tune_points_a_cycle | 152 | 152 | 153 | 153 | 153 | 153 |
| spacing_points_a_cycle | 205 | 205 | 205 | 205 | 205 | 205 |
| cpu_min | 23.046 | 16.201 | 24.227 | 16.716 | 24.696 | 16.300 |

At tt every seed's worst error is within 0.004 ps of its value in the run of 01a6732, and each seed's settling move is at most 0.014 ps. At ff the worst error moved most, by 0.0035 ps (0.35%), and the seeds' settling moves stay at most 0.026 ps against 0.051 in the trim runs. The CPU minutes are not comparable: the band search and tuning, which did not change, took 2.60 and 1.41 minutes at tt against 3.30 and 1.80, 1.97 and 1.05 at ss against 3.00 and 1.56, and 3.02 and 1.50 at ff against 4.68 and 2.03, so the machine carried less load. The ten seeds took 8.83 (tt), 9.69 (ss) and 8.55 (ff) minutes.

The bench remains far over its budget of 8. The two windows of the ten seeds alone are about 33,000 time points at 205 a cycle and 120,000 iterations, about 10 CPU minutes at the load of the CI run, where a seed run of about 16,500 iterations took 85 s on average.
