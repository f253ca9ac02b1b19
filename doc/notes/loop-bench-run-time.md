# Loop bench run time

The loop bench fits the blocks, runs the hybrid's phase step (transistor reference buffer, detector, pump, filter and bias with the fitted oscillator and XSPICE divider) and the model on the same step, then probes the whole top on transistors for 9 ns and runs ten of its reference cycles. It took 18.4 CPU minutes at tt against a budget of 9.

## Cause

Most of the time went to the whole top. Its probe (9 ns) and its ten cycles (46.4 ns) run at the 3 ps step, about 100 time points a ph0 cycle and 4.4 Newton iterations a point. In a hand run of the ten-cycle deck, 449 of its 498 CPU seconds went to evaluating some 1,050 BSIM-CMG devices (68,403 iterations at 6.6 ms) and 26 to the matrix factor. The hybrid ran a fixed 84 reference cycles (340 ns) while its step settled within 5 ps of the pump's balance after 130 to 250 ns. Its operating point failed its first Newton attempt and went on to gmin stepping (4.0 s where a good start takes 0.4 s).

## Fix

- The whole top's probe and ten cycles run on KLU (`option klu` ahead of the transient). The whole ten-cycle deck gave the same 15,632 time points and 68,403 iterations on both solvers and the same ph0 edges within 1e-17 s, and took 471 CPU seconds against 498, its matrix factor 15.7 s against 26.2.
- The hybrid runs for 1.3 times the linear model's settling from the nominal step, plus ten cycles (see the note on the hybrid resumed after a pause), 71 cycles and 287.5 ns at tt.
- The hybrid's operating point starts from the top's operating point of the bias, pump and filter, with the filter's preset inverter at its own level (the top's point holds the filter in preset), and from the detector's nodes after a 1 ns uic run of the reference buffer, detector and fb buffer held in reset. It converges at the first Newton attempt, where the bias guess alone or the top's point alone needed gmin stepping. A hand search showed that the detector's flip-flop nodes and the top's point (with the preset inverter corrected) are both needed.
- The bench prints the time points a ph0 cycle of the probe and the ten cycles and fails under 50.
- The hybrid, probe and cycles runs already saved only the nodes that the bench measures.

## The whole top's step

A 5 ps step would keep 64 points a ph0 cycle, but it moves the ring. In a hand run of the ten-cycle deck on KLU, the first error went from 41.80 to 48.20 ps, the error after ten cycles from 2.63 to 17.42 ps, the pump's balance between the pins from 2.38 to 0.46 ps and the ten cycles' frequency from 3.25319 to 3.25249 GHz. It also took 55,100 Newton iterations with 1,082 rejected points, so the step stays at 3 ps.

## Figures at tt

Before is the bench at commit de76c43 and after the bench with these changes (transistor schematic with the fitted oscillator and divider in the hybrid, transistor schematic in the ten cycles).

| figure | before (run loop-before) | after (run loop-try2) |
|---|---|---|
| hybrid_step_ps | 97.194 | 97.251 |
| hybrid_offset_ps | 2.857 | 2.800 |
| hybrid_settled | 1 | 1 |
| hybrid_peak_mhz | 13.159 | 13.147 |
| hybrid_settle_ns | 193.52 | 191.92 |
| model_peak_mhz | 13.588 | 13.595 |
| model_settle_ns | 169.44 | 169.51 |
| linear_peak_mhz | 14.024 | 14.032 |
| linear_settle_ns | 180.19 | 180.24 |
| peak_err_pct | 3.26 | 3.41 |
| settle_err_pct | 12.44 | 11.68 |
| cycles_first_error_ps | 41.8034 | 41.8034 |
| cycles_last_error_ps | 2.62854 | 2.62853 |
| cycles_charge_fc | 6.96633 | 6.96633 |
| cycles_vctrl_change_uv | 4026.41 | 4026.41 |
| cycles_fout_ghz | 3.25319 | 3.25319 |
| cycles_balance_ps | 2.38286 | 2.38286 |
| count_ok, sign_ok, lock_ok | 1, 1, 1 | 1, 1, 1 |
| points a ph0 cycle (probe, ten cycles) | not printed | 104, 103 |

The hybrid's balance comes from the cycles whose error lies within 30 ps, so the shorter run moves it by 0.06 ps (2%). Its error then crosses the 5 ps band on the filter zero's slow tail, about 0.03 ps a nanosecond, so the settling moves by 1.6 ns (0.8%) and settle_err_pct by 0.8 points. Truncating the 340 ns run of the before run to 239 ns by hand gave the same kind of shift (balance 2.77 ps, settling 191.7 ns).

## CPU time

The machine ran other benches beside these runs, and the same fit took 3.09 CPU minutes in the before run, 4.33 in run loop-try2 and 3.99 in run loop-try3 (the same tree, same figures), so the bench's totals (18.4, 20.2 and 18.3 CPU minutes) hardly show the cuts. Less the fit, they are 15.3, 15.9 and 14.3. Measured run by run, the cuts save about a minute: the hybrid runs 287.5 ns instead of 339.5 (about 0.6 of its 3.9 minutes), KLU saves about 5% of the probe and ten cycles (about 0.4 of 9.5), and the hybrid's operating point 3.6 s. The bench stays near 17 CPU minutes at tt against its budget of 9, most of it the ten whole-top cycles, whose cost is the devices' evaluation at the 3 ps step.

