# Osc bench step against the 50-point rule

The osc bench ran every transient at a 4 ps step. A frequency figure needs at least 50 time points a cycle, and 4 ps gives 47.6 on band 127 at tt (5.254 GHz) and 33 at ff (7.56 GHz), so fmax_ghz, the overlap and Kvco of the top bands were read from too few points.

## Cause

The step was chosen for the solver (note osc-bench-divider-dummy), not from the frequencies that the run measures. It met the rule up to 5 GHz, which the lower runs stay under at every corner and the top run passes at tt and ff.

## Fix

Each of the four runs now takes its step from the fastest slot it will measure. A line through the high-end readings of the run below (band codes 0 to 31 for the run of bands 32 to 63, and so on), carried to the run's top band and raised by 3%, gives the expected top frequency, and the step is the one that puts 50 points in its cycle, rounded down to 0.01 ps. The map bends down with the band code (at tt each run's line lies 2.3 to 6.8% above its true top), so the line errs on the fine side. The first run, which has no readings below it, keeps the 4 ps step. After each run the bench prints its fastest slot and the points a cycle there, and a run that falls under 50 is repeated at the step from its own reading.

No run takes a larger step than 4 ps, the step the bench has used at every corner. At 7.5 ps the run of bands 0 to 31 stopped at 8.71 ns with "Timestep too small" at xbias.enb (tt). At 5 ps the run of bands 32 to 63 ran through at tt with 27% fewer time points, and its readings moved by -0.06% on average (0.14% at most) against 4 ps, but it was not tried at ss or ff.

Two cuts pay for part of the finer top run:

- The settling part of each slot was cut to 0.2 ns from the settling measured below, and taken back to 0.3 ns (see the last section). The reading span stays at 0.5 ns, and the slot after each vctrl step is still run twice.
- The deck saves only the eight ring nodes and vring, which the bench reads.

Each run also prints ngspice's count of time points and Newton iterations, which do not depend on the machine's load as the CPU time does.

## Runs

Settling, by hand at tt with the bench's deck and 2 ns slots (bands 60 to 67 at 0.15 V, then 0.50 V with the first slot repeated, 4 ps step). Each entry is the reading of a 0.5 ns span that starts the given time after the step, against the slot's last 0.5 ns.

| step into the slot | 0 ps | 50 ps | 100 ps | 150 ps | 200 ps | 300 ps |
|---|---|---|---|---|---|---|
| band 63 to 64 (all seven bits), 0.15 V | -0.483% | -0.145% | -0.043% | -0.002% | 0.000% | -0.001% |
| band 63 to 64, 0.50 V | -0.644% | -0.102% | -0.038% | -0.008% | -0.004% | -0.001% |
| the other band steps, largest | -0.044% | -0.007% | -0.004% | +0.004% | +0.007% | +0.006% |
| band 67 to 60 with vctrl 0.15 to 0.50 V | -0.207% | -0.129% | -0.052% | -0.013% | -0.013% | -0.009% |

Past 150 ps the readings scatter by about 0.005% whatever the settling, which is the reading's own resolution. The repeated slot after the vctrl step read within 0.007% of its last 0.5 ns from every start.

`signoff sim signoff/mpclk.toml osc --corner tt` before (commit de76c43, run folder osc-before) and after the change (commit d98bdf6, run folder osc-try2), transistor schematic:

| figure | before | after |
|---|---|---|
| fmin_ghz | 1.73245 | 1.73258 |
| fmax_ghz | 5.25386 | 5.25575 |
| overlap_min_pct | 85.4589 | 85.5073 |
| kvco_min_ghz_per_v | 0.69621 | 0.696158 |
| kvco_max_ghz_per_v | 1.5571 | 1.55882 |
| largest band step | 2.05% (band 0) | 2.04% (band 0) |
| span at the window ends | 3.03 | 3.03 |
| least overlap | band 0 | band 0 |
| steps of the four runs | 4, 4, 4, 4 ps | 4, 4, 4, 3.61 ps |
| points a cycle on each run's fastest slot | 81.7, 63.5, 53.7, 47.6 | 81.7, 63.5, 53.7, 52.7 |
| time points, all runs | 55,227 | 49,945 |
| Newton iterations, all runs | 258,790 | 230,979 |
| cpu_min | 13.558 | 14.342 |

The 128-band map moved by at most 0.011% in bands 0 to 95 and by +0.03% on average (0.042% at most) in bands 96 to 127, the run whose step fell from 4 to 3.61 ps. The two runs' CPU minutes were taken at different loads of the shared machine. The before run's four decks, rerun by hand with ngspice's counts while the after run ran, took 16.27 CPU minutes against its 14.34, so the change saves about 12% at the same load (10.7% of the Newton iterations), and the bench takes about 12 CPU minutes at tt at the before run's load.

At ff the runs take 4, 3.25, 2.81 and 2.50 ps, with 57.5, 54.7, 53.2 and 52.6 points a cycle on their fastest slots (signoff sim osc at ff on commit f5fa5b1, run folder osc-ff-after, transistor schematic): fmin 2.45009 GHz, fmax 7.59817 GHz, least overlap 86.6272% (band 0), Kvco 1.02671 to 2.50274 GHz/V, largest band step 2.00% (band 0), span 3.10. The run took 19.17 CPU minutes, with 65,658 time points and 317,077 Newton iterations, and none stalled. No run of the bench before the change was made at ff on the same commit, so the ff figures have no side-by-side comparison here.

## The first slot at ss

The settling measured above is a band step at tt. The clean-clone CI run of commit c65f4d5, with 0.2 ns slots, read band 0 at the low window end at ss as 1.1948 GHz against 1.221 GHz in earlier runs, so range_low read 2.2% low and band_overlap 66.7% against 76.1%. Band 0 is the first slot of the first run, which follows the ring's start rather than a band step. The slots settle 0.3 ns again, and `signoff sim signoff/mpclk.toml osc --corner ss` on commit d83a3f5 read band 0 from 1.2207 GHz, fmin 1.2207 GHz and band_overlap 76.09%, in 10.77 CPU minutes (transistor schematic).


## Later

Each slot now settles as long as the step ahead of it needs at its corner, and the slot after the step of vctrl runs once with the settling that the repeat gave it (note osc-bench-run-time). The first reading of each run now begins 3 ns after time zero, because band 0 at ss was still starting at 1.8 ns.
