# Band search of the fit in fewer runs

The fit (mpclk/fit.py) replays the logic's binary band search for each division ratio on frequencies read in slots of 0.8 ns inside one transient of the oscillator core. It used three runs of speculative trials: every trial of the top three bits, then every trial of the next two bits from each ratio's code, then of the last two. At tt the model bench measured 25 bands in them for the four ratios, and each run spent 2 ns before its first slot while the ring left its balance point. Together with the two gain runs this was 36.4 ns of transient, most of the fit's CPU time and about half of the model bench's.

## Fix

- The first run is unchanged (bands 16 to 112 in steps of 16). The second holds the trials that each search is expected to visit, from a monotone cubic through the bands read so far. Where an estimated trial lies within 0.15% of its target, the trials of the other decision's path are measured too. The fit repeats this until every trial of every search has been measured, and it then replays the search on measured bands only, as before, so no decision rests on an estimate.
- The ring is pushed through the operating point (.ic of common.RING_GUESS), so it oscillates from the first step instead of after about 0.6 ns. The first slot now starts at 1.4 ns instead of 2 ns.
- Each run prints its step and the fewest time points a cycle that its fastest band got. The fit keeps a band for its search only if it got at least 50 points a cycle. A run's step stays at 4 ps unless the fastest band expected (with 10% headroom) would get fewer, and then it is made finer. At tt the first run reaches 53 points a cycle at band 112 (4.71 GHz), and every other run more than 75.
- The decks save only the ring nodes (band runs), the divider's clock, reset and fb, and the detector's seven measured nodes.

At tt the model bench's fit now measures 21 bands in two runs (plus the three that the logic's search can visit, see the note on the cold start's second run), and the spur bench's fit 11 bands in two runs instead of 13 in three.

## Bands in rising order

The first run lists its trials in rising order. A hand run that started at band 64 instead failed its operating point with the default nodesets, and spice.Bench repeated it with moved nodesets. The fit keeps every run's bands in rising order, so each run starts at its lowest band.

## Runs

- A hand run of fit.fit_oscillator at tt on the header and cells of the model bench's run of de76c43 (transistor schematic): the same bands for N = 10 to 13 (18, 26, 35 and 44), f0 within 0.003% and the gains unchanged.
- A hand run of the second run's 14 bands with the push and a 1.4 ns start: every band within 0.005% of the same bands read with a 2 ns start from the balance point.
- `signoff sim signoff/mpclk.toml model --corner tt` on de76c43 (run model-before2) and c762b58 (run model-after1), run side by side on a loaded machine (transistor schematic for the fit, the fitted model for the loop): the same bands, Kvco within 0.03%, every other figure of the fit unchanged, and 6.04 against 4.96 CPU minutes. A second pair gave 5.72 (model-before3) against 4.69 (model-after3, e1e26d8), with the same figures. On the lightest load de76c43 took 4.39 (run model-before), so the bench now takes about 3.6.
- `signoff sim signoff/mpclk.toml spur --corner tt` on de76c43 (spur-before2) and c762b58 (spur-after1), side by side: Kvco 1.3751 against 1.3746 GHz/V, and 5.05 against 4.35 CPU minutes (3.79 for de76c43 on a lighter load, run spur-before).
- `signoff sim signoff/mpclk.toml model --corner ss` on ee42180 (run model-after1-ss): 34 bands in two runs (the search's first run reads band 112 at 3.35 GHz with 74.6 points a cycle), bands 52, 67, 84 and 103 for N = 10 to 13, no repeated run and no repeated cold start; lock_time 1.434 us.
