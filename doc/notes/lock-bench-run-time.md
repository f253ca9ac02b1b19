# Whole-loop run over its time limit

The lock bench ran its 500 ns whole-loop transient in 21 to 27 CPU minutes when it was first built. On the machine of a later run the same transient ran past the bench's own 28-minute limit (`signoff sim signoff/mpclk.toml lock --corner tt`), so lock_typical had no value.

## Cause

The run costs about 5.6 CPU seconds a nanosecond on that machine: 333 time points a nanosecond at the 3 ps step, 4.3 Newton iterations a point, and about 3.5 ms an iteration to evaluate some 1,050 BSIM-CMG devices. Looser tolerances (reltol, abstol, vntol) did not change the iteration count, and larger steps took more iterations a point. The settling itself is slow because the band the search keeps runs about 1% slow at vmid: the phase error first grows to about 290 ps while the filter charges, and the tail of the settling follows the filter zero (R1 C1 = 118 ns). In the linear model (mpclk/loop.py, N = 13, 1.2 GHz/V) a 100 ps phase step alone settles to 5 ps in 192 ns, and with a 0.9% slow start it takes 374 ns.

The bench also carried a time limit in seconds of its own, which made its verdict depend on the machine's speed.

## Fix

- The transient pauses every 20 ns from 260 ns on. At each pause ngspice measures the last ten fb edges against their ref edges, and the run ends once they spread by less than 2 ps around a mean under 20 ps. Python then judges the last 40 ns of what was run by the bench's own rule, unchanged.
- The bench has no time limit of its own. The sign-off tool's limit stands, and signoff/mpclk.toml multiplies every time-out (patience = 2, then 3).
- The lock run is started early by its rows. signoff queues one run for each bench and corner that the [[spec]] rows need, in the order of the rows, the rows of the locked limits first, and the locked limits list the lock rows first. The order of the [[bench]] entries in signoff/mpclk.toml has no effect. An earlier version of this note said that the bench starts first because it is listed first there, and that was wrong. In the CI run of e122240, before the locked limits were reordered, the lock run was the 22nd queued and ran alone for its last 48 minutes.

The run still takes more than the 35 CPU minutes of the plan's line for the lock bench (30 in the plan before its second revision), and that stays on the pending list (lock-run-time). Its offset between the fb and clk_ref pins, -19.5 ps at band 47, is close to the bench's 20 ps and stays there too (lock-offset).

## First phase error set by a probe

The first CI run after these changes kept band 47 (the resized tail moved the bands), and the fixed reference shift of the bench, chosen for band 48, gave a first phase error of 369 ps instead of 100 ps. The slow tail grew with it: the error sat near -20 ps for the last 200 ns, so the run went to 500 ns (49.3 CPU minutes) and its offset of -19.4 ps passed the 20 ps test by a hair. The first fb edge falls on a VCO edge, whose phase at the divider's release depends on the band and the corner. The bench now runs the top for 15 ns with the detector held, measures the first fb edge against the reference, and moves the reference (and the detector's release with it) so that the first error is 100 ps at any band.

## Runs

- `signoff sim signoff/mpclk.toml lock --corner tt`, before the change: stopped by the bench's 28-minute limit.
- The same, after: band 48, initial error 99.7 ps, the run stopped at 400 ns, settled = 1, offset -9.4 ps, ph0 at 3.2502 GHz, power 1.49 mW, 39.8 CPU minutes (transistor schematic).
- 5 to 40 ns cuts of the lock deck run by hand with ngspice's rusage, at 3, 4, 5 and 6 ps and with looser tolerances.
- The sign-off run of the probe version (`signoff run signoff/mpclk.toml` on a clean clone): band 47, first error 99.9 ps, stopped at 480 ns, settled = 1, offset -19.5 ps, ph0 at 3.24987 GHz, power 1.50 mW, 49.6 CPU minutes.
- A second clean-clone run of the same tree gave the same figures in 59.4 CPU minutes, a minute under the doubled limit, so the time-outs are now tripled.

## Start held in preset

The lock run of the sign-off run spent its last 200 ns tracking the slow relaxation of its own start (see the note on the lock run's slow start), so it ran to 480 ns. The bench now holds vc_preset through a short stretch of the top before it closes the loop, and places the reference within the same transient, so the 15 ns probe run is gone. With a consistent start the error falls away from 100 ps with a time constant of 143 to 161 ns and no ramp of vctrl. What remains is the loop's own settling. Band 47 starts 0.49% slow at vmid, and in the linear model (mpclk/loop.py, N = 13, 1.2 GHz/V) a 100 ps step with a 0.49% frequency error settles to 5 ps in about 350 ns.

The CPU time of the same transient also depends on the load of the machine. The sign-off run's lock transient cost 6.2 CPU seconds a nanosecond, and run 1 below, made while three other benches ran beside it, cost 8.4.

| attempt | preset hold, stop rule | loop closed | stopped | settled, offset | CPU minutes |
|---|---|---|---|---|---|
| sign-off run, before | 15 ns probe, preset low from the start, spread 2 ps | 10 ns | 480 ns | 1, -19.5 ps (a ramp) | 49.6 and 59.4 |
| run 1 | 40 ns, checks from 150 ns after the close every 10 ns, spread 2 ps | 52.7 ns | 362.7 ns | 1, +9.5 ps (still falling) | 52.6 |
| run 2 (this tree) | 30 ns, checks as run 1, spread 2.5 ps | 42.8 ns | 352.8 ns | 1, +9.7 ps (still falling) | 42.0 |
| the top's operating point from the .ic nodes without uic | | | | gmin and source stepping failed after 155 s | |

Run 2 ran while one other bench ran beside it, at 6.8 CPU seconds a nanosecond, and with the pump reference sink of analog/bias.sp at 15 fins instead of 16 (Icp 200 uA at tt). The stop rule's wider spread (2.5 ps, with the bench's test at 3 ps) gained nothing: both runs stopped at the check 310 ns after the close. Each run stays over the 30-minute limit (run 1 would have taken about 39 CPU minutes at the sign-off run's rate, run 2 about 38), so lock-run-time stays on the pending list and signoff/mpclk.toml keeps patience = 3. Most of what remains is the loop's own settling from the band's 0.49% frequency error, which the loop filter's zero (R1 C1 = 118 ns) sets, not the bench.
