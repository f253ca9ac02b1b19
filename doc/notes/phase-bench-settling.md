# Phase bench read before the buffers settled

The phase bench ran each seed for 6.5 ns from the operating point and read the last 12 cycles. Its figures were 5.79 ps at tt and 7.97 ps at ss, with the errors alternating in sign from one spacing to the next, and at ff the operating point of seed 6 failed at xbias.enb.

## Cause

The operating point of a mismatched deck, led by the ring's nodeset (r0 = 0, r4 = 0.4 V), settled in the ring's latched state: the two outputs of each stage alike, low in stages 1 and 3 (r0, r4, r2, r6 near 45 mV) and high in stages 2 and 4 (near 218 mV), seed 2 at tt. It is not a stable state in the transient, so the ring starts at once, but the step from the latched levels to the running level (160 mV at tt) reaches each buffer's input through its 1.5 fF coupling capacitor. Even and odd buffers then start 90 to 150 mV off their self-bias, in opposite directions, and the 2 Mohm bias takes about 1.8 ns (tt) to 2.7 ns (ss) for each e-fold. In the old seed 2 run at tt the errors were 20 ps at 1.4 ns and 3.6 ps at 5.7 ns. The nominal deck landed on the ring's balance point instead, so the nominal figure was not affected.

At ff the same decks' operating points are numerically weak. Newton diverged from the default guess (xbias.enb at -2.5 V and the buffers' internal nodes at hundreds of volts in the last iteration), and dynamic gmin, true gmin and source stepping all gave up. This happened at seed 6 with the ring's nodeset, at seed 8 without it, and at trim code 31 when the nodesets came from the point at code 16. No circuit change is needed for it: every deck converged once the solver started from the nominal point at its own trim code.

## Fix

The bench now starts every measured run (nominal, both trim ends and the ten seeds) as follows:

- The ring's eight nodes are held by `.ic` at the ring's running level while the operating point is found. The level is the mean of the eight nodes over the last whole cycles of the final tuning run (159.7 mV at tt, 184.9 mV at ss, 145.1 mV at ff). Each buffer input then self-biases at its own trip point against the level that the ring keeps once it runs, and no even-odd step is left.
- Every node of the bias, tail, buffers and divider dummies gets a nodeset from the nominal deck's operating point at the same trim code (`op` with a 1 Gohm shunt on every node, note phase-bench-ff-operating-point).
- The tuning runs start from the same kind of point at their own vctrl, with the ring's nodes at its balance point. With the ring's old nodeset (r0 at 0, r4 at 0.4 V) the nominal operating point failed in the first tuning run at ff with the wires doubled.
- The runs are sized by the buffers' self-bias time constant, which the nominal run measures (see below). The bench reads the spacings over the last 8 cycles, and the run fails unless no spacing error moved by more than 0.1 ps from the 8 cycles before them. The bench prints the largest move as `settle_move_max_ps`.

What is left to settle is each buffer's own rectification offset, the amount by which its input's running mean sits above its trip point. In a hand run of seed 2 at tt the mean voltage across the bias resistors was 9 to 37 mV in the first cycle. The errors then start within about 1.5 ps of their final values and move at the bias's time constant. At that time constant the figure is within about its last move of its final value, a few hundredths of a picosecond at tt and ff and up to about 0.1 ps at ss. In the old runs the errors started up to 20 ps away.

## Runs

Transistor schematic, `signoff sim signoff/mpclk.toml phase --corner C`, and the same with `-D wires=wire_doubled -D suffix=-doubled` for the post-layout estimate:

| corner | wire load | worst spacing error (seed) | largest settling move | CPU minutes |
|---|---|---|---|---|
| tt | 0.15 fF | 1.851 ps (seed 6) | 0.042 ps | 12.5 |
| ss | 0.15 fF | 2.212 ps (seed 6) | 0.081 ps | 13.1 |
| ff | 0.15 fF | 1.877 ps (seed 2) | 0.071 ps | 14.5 |
| tt | 0.30 fF | 1.927 ps (seed 6) | 0.041 ps | 13.2 |
| ss | 0.30 fF | 2.323 ps (seed 6) | 0.074 ps | 12.6 |
| ff | 0.30 fF | 1.900 ps (seed 2) | 0.056 ps | 13.5 |

