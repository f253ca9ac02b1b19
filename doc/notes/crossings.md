# Crossings of the corners

The three sign-off corners tie process, supply, temperature and the passives together in one way: slow devices with low supply, high temperature and high R and C, fast devices with the opposite. The specification's ranges also allow the other pairings. This note records each block's shortest bench at four of them, held to the same rows as at the named corners.

| crossing | options | process | vdd (V) | temp (°C) | rscale, cscale |
|---|---|---|---|---|---|
| slow and cold | `--corner ss --at temp=-40` | ss | 0.665 | -40 | 1.2 |
| fast and hot at low supply | `--corner ff --at temp=125 --at vdd=0.665` | ff | 0.665 | 125 | 0.8 |
| slow with low passives | `--corner ss --at rscale=0.8 --at cscale=0.8` | ss | 0.665 | 125 | 0.8 |
| fast with high passives | `--corner ff --at rscale=1.2 --at cscale=1.2` | ff | 0.735 | -40 | 1.2 |

## How they were run

Every run is a hand run outside CI on the working tree after commit 315f93a, with the circuits of that commit, on the transistor schematic with 0.15 fF of wire load a net. No layout is involved. Each bench ran once for each crossing, one thread, in its own folder:

    signoff sim signoff/mpclk.toml osc -j 1 --corner ss --at temp=-40 --out RUN_FOLDER

Several `--at` options combine into one run rather than a sweep (a comma inside one option makes a sweep). The header that signoff writes for the run holds the crossing, for example `.temp 125`, `vdd=0.665` and `rscale=0.8` under the FF models for the fast and hot run, so you can check it in the run folder's header.spice.

## Results

A dash means the bench gave no figure. At slow and cold the model bench printed its phase margin and bandwidth before it stopped, and signoff takes no figure from a run that fails. The pfd bench's window_ps is the larger of the late and early thresholds, which are given beside it. The bandwidth row binds at tt alone, so its figure is shown for information.

| row (bench figure) | limit | slow, cold | fast, hot, 0.665 V | slow, passives 0.8 | fast, passives 1.2 |
|---|---|---|---|---|---|
| flag_window (pfd.window_ps) | 25 to 60 ps | 36.55 | 41.83 | 44.40 | 31.35 |
| late and early thresholds (ps) | | 36.55, 28.62 | 41.83, 36.71 | 44.40, 40.62 | 31.35, 28.19 |
| flag_false (pfd.false_flags) | 0 | 0 | 0 | 0 | 0 |
| flag_missed (pfd.missed_flags) | 0 | 0 | 0 | 0 | 0 |
| range_low (osc.fmin_ghz) | at most 2.5 GHz | 1.191 | 2.290 | 2.138 | 1.224 |
| range_high (osc.fmax_ghz) | at least 3.25 GHz | 3.670 | 6.951 | 5.350 | 4.645 |
| band_overlap (osc.overlap_min_pct) | at least 20% | 87.1 | 83.6 | 84.2 | 86.2 |
| lock_time (model.lock_time_us) | at most 2 us | - | 1.158 | 1.178 | 1.418 |
| phase_margin (model.pm_deg) | at least 55 degrees | - (62.6 printed) | 63.4 | 61.6 | 62.3 |
| bandwidth at N = 12 (model.bw_mhz) | 7.2 to 8.8 MHz at tt | - (9.09 printed) | 7.75 | 5.98 | 9.32 |
| duty (duty.err_max_pct) | at most 1% | - | 2.05 | not run | not run |

Every figure that the benches gave meets its row, except the duty figure and the bandwidth, whose row binds at tt alone. The duty row already misses at the named corners and stands in `signoff/pending`. At fast, hot and low supply, the duty bench's ten seeds give 2.05% after trim (2.36% at the reset code), with 8 of 80 detector thresholds past its sweep, the trim reaching no lower than 49.12% at code 0 and no higher than 53.96% at code 31, and steps up to 0.31%.

The fitted loop's bandwidth spreads from 5.98 to 9.32 MHz over the crossings, because the pump current follows 1/rscale only in part (204 uA at slow with low passives, where 1/rscale gives 250 uA) and Kvco reaches 1.64 GHz/V at slow and cold. The phase margin stays above 61 degrees at every crossing, so the passives against the transistors leave the stability of the design's filter intact.

Other figures from the same runs:

| figure | slow, cold | fast, hot, 0.665 V | slow, passives 0.8 | fast, passives 1.2 |
|---|---|---|---|---|
| detector reset pulse in lock, longest (pfd.pulse_ps) | 173.2 | 104.0 | 160.4 | 92.4 |
| Kvco over all bands (GHz/V, osc) | 0.49 to 1.26 | 0.97 to 1.70 | 0.71 to 1.13 | 0.63 to 1.70 |
| pump current at vmid, up (uA, model fit) | 152.4 | 236.2 | 204.0 | 185.6 |
| pump leakage over the window, largest (nA) | 0.05 | 17.1 | 18.1 | 0.10 |
| static offset against the flag threshold (ps, model) | 0.43 against 32.5 | 0.99 against 37.5 | 2.62 against 42.5 | 0.16 against 27.5 |

## Failures at slow and cold

Two benches gave no figure at slow and cold. Both stopped at their starting points, which is a fault of the decks and not of the circuits.

