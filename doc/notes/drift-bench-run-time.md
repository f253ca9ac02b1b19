# Drift bench run time

The drift bench took 7.9 to 8.9 CPU minutes a corner against its budget of 5. At tt it ran eighteen transients, six at each temperature (the table of every sixteenth band, one for each of the search's last four bits, and the window), and each began with its own operating point and the 3 ns that the ring needs to start. Those starts were 54 of the 140.4 ns that the bench simulated.

## Cut

Each temperature now has one transient. ngspice runs it in pipe mode (`ngspice -p`), and the bench pauses it at the end of each group of slots (`stop when`, `resume`). While it is paused, the bench reads the ring edges written so far, takes the search's decisions by the same rule as before, and sets the band and vctrl sources for the next group with `alter`. The three runs stay open side by side, so that the window slots of a band found at one temperature are added to the runs at the other two. Only one of them simulates at a time.

What the bench measures is unchanged: the table bands, the two targets with and without the 0.9% start bias, the three temperatures, the window levels, the slot's settling time and span, the repeated slot after each step of vctrl, and the start of 3 ns. Each slot begins 10 ps after the previous span ends, so that the pause (at the first time point past the span) always comes before the sources change.

A run that stalls or finds no operating point is repeated from the start with the next attempt of the same ladder as before, and replays every slot so far in one go. A run in which a slot holds fewer than 50 time points a cycle is repeated from the start at a step that gives the fastest slot 51, and later runs at that corner start at that step. The log gives each temperature's slot count and its least points a cycle. Each temperature's whole sequence is also written as a batch deck (drift_m40.whole.sp and so on) for a hand rerun.

## Figures

`signoff sim signoff/mpclk.toml drift --corner tt` on the transistor schematic with 0.15 fF wire loads. Before is the tree at de76c43 (run folders drift-before and drift-before2), after is the bench of commit 311d232 (drift-try4; drift-try1 to drift-try3 ran earlier states of it with the same slots and step). Every run of each bench gave the same figures. The CPU time of one run depends on the load on the shared machine, so each before run was made beside an after run: drift-before beside drift-try1, and drift-before2 beside drift-try4 under a heavier load (about 12 on 8 cores). drift-try2 and drift-try3 took 7.23 and 6.91 CPU minutes beside other runs.

| figure | before | after |
|---|---|---|
| tdrift_max_pct | 0.8318 (band 127 at -40 C) | 0.8277 (band 127 at -40 C) |
| tdrift_min_pct | -1.8010 (band 0 at 125 C) | -1.8010 (band 0 at 125 C) |
| hold_margin_mv | 82.30 (3.25 GHz, band 47 from -40 C, held at 125 C) | 82.17 (the same) |
| vmid_v | 0.29956 | 0.29956 |
| transients, simulated time | 18, 140.4 ns (108 slots) | 3, 96.45 ns (108 slots) |
| least points a cycle | not printed (4 ps step) | 50.2 (band 127 at -40 C) |
| CPU minutes, first pair | 8.80 | 5.66 |
| CPU minutes, second pair | 11.20 | 7.03 |

## Bands found

Eleven of the twelve searches find the same band as before. The search for 2.50 GHz at 125 C with the start bias (slow below 2.5225 GHz) found band 19 before and finds band 18 now. Band 19 read 2.5214 GHz before and reads 2.5225 GHz now, on the threshold. A steady 16 ns hand run of band 19 at 125 C and vctrl = 0.2996 V from its own operating point (drift-try1's drift_125.sp with the band and vctrl sources held) reads 2.5213 to 2.5215 GHz in every slot from 1 ns on, so the sequenced run reads this band 0.04% fast. Bands 18 to 20 read 0.03 to 0.04% fast at every temperature, and bands 43 to 48 and the table bands agree within 0.01%. The band steps ahead of them leave a small offset that outlasts the slot. The node that holds it was not traced. The tail's preset is low in this deck, so its filtered mirror gates and vref are not bypassed and settle far slower than a run. Every hold margin of the same band, search temperature and hold temperature agrees within 1.5 mV.

| search | before | after |
|---|---|---|
| 2.50 GHz, -40 C | 19, 20 (with bias) | 19, 20 |
| 2.50 GHz, 25 C | 18, 19 | 18, 19 |
| 2.50 GHz, 125 C | 18, 19 | 18, 18 |
| 3.25 GHz, -40 C | 45, 47 | 45, 47 |
| 3.25 GHz, 25 C | 44, 45 | 44, 45 |
| 3.25 GHz, 125 C | 43, 44 | 43, 44 |

## Step at ff

At ff the ring runs band 127 near 7.1 GHz at vmid, so the 4 ps step gives 37.4 points a cycle at -40 C, under the 50 that a frequency figure needs. The earlier bench ran ff at 4 ps without counting points. The bench now repeats that first group at 2.75 ps and runs the other two temperatures at 2.75 ps from the start (run folder drift-ff, one run). It gives a largest rise of 0.890% (band 32 at 125 C), a largest fall of -1.658% (band 13 at -40 C) and a hold margin of 14.4 mV (2.50 GHz, band 0 from -40 C, held at 25 C) in 8.62 CPU minutes, with 51.0 to 51.9 points a cycle at band 127. The datasheet's CI run of 12c5b6f gave 0.87%, -1.64% and 15.2 mV at ff with the 4 ps step. The bench was not run at ff on de76c43 here, so the share of the step in the 0.8 mV was not separated.

## Still over budget

The cut removes 15 starts a corner and takes 36 to 37% off the CPU time of the same load, and the bench is still over its 5 minutes at tt (5.66 minutes in the quieter pair). What remains is 108 slots of 0.81 ns and three starts. Fewer slots would mean fewer bands, levels or repeats, which the checks need.
