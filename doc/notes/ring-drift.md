# Ring drift at a fixed band current

The ring's own drift at a fixed tail current depends on where the band puts it. Near threshold (low bands) the ring speeds up as it warms, and in the upper bands it slows down. The tail cancels both with two coefficients. The band bits and the fine path copy iref_band, which carries the bias block's PTAT blend (-3.7% at -40 C and +7.7% at 125 C at tt). The offset branch copies a slvt gate-source voltage across a resistor, which falls as the die warms (about +6% at -40 C and -10% at 125 C). The offset is nearly all of the current at band 0 and a fifth of it at band 127, so the tail's coefficient moves from negative to positive across the bands.

## Measured ring drift

With the 30 fF node load, steady runs of the ring, its eight phase buffers (25 fF of spine and the divider's clock load each) and an ideal tail current gave, at tt and 0.70 V:

| tail current (mA) | vring at 25 C (V) | -40 C | 125 C |
|---|---|---|---|
| 0.20 | 0.267 | -3.5% | +1.6% |
| 0.45 | 0.330 | +0.3% | -1.3% |
| 0.70 | 0.376 | +2.1% | -3.1% |

The earlier ring with 60 fF, held at 20 uA of ideal band reference at band 56 (benches/osc_tt.sp), drifted by +2.21% at -40 C and -2.13% at 125 C.

The fine current used to come from vctrl on a slvt device over 4 kohm. It was about a fifth of the tail at the low bands and rose steeply with temperature, so it diluted the compensation. It is now a vctrl-set fraction of every branch's current, steered by a degenerated pair whose two tails copy iref_band, so at vmid it is half the pair's current and carries iref_band's coefficient.

## Results

These figures come from mpclk/benches/drift.py (transistors), run with `signoff sim signoff/mpclk.toml drift`.

| corner | largest rise | largest fall | hold margin (mV) | CPU (min) |
|---|---|---|---|---|
| tt | +1.73% (band 127 at -40 C) | -4.52% (band 0 at 125 C) | 78.6 | 4.38 |
| ss | failed | failed | failed | failed in its first transient |
| ff | +1.96% (band 127 at -40 C) | -2.00% (band 0 at -40 C) | 67.0 | 2.91 |

At tt the -4.52% is not the ring's drift. Band 0 is the first slot of its transient and the ring has not settled by the time that slot is measured at 125 C (1.3 to 1.8 ns). A steady 8 ns hand run of the same circuit gave 1.6711 GHz at 125 C against 1.6824 GHz at 25 C (-0.67%), and periods between 1.1 and 1.7 ns read 1.616 GHz. Without band 0 at 125 C the tt run lies between -1.74% and +1.73%.

At ss the bench stopped in its first transient with 4 ring edges in the 0.5 ns span of band 0, which runs at about 1.13 GHz at ss and -40 C. Steady hand runs at ss (vctrl = 0.2861 V) gave:

| band | -40 C | 125 C |
|---|---|---|
| 16 | -2.95% | +1.77% |
| 64 | -0.63% | +0.93% |
| 112 | +1.01% | -0.66% |
| 116 | +1.13% | -0.79% |
| 127 | +1.44% | -1.13% |

## Open

The low bands at ss still fall by about 3% at -40 C, and band 0 at ff by 2.0%. The ring's drift at band 0 is curved (it peaks near 25 C at every corner), and the offset's coefficient is curved the same way, so no single offset strength centres both band 0 and band 16. A reference device of 3 fins instead of 2 made the offset steeper and gave band 16 at ss -1.80% and +0.05%, but band 0 at tt fell by 2.73% at 125 C and band 0 at ff by 2.35%, so it was not kept. Raising the PTAT branch of the bias from 7 to 9 fins was tried only with that 3-fin offset.

The drift bench reads band 0 from the first slot of each transient. Below about 1.25 GHz that slot holds too few settled edges, so the bench needs a longer first slot before its band 0 figures mean anything at ss.

## Bench rerun with a settled first slot

The drift bench now waits 3 ns before its first slot, so band 0 is read from a settled ring. The reruns with `signoff sim signoff/mpclk.toml drift` on the same circuits gave:

| corner | largest rise | largest fall | hold margin (mV) | CPU (min) |
|---|---|---|---|---|
| tt | +1.73% | -1.74% | 78.1 | 5.5 |
| ss | +1.82% | -3.82% | 63.2 | 3.7 |
| ff | +1.96% | -2.01% | 66.8 | 5.8 |

The drift_low row is therefore met at tt and missed at ss and ff, by the low bands as the steady runs above showed.
