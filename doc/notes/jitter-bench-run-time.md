# Jitter bench run time

Most of the jitter bench's time goes into transients of the whole oscillator core with its eight buffers and their loads. A time point of these runs takes about four Newton iterations, and ngspice spends over 90% of the run in loading the BSIM-CMG devices. The quiet run of the clean-clone CI run of commit 01a6732 at tt, repeated by hand with `rusage all`, took 5095 time points and 20955 iterations in 92.6 CPU seconds. The cost of a run therefore follows its time points, and saving fewer nets does not help: the tail step deck with a `save` of its nine ring nets took 21.93 CPU seconds against 22.01 without.

## Where the time went

In the clean-clone CI run of commit 01a6732 the bench took 17.51 (tt), 17.78 (ss) and 20.35 (ff) CPU minutes against its budget of 8. By the times of its run files at tt, the five kicked runs (the run without kicks, the kicks into r0, into vring and from vring into r0, and the repeat at twice the charge) took 61% of the bench's wall time, the fit's band search and gain runs 11%, its detector run 6.5% and its divider run 2.3%.

Two of these runs were longer than what they measure.

- The kicks were two periods and a twentieth apart. The kick fit leaves out the edges within half a period of a kick, and the slow part it fits takes 0.16 to 0.50 ns, so one period and a twentieth leaves every kick about four settled edges. Since a kick lands a twentieth of a period later in the cycle than the one before at either spacing, the twenty kicks keep the same phases.
- The detector run swept 22 cycles of offsets (11731 time points at 2 ps), though the bench reads only the delays of the second cycle, at zero offset. The flag thresholds that the sweep gives are not used by the jitter bench.

## What was changed

- The kicks are one period and a twentieth apart (`KICK_SPACING = 1`), and each kicked run ends one spacing after its last kick, so a kicked run is 3055 time points at tt instead of 5095. The kick fit tries slow parts only up to the spacing, since a longer one trades places with the next kick's step. Refitting the ff runs of commit 01a6732 with that limit moved the rms sensitivity at vring by 0.21% (its slow part went from 0.50 to 0.32 ns).
- The bench runs the fit's detector deck for its two cycles at zero offset only (1287 time points), checks that no flag is set in lock, and reads the same delays as the fit does.

Two tests in tests/test_jitter.py cover the spacing: the kick fit recovers every shift of a synthetic run at this spacing with the bench's slow times, and the twenty kicks fall on every twentieth of the cycle.

An earlier cut (commit 71c961b) put the tail and supply steps into one run and made every transient save only what it writes.

## Results

`signoff sim signoff/mpclk.toml jitter --corner C`, transistor schematic with 0.15 fF wire loads. Before is the clean-clone CI run of commit 01a6732 (every bench at three corners on 8 cores). After is commit b13e936, run on the same machine with a load average of 9 to 12 from other work.

| figure | tt before | tt after | change | ss before | ss after | change |
|---|---|---|---|---|---|---|
| rj_ps | 2.07621 | 2.07575 | -0.02% | 2.13599 | 2.13585 | -0.01% |
| ring_ps | 0.882496 | 0.881425 | -0.12% | 0.975773 | 0.975456 | -0.03% |
| ring_checked_ps | 0.885535 | 0.883355 | -0.25% | 0.975515 | 0.977962 | +0.25% |
| ring_quiet_ps | 1.4408 | 1.44073 | -0.01% | 1.29156 | 1.29188 | +0.03% |
| vring_rad_per_fc | 0.0104066 | 0.0104096 | +0.03% | 0.00570972 | 0.00569962 | -0.18% |
| f_ring_ghz | 3.25044 | 3.25044 | 0 | 3.2499 | 3.2499 | 0 |
| kick_linearity_pct | 0.771 | 0.524 | -0.25 points | 0.907 | 1.069 | +0.16 points |
| kick_residual_fs | 0.0855 | 0.0590 | -31% | 0.151 | 0.104 | -31% |
| CPU minutes | 17.51 | 8.73 | -50% | 17.78 | 11.98 | -33% |

Every other figure (band, gain, pump, tail, bias, filter, reference, reference buffer and all supply figures) is unchanged to its last printed digit, since those runs did not change. The kick linearity and the fit's residual measure the simulator's own scatter, not the ring, and the residual falls because fewer of the kept edges lie far from their kick. The CPU minutes compare only loosely, because the same deck's CPU time moves with the machine's load.

| runs at tt | time points before | time points after |
|---|---|---|
| run without kicks and the four kicked runs | 5 x 5095 | 5 x 3055 |
| detector | 11731 | 1287 |
| band search, gain, steps, supply, ripple windows | 10849 | 10849 |
| divider and reference buffer (small circuits) | 6222 + 101189 | 6222 + 101189 |

The quiet run of commit b13e936 at tt, repeated by hand with `rusage all`, took 3055 time points and 12306 iterations in 55.5 CPU seconds (20955 iterations in 92.6 before), and the detector deck 3346 iterations in 6.9 CPU seconds against 31787 in 52.1.

## What was tried and not kept

The kicked runs were started from a push of the ring (the fit's `.ic`), with the first kick at 1.4 ns instead of 2 ns (2855 time points a run). At tt that moved ring_checked_ps by -1.57% and the ripple transient's supply sensitivity by -1.06%, because the kicks then land at other points of the cycle and the ripple windows hold vring at the new quiet run's level. Since the cut was only 200 time points a run, it was not kept.
