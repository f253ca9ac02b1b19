# Whole-loop run over its time limit

The lock bench ran its 500 ns whole-loop transient in 21 to 27 CPU minutes when it was first built. On the machine of a later run the same transient ran past the bench's own 28-minute limit (`signoff sim signoff/mpclk.toml lock --corner tt`), so lock_typical had no value.

## Cause

The run costs about 5.6 CPU seconds a nanosecond on that machine: 333 time points a nanosecond at the 3 ps step, 4.3 Newton iterations a point, and about 3.5 ms an iteration to evaluate some 1,050 BSIM-CMG devices. Looser tolerances (reltol, abstol, vntol) did not change the iteration count, and larger steps took more iterations a point. The settling itself is slow because the band the search keeps runs about 1% slow at vmid: the phase error first grows to about 290 ps while the filter charges, and the tail of the settling follows the filter zero (R1 C1 = 118 ns). In the linear model (mpclk/loop.py, N = 13, 1.2 GHz/V) a 100 ps phase step alone settles to 5 ps in 192 ns, and with a 0.9% slow start it takes 374 ns.

The bench also carried a time limit in seconds of its own, which made its verdict depend on the machine's speed.

## Fix

- The transient pauses every 20 ns from 260 ns on. At each pause ngspice measures the last ten fb edges against their ref edges, and the run ends once they spread by less than 2 ps around a mean under 20 ps. Python then judges the last 40 ns of what was run by the bench's own rule, unchanged.
- The bench has no time limit of its own. The sign-off tool's limit stands, and signoff/mpclk.toml multiplies every time-out (patience = 2, then 3).
- The lock bench is listed first in signoff/mpclk.toml, so that it starts first.

The run still takes more than the 30 CPU minutes that the plan allows a bench on this machine, and that stays on the pending list (lock-run-time). Its offset between the fb and clk_ref pins, -19.5 ps at band 47, is close to the bench's 20 ps and stays there too (lock-offset).

## First phase error set by a probe

The first CI run after these changes kept band 47 (the resized tail moved the bands), and the fixed reference shift of the bench, chosen for band 48, gave a first phase error of 369 ps instead of 100 ps. The slow tail grew with it: the error sat near -20 ps for the last 200 ns, so the run went to 500 ns (49.3 CPU minutes) and its offset of -19.4 ps passed the 20 ps test by a hair. The first fb edge falls on a VCO edge, whose phase at the divider's release depends on the band and the corner. The bench now runs the top for 15 ns with the detector held, measures the first fb edge against the reference, and moves the reference (and the detector's release with it) so that the first error is 100 ps at any band.

## Runs

- `signoff sim signoff/mpclk.toml lock --corner tt`, before the change: stopped by the bench's 28-minute limit.
- The same, after: band 48, initial error 99.7 ps, the run stopped at 400 ns, settled = 1, offset -9.4 ps, ph0 at 3.2502 GHz, power 1.49 mW, 39.8 CPU minutes (transistor schematic).
- 5 to 40 ns cuts of the lock deck run by hand with ngspice's rusage, at 3, 4, 5 and 6 ps and with looser tolerances.
- The sign-off run of the probe version (`signoff run signoff/mpclk.toml` on a clean clone): band 47, first error 99.9 ps, stopped at 480 ns, settled = 1, offset -19.5 ps, ph0 at 3.24987 GHz, power 1.50 mW, 49.6 CPU minutes.
- A second clean-clone run of the same tree gave the same figures in 59.4 CPU minutes, a minute under the doubled limit, so the time-outs are now tripled.
