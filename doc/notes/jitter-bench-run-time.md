# Jitter bench run time

Most of the jitter bench's time goes into transients of the whole oscillator core with its eight buffers and their loads. A time point of these runs takes about four Newton iterations, and ngspice spends over 90% of the run in loading the BSIM-CMG devices. The quiet run of the clean-clone CI run of commit 01a6732 at tt, repeated by hand with `rusage all`, took 5095 time points and 20955 iterations in 92.6 CPU seconds. The cost of a run therefore follows its time points, and saving fewer nets does not help: the tail step deck with a `save` of its nine ring nets took 21.93 CPU seconds against 22.01 without.

## Where the time went

In the clean-clone CI run of commit 01a6732 the bench took 17.51 (tt), 17.78 (ss) and 20.35 (ff) CPU minutes against its budget of 8. By the times of its run files at tt, the five kicked runs (the run without kicks, the kicks into r0, into vring and from vring into r0, and the repeat at twice the charge) took 61% of the bench's wall time, the fit's band search and gain runs 11%, its detector run 6.5% and its divider run 2.3%.

Two of these runs were longer than what they measure.

- The kicks were two periods and a twentieth apart. The kick fit leaves out the edges within half a period of a kick and fits a slow part of 0.16 to 0.50 ns after it.
- The detector run swept 22 cycles of offsets (11731 time points at 2 ps), though the bench reads only the delays of the second cycle, at zero offset. The flag thresholds that the sweep gives are not used by the jitter bench.

## What was changed

- The kicks are one and a half periods and a twentieth apart (`KICK_SPACING = 1.5`), and each kicked run ends one spacing after its last kick. Each kick lands 11 twentieths of a period later in the cycle than the one before, so the twenty kicks keep the same twenty phases. The kick fit tries slow parts only up to the spacing, since a longer one trades places with the next kick's step. Refitting the ff runs of commit 01a6732 with slow parts up to 0.33 ns moved the rms sensitivity at vring by 0.21%.
- The bench runs the fit's detector deck for its two cycles at zero offset only (1287 time points), checks that no flag is set in lock, and reads the same delays as the fit does.

Tests in tests/test_jitter.py cover both: the kick fit recovers every shift of a synthetic run at the bench's spacing with its slow times, the twenty kicks fall on every twentieth of the cycle, and the detector run reads the fit's deck for two cycles and refuses a flag set in lock.

An earlier cut (commit 71c961b) put the tail and supply steps into one run and made every transient save only what it writes.

## Results

`signoff sim signoff/mpclk.toml jitter --corner C`, transistor schematic with 0.15 fF wire loads. Before is the clean-clone CI run of commit 01a6732 (every bench at three corners on 8 cores). After is commit 6eff6c8, run on the same machine with a load average of 2 to 12 from other work.

| figure | tt before | tt after | change | ff before | ff after | change |
|---|---|---|---|---|---|---|
| rj_ps | 2.07621 | 2.07368 | -0.12% | 2.03553 | 2.04306 | +0.37% |
| ring_ps | 0.882496 | 0.876537 | -0.68% | 0.894323 | 0.911341 | +1.90% |
| ring_checked_ps | 0.885535 | 0.884029 | -0.17% | 0.882706 | 0.87829 | -0.50% |
| ring_quiet_ps | 1.4408 | 1.43713 | -0.25% | 1.70994 | 1.73198 | +1.29% |
| vring_rad_per_fc | 0.0104066 | 0.0104056 | -0.01% | 0.0159237 | 0.0157759 | -0.93% |
| f_ring_ghz | 3.25044 | 3.25044 | 0 | 3.25066 | 3.25066 | 0 |
| kick_linearity_pct | 0.771 | 0.398 | -0.37 points | 5.241 | 6.621 | +1.38 points |
| kick_residual_fs | 0.0855 | 0.0766 | -10% | 0.164 | 0.0761 | -54% |
| CPU minutes | 17.51 | 9.93 | -43% | 20.35 | 11.71 | -42% |

Every other figure (band, gain, pump, tail, bias, filter, reference, reference buffer and all supply figures) is unchanged to its last printed digit, since those runs did not change. The kick linearity and the fit's residual measure the simulator's own scatter, not the ring (note "Kick linearity read from time points, not from the ring"). The CPU minutes compare only loosely, because the same deck's CPU time moves with the machine's load. At ss the same commit gave rj 2.13351 against 2.13599 ps (-0.12%), the ring line 0.970327 against 0.975773 ps (-0.56%), the checked ring line -0.28%, r0's sensitivity for every source -0.32%, the sensitivity at vring +0.003%, kick linearity 0.40% against 0.91%, and 8.82 against 17.78 CPU minutes.

| runs at tt | time points before | time points after |
|---|---|---|
| run without kicks and the four kicked runs | 5 x 5095 | 5 x 4075 |
| detector | 11731 | 1287 |
| band search, gain, steps, supply, ripple windows | 10849 | 10849 |
| divider and reference buffer (small circuits) | 6222 + 101189 | 6222 + 101189 |

The detector deck, repeated by hand with `rusage all`, took 3346 iterations in 6.9 CPU seconds against 31787 in 52.1.

## What was tried and not kept

- Kicks one period and a twentieth apart (commit b13e936, 3055 time points a kicked run at tt, 12306 iterations in 55.5 CPU seconds for the quiet run by hand). At tt and ss every jitter and supply figure stayed within 0.25% of the CI run (rj 2.07575 and 2.13585 ps, 8.73 and 11.98 CPU minutes). At ff the ring line moved from 0.894323 to 0.94294 ps (+5.44%), the checked ring line from 0.882706 to 0.924733 ps (+4.76%) and rj from 2.03553 to 2.05735 ps (+1.07%). At ff the slow part is as long as that spacing (0.32 ns), and the fit picked the longest slow time it was allowed for all three kicked runs, so it could not tell the slow part from the next kick's step.
- The kicked runs started from a push of the ring (the fit's `.ic`), with the first kick at 1.4 ns instead of 2 ns (200 time points less a run), on top of the spacing above. At tt that moved ring_checked_ps by -1.57% and the ripple transient's supply sensitivity by -1.06%, because the kicks then land at other points of the cycle and the ripple windows hold vring at the new quiet run's level.
