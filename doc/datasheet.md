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

Every figure below comes from one bench run, named in the table, on the transistor schematic (no layout exists). Figures of the model say so. A row that is not met, or whose bench is not built yet, is listed in `signoff/pending` with its reason.

RESULTS

## Plots

![Tuning range by band](tuning.png)

The tuning plot shows each band's range over the vctrl window at the three corners, from the osc bench runs named above (transistor schematic).

![Lock transient](lock.png)

The lock plot shows vctrl and the phase error at the detector's inputs in the whole-loop run at tt (lock bench, transistor schematic). The plot of phase noise by source waits for the jitter bench.

Both plots are written by `python -m mpclk.plots` from the runs' folders.

## What is not covered yet

Phase spacing under mismatch, duty after trim, random jitter, the reference spur, lock time with the band search, the fitted model and its agreement with the transistors, the loop at the slow and fast corners, the logic and its flow are not built yet. The datasheet figures of supply-induced jitter and area, and the margins with doubled wire loads, are not computed.
