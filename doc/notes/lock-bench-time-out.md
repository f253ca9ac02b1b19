# Lock bench stopped by its time-out

## Cause

In the clean-clone CI run of commit 01a6732 (empty HOME, 8 cores) the lock bench started at 15:27 and its whole-loop transient was stopped at 16:57, 90 minutes later, which is the bench's 30 minutes times the configuration's patience of 3. The transient had used 64 CPU minutes by then and printed no figure, so lock_typical and power had no value. In the clean-clone CI runs of commit e122240 the same transient took 61.1 and 64.5 CPU minutes with the 16-fin phase buffers. The eight 6-bit phase buffers have 6,192 fins against 2,592 before (make area), and the benches that run them all took more CPU time in this run than before: the loop bench 26.6 to 36.8 CPU minutes a corner against 16.9 to 20.1, and the phase bench 23.0 to 24.7 against 15.1 to 16.8. The duty bench now runs its seeds two at a time at each of three corners, so about ten runs shared the 8 cores for most of the run, and the lock's transient got about 80% of a core (62 CPU minutes in its first 78 minutes).

## Fix

The duty bench runs its seeds one at a time again, so every bench holds one core as the sign-off tool plans (note duty-bench-held-bisection). A time-out of 40 minutes (120 with the patience) was tried in commit 31de1b4 and taken back before any CI run used it: it would only have let the lock take its time out of the other benches. The lock stays at its 30 minutes, and its CPU time over the plan's 35 minutes stays in `signoff/pending` (lock-run-time); the cuts of that row are the way to shorten it.