## The hybrid stopped at its settling (tried, not kept)

The hybrid still ran its whole length sized from the linear model, about 50 ns past the point where its record first settles. In the attempt, the hybrid runs in batch mode with its raw file written as the run goes, the bench reads that file every second, and it stops the run at the first candidate stop (half a period before a reference edge) at which the record so far passes step_response and the lock test (settled). The record up to that stop is the same, point for point, as that of the whole run: a hand run of the 01a6732 hybrid deck stopped this way matched the 01a6732 run's hybrid.raw exactly over its 43,958 points. Stopping through ngspice's pipe mode (stop after, then resume) was tried first and dropped, since the hybrid's time step collapsed at the resume.

At tt the hybrid stopped at 235.5 ns instead of 287.5 (43,958 time points instead of 53,626, 18% fewer). Hand runs of the hybrid deck with rusage took 156,140 Newton iterations to 287.5 ns and 128,053 to 235.6 ns, nine tenths of each run in the devices' evaluation. The ten cycles and their probe gave the same time points (3,048 and 15,635) and the same figures. The figures that the hybrid feeds moved as follows (transistor schematic with the fitted oscillator and divider in the hybrid).

| figure | run of 01a6732 | with the stop (run loop-after) |
|---|---|---|
| hybrid_step_ps | 97.2443 | 97.2624 |
| hybrid_offset_ps | 2.80776 | 2.78962 |
| hybrid_settle_ns | 192.011 | 191.814 |
| hybrid_peak_mhz | 13.1322 | 13.1322 |
| model_peak_mhz | 13.432 | 13.397 |
| model_settle_ns | 169.497 | 169.585 |
| linear_peak_mhz, linear_settle_ns | 14.0326, 180.226 | 14.0352, 180.243 |
| peak_err_pct | 2.28359 | 2.01675 |
| settle_err_pct | 11.7255 | 11.5888 |

Every figure but peak_err_pct stays within 2%. peak_err_pct moved by 0.27 points (12% of itself), because the model's peak moves with tiny changes of its step. The hybrid's balance moved by 0.018 ps, and with it the model's step. The model deck of run loop-after, run by hand with its reference moved 0.018 ps back to the old step, gave 13.432 MHz again. Moved 0.018 ps the other way it gave 13.519 MHz, and moved 0.1 ps either way 13.463 and 13.556 MHz. The model's first error is matched to its step only within 0.5 ps (MATCH), so peak_err_pct moves by up to about a point from that alone. The change was not kept, since a figure moved by more than 2%.

Truncating the 01a6732 runs' hybrid records at the same candidate stops gives the stop and figures the bench would reach at ss and ff (ff from hybrid_uic).

| corner | stop, ns (whole run) | hybrid_offset_ps | hybrid_settle_ns |
|---|---|---|---|
| ss | 315.5 (339.5) | 3.1905 (3.2018) | 270.277 (270.650) |
| ff | 191.5 (231.5) | 2.6140 (2.6041) | 145.080 (144.988) |

The run at ff (run loop-after-ff) stopped hybrid_uic at 191.5 ns (36,717 time points instead of 44,115) and gave these figures. The ten cycles gave the same figures, again from the 1.5 ps run after the 3 ps run's time step collapsed.

| figure at ff | run of 01a6732 | with the stop (run loop-after-ff) |
|---|---|---|
| hybrid_step_ps | 113.009 | 112.999 |
| hybrid_offset_ps | 2.60414 | 2.61404 |
| hybrid_settle_ns | 144.988 | 145.080 |
| model_peak_mhz, model_settle_ns | 19.3133, 141.435 | 19.3124, 141.432 |
| peak_err_pct | 6.46421 | 6.45918 |
| settle_err_pct | 2.45094 | 2.51428 |

settle_err_pct moved by 2.6% of itself (0.06 points), since it is the difference of two close settling times and the hybrid's moved by 0.09 ns.

## Runs

`signoff sim signoff/mpclk.toml loop --corner tt` before and after (run folders loop-before, loop-try2 and loop-try3), hand runs at tt of the hybrid's operating point with nodesets from the top's point, the detector's reset run and the hybrid's own solution, 6 ns cuts of the ten-cycle deck on KLU at 3, 5 and 6 ps, the whole ten-cycle deck on sparse and KLU at 3 ps, and on KLU at 5 ps. ss and ff were not run after the change. `signoff sim signoff/mpclk.toml loop --corner tt --out build/signoff/loop-after` on commit 414f712 with the hybrid's stop (run loop-after), the same at ff (run loop-after-ff), a hand run of the 01a6732 hybrid deck stopped the same way, and hand runs of that run's model deck with its reference moved by 0, +-0.018 and +-0.1 ps.
