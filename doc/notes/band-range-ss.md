# Band range short at ss

At ss the highest band used to reach only 2.80 GHz at vctrl = 0.50 V, so 3.25 GHz was out of reach and the specification's range row failed there. This is fixed. The top band now reaches 3.49 GHz at ss.

## Cause

Three effects added up at the top band. The ring's node load was an ideal capacitor (60 fF times cscale), so it was 20% larger at ss. At a fixed tail current the ss ring alone ran 27% slower than tt (2.90 against 3.96 GHz at 1.5 mA in an exploration run with an ideal tail). The tail then lost current at the top codes, because vring rose toward vdd (0.665 V) and squeezed the band and fine mirrors. The fine gain fell to 0.17 GHz/V at band 127 for the same reason.

## Fix

The node capacitors are now 30 fF times cscale. The ring's DC current at a given vring does not depend on the load, because most of it is the crossover current of the main inverters and keepers, so the smaller load raises the frequency at every vring. In a steady hand run of bias, tail, ring and buffers at ss and 125 C, band 127 at vctrl = 0.50 V ran at 3.57 GHz with vring = 0.40 V, where the 60 fF ring had reached 2.89 GHz with vring = 0.52 V at 1.4 mA of ideal tail current. The band unit was cut from 12 to 5 uA to match, and the tail at the top code and vctrl = 0.50 V now sources about 0.75 mA at ss and 125 C (operating point with vring held at 0.38 V), which leaves the mirrors about 0.26 V.

The fine current is now a vctrl-set fraction of each branch's current (a fine fin beside every band fin, fed from a degenerated pair that copies iref_band). The fine gain therefore follows the band instead of collapsing at the top codes.

## Figures

All figures come from mpclk/benches/osc.py (transistors: bias, tail, ring and eight buffers), run with `signoff sim signoff/mpclk.toml osc` at each corner.

| corner | fmin (GHz) | fmax (GHz) | least overlap | Kvco over all bands (GHz/V) | Kvco near 2.5 and 3.25 GHz (GHz/V) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 1.552 | 5.164 | 79.9% | 0.71 to 1.56 | 1.04 (band 28), 1.20 (band 48) | 3.72 |
| ss | 1.028 | 3.488 | 52.5% | 0.46 to 0.89 | 0.78 (band 64), 0.88 (band 120) | 3.42 |
| ff | 2.216 | not measured | 81.5% in bands 0 to 31 | 1.09 to 1.66 in bands 0 to 31 | 1.18 (band 5), 1.44 (band 19) | failed after 1.12 |

The least overlap at tt and ss and the largest band step (3.25% at tt, 10.9% at ss, both at band 0) come from the first slot of the first transient, where the ring is still starting. Band 0 at ss read 1.028 GHz there against 1.139 GHz for band 1. Away from band 0 the steps at vctrl = 0.15 V alternate, at ff between about 1.6% (odd to even code) and 2.9% (even to odd code) in bands 1 to 8, so about 2.3% on average where the offset is only 32 units. The bench turns vctrl once a band, so an odd code's low end is read 0.3 ns after a step down from 0.50 V. The fine_gate node, which carries a few microamps into about 160 fine fins, is probably still settling then and reads high. This was not confirmed with a steady run.

At ff the bench stopped at its second transient (bands 32 to 63) because the operating point failed with "Timestep too small" at xbias.enb and NaN node voltages. The same deck with the previous tail failed in the same way, so the tail change did not cause it. The ff figures in the table were taken from the first transient's waveforms (bands 0 to 31) with the bench's own edge and slot functions, and they are not the bench's figures.

Kvco at ss sits just under the plan's 0.9 GHz/V near 3.25 GHz and lower at 2.5 GHz. A fine diode of 6 fins instead of 7 would raise it by about 15%, which would take tt near 3.25 GHz to about 1.4 GHz/V. This was not run.

## Rerun

With the bias enable node given its level in the bench's .nodeset, the ff operating point converges and the bench runs through. `signoff sim signoff/mpclk.toml osc` then gave fmin 1.552, 1.024 and 2.216 GHz, fmax 5.164, 3.488 and 7.798 GHz, and least overlap 79.3%, 51.0% and 82.0% at tt, ss and ff, with Kvco over all bands 0.70 to 1.56, 0.45 to 0.89 and 1.10 to 2.55 GHz/V.
