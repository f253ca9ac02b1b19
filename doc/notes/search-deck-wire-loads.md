# Oscillator decks without the top's wire loads

The band search's deck (mpclk.benches.common.core, also used for the lock bench's operating point), the osc bench and the drift bench each build the oscillator from its blocks: bias, tail, ring, eight phase buffers with their spines and divider dummies. At band 47 and vmid the search's deck read 3.2467 GHz, 0.1% under the 3.25 GHz target, yet in the lock run the top needed vctrl about 29 mV (1%) higher than vmid.

## Cause

Two things made up that 1%. Most of it was the lock run's slow start (see the note on the lock run's slow start). The rest was the decks themselves. The top (analog/mpclk.sp) puts its wire load of 0.15 fF on every local net, the eight ring nodes among them, and none of the three decks carried those on the ring. A ring node carries about 40 fF, so the decks ran 0.3 to 0.4% fast.

The other differences between the decks and the top load the phases, not the ring, and change its frequency by less than 0.05%. These are the divider itself on ph0 instead of its dummy, the duty detector's 200 kOhm filters and the detector and pump in reset.

## Fix

The three decks now take the top's own wire loads on the nets that they share with it (`wire_loads` in mpclk/benches/common.py reads them from analog/mpclk.sp and fails on a net the top does not declare). These are iref_band, iref_cp, vmid, vring and r0 to r7, with vcp and vctrl in the search's deck too.

## Runs

All runs are on the transistor schematic at tt, with band 47 at vmid (0.3005 V) and vc_preset high where the deck has it. The search reading covers 2 to 4 ns after the operating point. The settled readings come from hand runs of 70 to 200 ns with vctrl held by a source, 4 ps step (3 ps for the top), with the sign-off tool's header and cells.

| deck | band 47 at vmid (GHz) | against the top |
|---|---|---|
| the top, vc_preset high, pump off, settled from 80 ns | 3.2340 | |
| search's deck before, settled | 3.2445 | +0.32% |
| search's deck before, the search's own reading | 3.2467 | +0.39% |
| search's deck with the wire loads, at 60 to 70 ns | 3.2326 | -0.04% |
| search's deck with the wire loads, the search's own reading | 3.2347 | +0.02% |
| drift bench slot, 25 C, before | 3.2462 | +0.38% |
| drift bench slot, 25 C, with the wire loads | 3.2344 | +0.01% |

At 3.2340 GHz the top at band 47 is 0.49% under the target at vmid, which the loop takes up by raising vctrl. Band 48 reads 3.2617 GHz in the search with the wire loads, 0.36% over.

The osc and drift benches at tt, each run through `signoff sim signoff/mpclk.toml BENCH --corner tt` before (a clean clone of the committed tree) and after the change:

| figure | before | after |
|---|---|---|
| fmin_ghz | 1.6605 | 1.6543 |
| fmax_ghz | 5.1709 | 5.1520 |
| overlap_min_pct | 85.66 | 85.65 |
| kvco_min_ghz_per_v, kvco_max_ghz_per_v | 0.702, 1.560 | 0.699, 1.554 |
| tdrift_max_pct | 1.478 | 1.484 |
| tdrift_min_pct | -1.350 | -1.303 |
| hold_margin_mv | 80.2 | 89.5 |
| CPU minutes, osc and drift | 9.7, 7.3 | 9.9, 6.2 |

The least hold margin is the 3.25 GHz case whose band is found at -40 C with the search's start bias and then held at 125 C (band 49 in both runs). The drift figures come from bands that the search finds again in each run, so they move by more than the 0.37% shift of the frequencies.
