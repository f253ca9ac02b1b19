# Osc bench run time

The osc bench took 20.65, 18.32 and 29.75 CPU minutes at tt, ss and ff in the clean-clone CI run of commit 01a6732, against its budget of 8 a corner. Each corner runs four transients of 32 bands, each band read at both ends of the vctrl window.

## Where the time goes

ngspice spends about 93% of a run in loading the matrix, which is the evaluation of the transistor models, and under 5% in factoring and solving it (`rusage all` on a 23.5 ns deck of the bench at tt: 81.0 s of load in 87.1 s of transient). KLU in place of the sparse solver saved 2%, so the solver is not the cost. The cost follows the Newton iterations, about 4.4 a time point, and the time points follow the simulated time over the step. Every run takes its full step from start to end.

Each run simulated 53.5 ns at the bench's step: 1.5 ns of start, then 65 slots of 0.3 ns settling and a 0.5 ns reading span, the first slot at the upper vctrl run twice. The settling was 37.5% of every slot, and the 0.3 ns had been set at ss, the slowest corner.

## Cut

The band steps settle at different rates at each corner, so each slot now settles as long as the step ahead of it needs:

| slot | settling before its span |
|---|---|
| first slot of a run, after the ring's start | 1.5 ns (the span begins 3 ns after time zero, see below) |
| first slot at the upper vctrl | 1.1 ns (as the slot run twice gave it, now run once) |
| any other slot, after a band step | 0.15 ns at tt, 0.3 ns at ss, 0.1 ns at ff, 0.3 ns at a corner not measured |

The reading span stays 0.5 ns, the step rule and the runs' steps stay as they were, and the deck still saves only the ring nodes and vring.

## Settling runs

Hand runs of the bench's own deck (bias, tail, ring, eight buffers and dummies) with 2 ns slots, 4 ps step at tt and ss and 2.5 ps at ff, on the cells of the CI run of commit 01a6732. Each entry is the largest deviation of a 0.5 ns span that begins the given time after a band step from the slot's last 0.5 ns, over the upward steps 14 to 15, 15 to 16 (twice), 16 to 17 at vctrl = 0.15 V and 47 to 48, 111 to 112 at 0.50 V. The steps of five bits (15 to 16, 47 to 48, 111 to 112) are the largest that fall inside one run.

| corner | 100 ps | 150 ps | 200 ps | 250 ps | 300 ps |
|---|---|---|---|---|---|
| tt | -0.0090% | -0.0061% | +0.0035% | -0.0052% | -0.0030% |
| ss | -0.0648% | -0.0225% | -0.0131% | -0.0084% | -0.0053% |
| ff | -0.0026% | -0.0020% | -0.0016% | -0.0014% | -0.0014% |

Readings scatter by about 0.005% however long the slot settles (at tt -0.0061% at 150 ps, -0.0052% at 250 ps), which is the reading's own resolution, so each corner takes the first time in the table at which its steps lie within that scatter (0.15 ns at tt also gave -0.008% on the seven-bit step 63 to 64, note osc-bench-step-rule, which falls between runs). A downward step of five bits settles more slowly (+0.058% at 150 ps at ss), but the bench steps only upward inside a run.

## Runs

`signoff sim signoff/mpclk.toml osc --corner tt` on commit df8c268 (run folder osc-after), transistor schematic, against the clean-clone CI run of commit 01a6732:

| figure | 01a6732 | df8c268 |
|---|---|---|
| fmin_ghz | 1.73311 | 1.73311 |
| fmax_ghz | 5.25665 | 5.25694 |
| overlap_min_pct | 85.5227 | 85.5555 |
| kvco_min_ghz_per_v | 0.695729 | 0.695703 |
| kvco_max_ghz_per_v | 1.55827 | 1.55946 |
| largest band step | 2.04% (band 0) | 2.03% (band 0) |
| span at the window ends | 3.03 | 3.03 |
| least overlap | band 0 | band 0 |
| time points, four runs | 56,785 | 47,215 |
| Newton iterations, four runs | 255,576 | 211,908 |
| cpu_min | 20.654 | 13.554 |

Every one of the 256 readings lies within 0.012% of the 01a6732 run's. Both runs shared the machine with other work (a load of about 11 on 8 cores during the later one), so the counts give the saving: 16.9% of the time points and 17.1% of the Newton iterations.

`signoff sim signoff/mpclk.toml osc --corner ff` on commit df8c268 (run folder osc-after-ff), transistor schematic, against the same CI run. The four runs kept their steps of 4, 3.25, 2.81 and 2.50 ps and their 57.5, 54.7, 53.2 and 52.6 points a cycle on the fastest slot.

| figure | 01a6732 | df8c268 |
|---|---|---|
| fmin_ghz | 2.45064 | 2.45064 |
| fmax_ghz | 7.59943 | 7.59943 |
| overlap_min_pct | 86.6375 | 86.6459 |
| kvco_min_ghz_per_v | 1.02732 | 1.02728 |
| kvco_max_ghz_per_v | 2.50263 | 2.50327 |
| largest band step | 2.00% (band 0) | 2.00% (band 0) |
| span at the window ends | 3.10 | 3.10 |
| least overlap | band 0 | band 0 |
| time points, four runs | 75,673 | 58,544 |
| Newton iterations, four runs | 358,489 | 276,495 |
| cpu_min | 29.748 | 22.240 |