The ss and ff runs at 0.15 fF and the tt and ss runs at 0.30 fF still gave the tuning runs and nominal points the ring's nodeset. A tt run at 0.15 fF with that nodeset gave the same worst error within 0.001 ps.

Read four cycles at a time, seed 6 at tt held ph2 to ph3 at -1.85 ps from its first cycles, while ph3 to ph4 went from +0.56 ps (cycles 1 to 4) to +1.26 (13 to 16) and +1.36 ps (29 to 32). All eight phases ran at 3.2413 GHz with full swing. At ss the slowest spacing of seed 1 still moved 0.04 ps every four cycles at the end, so its figure may be up to about 0.1 ps short of its final value. At ff the errors of seed 9 wander by about 0.05 ps around their values after cycle 12. A 14 ns hand run of seed 2 at tt from the latched start came to within 0.04 ps of the held start's 1.81 ps. The row is still missed at every corner, because one buffer's rising edge spreads by more than its budget (design review row 21).

## With the 50 kohm self-bias

The buffer's self-bias is now 50 kohm with 12 fF coupling (note phbuf-first-stage-mismatch), and it settles within a few cycles. The nominal run (28 cycles) saves the eight buffers' gate nodes, and the bench fits the root mean square of their offsets from their final levels, cycle by cycle, over the last four cycles before it falls under 0.05 mV. This time constant sizes the other runs: 5 time constants (at least 4 cycles) and then the two 8-cycle windows. A run also fails when its move between the windows, carried on at this time constant, would still move a spacing by more than 0.02 ps after the last window.

The bench also splits the spread by source. Besides the figure, with every device of the ring, buffers and divider dummies varied over ten seeds, it runs seeds 1 to 4 with the ring's devices only and with the buffers' and dummies' only. Four seeds keep the CPU time down, so the split's sigmas rest on 32 spacings each.

Transistor schematic with 0.15 fF wires, `signoff sim signoff/mpclk.toml phase --corner C` of the tree after commit 48fb1dd with this bench:

| corner | band, vctrl | time constant | run length | worst spacing error (seed) | sigma, all varied | ring only: sigma, worst | buffers only: sigma, worst | trim shift | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 56, 311.6 mV | 360 ps | 22 cycles | 1.079 ps (seed 2) | 0.422 ps | 0.300, 0.714 ps | 0.238, 0.671 ps | 0.006 ps | 11.1 |
| ss | 127, 321.1 mV | 545 ps | 25 cycles | 1.188 ps (seed 6) | 0.455 ps | 0.211, 0.520 ps | 0.284, 0.807 ps | 0.001 ps | 11.3 |
| ff | 20, 325.4 mV | 212 ps | 20 cycles | 1.175 ps (seed 2) | 0.446 ps | 0.377, 0.882 ps | 0.242, 0.631 ps | 0.003 ps | 10.6 |

Over seeds 1 to 4 the figure's own sigma was 0.416 ps (tt), 0.389 ps (ss) and 0.463 ps (ff), against 0.383, 0.353 and 0.448 ps from the root sum of squares of the split, so the two sources add nearly as independent ones. Seed 1 at tt and ss and seed 2 at ff settled within about 5 cycles from errors up to 2.6, 1.4 and 4.4 ps in the first cycle, with all eight phases at full swing. At ff the spacings then ripple by about 0.05 ps from cycle to cycle, a beat of the 2 ps step against the period. The row is met at each corner and the stretch of 1.0 ps is not.

The shorter runs agree with the long ones. On the same tree, the bench as it was (36-cycle seed runs from the nominal point, no shunt) gave 1.179 ps at ff, also from seed 2, in 12.1 CPU minutes.

The bench still takes about 11 CPU minutes a corner against the plan's 6. Before the seeds it spends about 3.7 minutes (band search, tuning, nominal and both trim ends), and each seed run takes about 0.4 minutes at the 2 ps step, 7.4 minutes for the 18 runs.