**Duty bench: band search operating point.** The search's deck (mpclk/benches/common.py, shared by the duty, phase and lock benches) failed at band 113 with "Timestep too small ... trouble with node xbias.enb" and every node NaN, at the operating point before the transient. This is the fragile Newton path from the deck's ring nodeset (r0 = 0, r4 = 0.4 V) that the note "Oscillator bench operating point at ff" describes. Run by hand from the bench's own deck, the operating point converges with the nodeset of xbias.enb alone (enb 15.9 mV, vmid 0.288 V), and the ring then starts by itself and runs at 3.2546 GHz at band 113. The proposed mend is to give the search's deck the same nodeset of xbias.enb alone as the osc bench.

**Duty bench: detector operating point.** With that nodeset applied to a copy of the bench, the search completes (band 112, vctrl 0.307 V), but the detector's threshold deck then fails at seed 1, both as it is and with vntol = 0.1 mV, with singular-matrix warnings at the detector's mux devices and "trouble with node clk". The sign-off run's duty bench failed in the same deck at seed 1 at ff, which is also at -40 °C. Run by hand at ss, it fails at -40, -20, 0 and 25 °C and converges at 60 and 125 °C. It also converges at -40 °C with `rshunt=1e9`. That shunt moves the 500 kohm reference node by about 0.2 mV, against 6.7 mV of mean level for 1% of duty, but it has to be checked against the bench's own resolution before it serves as the mend. Until then the duty bench has no figure at either cold corner.

With both starts changed on a copy (the search's nodeset and the shunt in the threshold deck), the duty bench ran to its end at slow and cold and gave 9.26% from 50% after trim against 1%, and 4.09% at the reset code. This is a hand run on a changed bench, so it only shows where the detector stands at this crossing. For 64 of the 80 phases over the ten seeds (every phase of 8 seeds), at least one of the detector's two chop thresholds lay past the bench's sweep of about +-18 mV of mean level, and the search replayed on those thresholds drove the trim toward codes 0 or 31 (58.6 to 59.3% after trim at seed 3). The trim reached no lower than 49.68% at code 0 and no higher than 57.97% at code 31, with steps up to 1.44%, and code 16 read up to 2.53% apart at its first and last slot. These are the kinds of fault that `signoff/pending` lists for the duty bench at tt (thresholds past the sweep, coarse trim steps and code 16 drifting within a run), larger at -40 °C. These runs do not separate how much of the threshold spread comes from the comparator's offset and how much from its kick.

**Model bench: phase-step deck.** The fit, the linear model (bandwidth 9.09 MHz, phase margin 62.6 degrees) and every block figure came out, but the behavioural phase step at N = 13 settled with fb 117 ps late and stayed there, so the bench stopped with "the fitted loop did not lock or did not settle after the phase step". The step deck starts with vc_preset high and an .ic on the filter. At ss, -40 °C and 0.665 V alone, ngspice's initial solution of that deck puts the filter's preset inverter output (xlpf.presetb) 50 mV above its input and draws tens of megaamperes from the ideal vdd source, and this false state holds through the run. After the preset falls, presetb stays at 50 mV, so the PMOS preset switches conduct (3.05 uA into vmid with vc1 1.0 mV above it at 800 ns, about 330 ohm). The pump's net current then flows into vmid and leaves the 117 ps offset. The same deck starts correctly at ss and 0.665 V at 0 °C and 125 °C, at ss, -40 °C and 0.70 V, and at tt and ff at -40 °C, and so do the cold-start decks, which begin with vc_preset low. With `.nodeset v(xlpf.presetb)=0` in model/loop.sp (a hand run on a copy), the deck starts correctly and the whole bench gives lock_time 1.402 us, phase_margin 62.6 degrees, bandwidth 9.09 MHz, peak deviation -14.07 MHz and settling 136 ns after the step, all within their rows. The proposed mend is that nodeset, with a check in the bench that the supply current at the step deck's first point is physical.

## CPU time

| bench | slow, cold | fast, hot, 0.665 V | slow, passives 0.8 | fast, passives 1.2 |
|---|---|---|---|---|
| pfd | 1.4 | 1.7 | 1.0 | 2.2 |
| osc | 8.0 | 9.1 | 8.5 | 9.8 |
| model | 3.6 until it stopped (4.5 with the nodeset) | 4.1 | 3.5 | 5.1 |
| duty | 1.6 until it stopped (26.9 with both starts changed) | 28.1 | not run | not run |

## Not run

The duty bench was not run with the passives crossed, and gave no figure at slow and cold. The phase, drift, jitter, spur, loop and lock benches were not run at these crossings, except the spur and pfd benches at fast, hot and low supply (note "Pump leakage and phase offset at fast, hot and low supply"). Because the phase and lock benches use the same band search as the duty bench, they will likely stop at slow and cold in the same way. No crossing was run with the wire loads doubled.

## Mended after these runs

The model bench's phase-step deck now starts the filter's preset inverter low (`.nodeset v(xlpf.presetb)=0` in model/held.sp, where preset is held high until the release). Rerun at slow and cold by `signoff sim signoff/mpclk.toml model -j 1 --corner ss --at temp=-40` on the tree of commit 404bde6 with that line, the bench runs through: lock_time 1.402 us, phase margin 62.6 degrees, bandwidth 9.09 MHz (a tt-only row). At tt the same bench gives the figures it gave before (lock_time 1.29 us, bandwidth 8.15 MHz, phase margin 65.4 degrees).