Every reading lies within 0.019% of the 01a6732 run's (band 6 at 0.50 V, 3.1394 against 3.1400 GHz in the printed map; the others within 0.0092%). The counts fell by 22.6% (time points) and 22.9% (Newton iterations). The CPU minutes were again taken under a load of about 11 on 8 cores.

`signoff sim signoff/mpclk.toml osc --corner ss` on commit df8c268 (run folder osc-after-ss), whose first readings still began 1.8 ns after time zero, gave the 01a6732 run's figures and 128-band map digit for digit (fmin 1.21897 GHz, fmax 3.66738 GHz, least overlap 75.2302%, Kvco 0.498253 to 0.883287 GHz/V) with the same 55,044 time points and 223,221 Newton iterations, in 14.10 CPU minutes against 18.32. At ss every source changed at the same times as before, so ss gained nothing from the cut.

## The first slot at ss

Band 0 at the low window end is the first slot of the first run, and fmin_ghz at ss is its reading. A steady 8 ns hand run of the osc_0 deck of run osc-after-ss with band 0 and vctrl = 0.15 V held reads, for the 0.5 ns span that begins at the given time:

| span begins | 1.5 ns | 1.8 ns | 2.0 ns | 2.3 ns | 2.8 ns | 3.0 ns | 3.5 ns | 7.0 ns |
|---|---|---|---|---|---|---|---|---|
| band 0, ss | 1.19465 | 1.21897 | 1.23202 | 1.23892 | 1.23784 | 1.23811 | 1.23804 | 1.23806 GHz |

So the bench read band 0 at ss 1.54% low from a ring still starting, and its largest band step (3.88% at band 0, where bands 1 to 3 step 2.1 to 2.2%) and least overlap (band 0) came from that slot. The same run of osc_0 at a 5 ps step read band 0 at 1.22400 GHz, 0.41% above the 4 ps run, while its other slots moved by at most 0.03%. The same hand runs at tt and ff settle by 1.8 ns (1.73311 against 1.73285 GHz at tt, 2.45064 against 2.45055 GHz at ff). Every run's first reading now begins 3 ns after time zero, which costs 1.2 ns a run.

`signoff sim signoff/mpclk.toml osc --corner tt` on commit 04b531b (run folder osc-after2), with the first readings at 3 ns, transistor schematic, against the clean-clone CI run of commit 01a6732:

| figure | 01a6732 | 04b531b |
|---|---|---|
| fmin_ghz | 1.73311 | 1.73287 |
| fmax_ghz | 5.25665 | 5.25695 |
| overlap_min_pct | 85.5227 | 85.527 |
| kvco_min_ghz_per_v | 0.695729 | 0.69641 |
| kvco_max_ghz_per_v | 1.55827 | 1.5595 |
| largest band step | 2.04% (band 0) | 2.04% (band 0) |
| span at the window ends | 3.03 | 3.03 |
| least overlap | band 0 | band 0 |
| time points, four runs | 56,785 | 48,451 |
| Newton iterations, four runs | 255,576 | 217,278 |
| cpu_min | 20.654 | 12.891 |

Band 0 at the low end now reads 1.7329 GHz, its settled value, and every other reading lies within 0.017% of the 01a6732 run's. The counts fell by 14.7% and 15.0%.

`signoff sim signoff/mpclk.toml osc --corner ss` on commit 04b531b (run folder osc-after2-ss), transistor schematic, against the same CI run:

| figure | 01a6732 | 04b531b |
|---|---|---|
| fmin_ghz | 1.21897 | 1.23811 |
| fmax_ghz | 3.66738 | 3.66724 |
| overlap_min_pct | 75.2302 | 83.5078 |
| kvco_min_ghz_per_v | 0.498253 | 0.490412 |
| kvco_max_ghz_per_v | 0.883287 | 0.88329 |
| largest band step | 3.88% (band 0) | 2.29% (band 0) |
| span at the window ends | 3.01 | 2.96 |
| least overlap | band 0 | band 0 |
| time points, four runs | 55,044 | 56,244 |
| Newton iterations, four runs | 223,221 | 228,016 |
| cpu_min | 18.322 | 13.180 |

Band 0 at the low end now reads its settled 1.2381 GHz (+1.57%), and every other reading lies within 0.016% of the 01a6732 run's. fmin, the least overlap (+8.3 points), the smallest Kvco (-1.57%), the largest band step and the span all move because band 0's low reading was the ring's start: its width (0.1716 against 0.1908 GHz) now follows its neighbours' (0.1742 GHz at band 1), and it is now the band of the smallest Kvco. The counts rose by 2.2% for the longer first slots.

## Still over budget

After the cut the bench simulates about 45.4 ns (tt), 42.3 ns (ff) and 54.7 ns (ss) a run. What is left is the 0.5 ns reading span of 64 slots and the step. The step is capped at 4 ps where the 50-point rule would allow more, so ss reads with 68 to 113 points a cycle and the first runs at tt with 64 to 82.
