# Duty detector bench run time

## Cause

The dutydet bench took 11.3, 12.4 and 13.0 CPU minutes at tt, ss and ff in the clean-clone CI run of commit 01a6732, against about 7 in quieter runs of commit eca8a07. It makes about 1,800 decisions a corner, each a transient in the pipe-mode ngspice run. A decision took 667 Newton iterations (tt, seed 3, phase 0, chop 0). Its operating point from zero took 258 of them (the direct attempt fails after 100, then gmin stepping), and its transient 409 over 169 time points:

| part of the transient | time points |
|---|---|
| 1 ns of clock low before the edge | 19 |
| breakpoints 5 ps apart over 150 ps from the edge's start | 141 |
| 0.86 ns after the breakpoints, up to the read at 2 ns | 9 |

Each breakpoint restarts the step at a tenth of the gap to the next (0.5, 1, 2 and 1.5 ps in each 5 ps gap), so the breakpoints carry most of the transient. The wait before the edge changes nothing, since the operating point is the settled state with the clock low: the difference of the comparator inputs moved by 0.003 uV over it. The decision is made long before the read: at 0.05 uV from the flip, out came within 10% of its rail 95 ps (tt) and 130 ps (ss) after the edge started.

## Fix, taken back (see the last section)

Each decision now runs from the operating point to 0.46 ns. The edge starts at 50 ps, and out is read 400 ps after the edge's start. The breakpoints stay 5 ps apart up to 60 ps after the edge's start, then are 10 ps apart up to 150 ps. After the first decision of a detector, every node gets a nodeset (a parameter that each decision sets) at the last operating point found with the same phase, chop and hold state. The hold latch keeps its .ic. The search, the decisions and the resolution are unchanged, so the duty bench's detector readings, which use the same code, are made in the same way.

You should not widen the breakpoints further or drop them. The flip moves with the step over the edge. Seed 3, phase 0, chop 0 at tt flips at +0.406 mV with a uniform 5 ps step, +0.5785 mV with the breakpoints of commit 01a6732, +0.590 mV with 1 ps and +0.592 mV with 0.5 ps (bisection to 2 uV). The breakpoints of commit 01a6732 therefore read about 14 uV below the converged flip, which is well under the bench's 0.1 mV resolution, and the fix keeps that reading. Breakpoints over the 30 ps ramp alone, with steps of at most 5 ps after it, stopped at ff with "timestep too small" at node clk, and breakpoints 10 ps apart from the ramp's end stopped in 5 of 11 decisions at ff. With the 10 ps breakpoints from 60 ps on, the same flip (from below, bisection to 0.5 uV) read +0.5790, +0.5145 and +0.5424 mV at tt, ss and ff, as with the old breakpoints, and +0.5786, +0.5145 and +0.5426 mV with the nodesets added. The nodesets moved the difference of the comparator inputs at the operating point by 0.15 uV. That is the solver's own tolerance, since gmin stepping from zero and source stepping differ from each other by as much.

## Runs

Transistor schematic, 0.15 fF wire loads, one thread.

| run | time points a decision | Newton iterations a decision | CPU minutes |
|---|---|---|---|
| nominal and seed 3 at tt, bench of commit 01a6732, hand script | 169 | 652 | 2.29 |
| nominal and seed 3 at tt, bench of commit 6cee4c7, hand script, side by side | 120 | 344 | 1.38 |
| whole bench at tt, clean-clone CI run of commit 01a6732 (about ten runs on 8 cores) | not counted | not counted | 11.29 |
| whole bench at tt, `signoff sim signoff/mpclk.toml dutydet --corner tt --out build/signoff/dutydet-after`, code of commit 6cee4c7 | not counted | not counted | 7.41 |
| whole bench at tt, `signoff sim signoff/mpclk.toml dutydet --corner tt --out build/signoff/dutydet-final`, commit bd2e3cb | not counted | not counted | 6.23 |

The counts come from ngspice's rusage in the hand script, which the bench does not print. The last two runs make the same decisions, and their CPU minutes differ with the machine's load. Every flip they printed (nominal and ten seeds, every phase and chop state from both sides), every seed's number of decisions and both figures read as in the CI run of commit 01a6732 in both: offset after the chop 0.189062 mV (seed 5, phase 0) and hysteresis 0.025 mV (seed 3, phase 1, chop 0). No decision was repeated at 5 ps. Hand runs with the same code of the nominal detector and seed 9 at ff, and of the nominal detector and seed 6 at ss, read every flip and every number of decisions as the CI run at that corner, with no repeat. The duty bench's own detector call for seed 2 at tt (its deck from the same CI run, 1 mV resolution over +-40 mV) read every flip and its 172 decisions as that run, in 0.57 CPU minutes. The whole bench has not been run at ss or ff after the change.

## Taken back

In the clean-clone CI run of commit 0b0d1ab the cut stopped the detector at ss. The dutydet bench's first seed and the duty bench's detector step for seed 1 both stopped on ph0, chop 0 (at -6.26 and -6.44 mV): the decision's run, started from the nodesets of the last operating point, failed at its first time point ("Timestep too small; initial timepoint: trouble with node clk"), and its repeat at 5 ps steps failed the same way. The hand runs at ss had covered the nominal detector and seed 6 only. So the bench's decisions are back to the 2.01 ns runs from the operating point found from zero, with which every corner ran through in the clean-clone CI run of commit 01a6732. A cut of this kind needs a start that cannot fail at the first time point, and runs of every seed at every corner before it is taken.
