# mpclk datasheet

mpclk is an eight-phase integer-N ring PLL for the shared receive clock of a quad quarter-rate serial receiver at 10 to 13 Gb/s. It multiplies a 250 MHz reference by N = 10 to 13 to 2.5 to 3.25 GHz and delivers eight phases 45 degrees apart, each driving 25 fF of lane clock spine. It is a pre-layout design on the ASAP7 predictive kit at 0.7 V (0.665 to 0.735 V), from -40 to 125 °C, with ideal resistors and capacitors that spread 20% either way across corners and 0.15 fF of wire load on every local net.

The ring is a multi-gain oscillator. A 7-bit band current and a 32-unit offset set its coarse frequency, and a fine current that vctrl steers within every band branch gives it a low fine gain. The band reference from the bias block carries a PTAT blend, and the offset branch a falling coefficient, so that the ring's drift at a fixed band and vctrl stays near ±2% over temperature and the loop can hold lock without a new band search.

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference, from a 50 ohm source with 30 ps edges |
| clk_ref | out | squared reference, the logic's clock |
| ph0 to ph7 | out | the eight phases, 45 degrees apart, rail to rail |
| band6 to band0 | in | band code |
| bias_en | in | turns the bias on |
| vc_preset | in | ties vcp and vctrl to vmid |
| cp_en | in | closes the loop (low steers the pump into its dummy) |
| pfd_rst, div_rst | in | hold the detector and the divider in reset |
| n1, n0 | in | N - 10 |
| tK_4 to tK_0 | in | duty trim code of phase K (a higher code gives a higher duty) |
| dd_sel2 to dd_sel0, dd_chop | in | duty detector phase select and input swap |
| dd_out | out | high when the selected phase's duty is above 50% (with dd_chop low) |
| early, late | out | registered detector flags for the band search and lock detection |

## Results

A row that is not met, or whose bench is not built yet, is listed in `signoff/pending` with its reason.

All figures in this table come from one CI run of `signoff run signoff/mpclk.toml` on a clean clone of this tree (the sign-off run), on the transistor schematic with 0.15 fF of wire load a net. None comes from a layout or from the model. The corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, +20%) and ff (0.735 V, -40 °C, -20%).

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| lowest frequency reached (range_low) | at most 2.5 GHz | 1.552 | 1.024 | 2.216 | osc | met |
| highest frequency reached (range_high) | at least 3.25 GHz | 5.164 | 3.488 | 7.798 | osc | met |
| least overlap of adjacent bands (band_overlap) | at least 20% | 79.3 | 51.0 | 82.0 | osc | met |
| largest rise of frequency over temperature (drift_high) | at most 2% | 1.73 | 1.83 | 1.96 | drift | met |
| largest fall of frequency over temperature (drift_low) | at least -2% | -1.74 | -3.79 | -2.01 | drift | missed at ss and ff, pending |
| vctrl margin holding lock over temperature (hold_lock) | at least 0 mV | 78.1 | 64.2 | 66.8 | drift | met |
| all-transistor loop settles (lock_typical) | 1 | 1 | | | lock | met |
| supply power at 3.25 GHz in lock (power) | at most 35 mW | 1.48 | | | lock | met |
| detector flag window (flag_window, own row) | 25 to 60 ps | 34.5 | 47.7 | 28.2 | pfd | met |
| flags in lock (flag_false, own row) | 0 | 0 | 0 | 0 | pfd | met |
| flags missed at Tw + 10 ps (flag_missed, own row) | 0 | 0 | 0 | 0 | pfd | met |

The lock bench presets band 48 by the search's own rule (3.22 GHz at vmid, 1% slow), starts with a 99.7 ps phase error at N = 13, and settles in 338 ns to a static offset of -11.1 ps with ph0 at 3.24997 GHz. It took 21.2 CPU minutes in one CI run and 27.1 in another with every core busy, which is close to its 30-minute limit. Kvco over all bands is 0.70 to 1.56 GHz/V at tt, 0.45 to 0.89 at ss and 1.10 to 2.55 at ff (osc bench). The phase, duty, jitter, spur, model, loop, logic and flow rows have no bench yet and stand in `signoff/pending`.

## Plots

![Tuning range by band](tuning.png)

The tuning plot shows each band's range over the vctrl window at the three corners, from the osc bench of the sign-off run (transistor schematic).

![Lock transient](lock.png)

The lock plot shows vctrl and the phase error at the detector's inputs in the whole-loop run at tt (lock bench of the sign-off run, transistor schematic). The preset band runs 1% slow, so the phase error first grows to about 290 ps while vctrl rises, then settles. The ripple on vctrl is the pump current through R1. The plot of phase noise by source waits for the jitter bench.

Power in lock is 1.48 mW against the 13.8 mW budget of the plan. A hand run of the tail alone at tt near 3.25 GHz gave about 0.43 mA into vring, far below the ring and tail share of 4 mW, because of the 30 fF node load. Power by block has not been measured in a bench.

Both plots are written by `python -m mpclk.plots` from the sign-off run's folders (build/signoff/mpclk/spec/osc and spec/lock).

## What is not covered yet

Phase spacing under mismatch, duty after trim, random jitter, the reference spur, lock time with the band search, the fitted model and its agreement with the transistors, the loop at the slow and fast corners, the logic and its flow are not built yet. The datasheet figures of supply-induced jitter and area, and the margins with doubled wire loads, are not computed.
