# Ring drift at a fixed band current

The ring's own drift at a fixed tail current depends on where the band puts it. Near threshold (low bands) the ring speeds up as it warms, and in the upper bands it slows down. The tail cancels both with two coefficients. The band bits and the fine path copy iref_band, which carries the bias block's PTAT blend (-4.7% at -40 C and +9.5% at 125 C at tt). The offset branch copies a slvt gate-source voltage across a resistor, which falls as the die warms (+5.4% at -40 C and -8.5% at 125 C at the offset's output). The offset is nearly all of the current at band 0 and a fifth of it at band 127, so the tail's coefficient moves from negative to positive across the bands.

## Measured ring drift

Steady runs of the ring and its eight phase buffers (25 fF of spine and a divload each) on an ideal tail current gave, at tt and 0.70 V:

| tail current (mA) | vring at 25 C (V) | -40 C | 125 C |
|---|---|---|---|
| 0.14 | 0.246 | -5.3% | +2.2% |
| 0.19 | 0.264 | -3.7% | +1.7% |
| 0.33 | 0.303 | -1.0% | -0.1% |
| 0.55 | 0.350 | +1.2% | -2.1% |
| 0.88 | 0.405 | +2.9% | -3.9% |

Read the other way, the tail current must change by these amounts from 25 C to hold the 25 C frequency:

| corner | at 0.15 mA | at 0.35 mA | at 0.90 mA |
|---|---|---|---|
| tt | +6.6%, -2.8% | +1.1%, +0.5% | -4.6%, +7.9% |
| ss | +4.4%, -2.3% | -0.5%, +1.8% | -5.9%, +9.5% |
| ff | +8.8%, -2.9% | +2.6%, -0.4% | -3.5%, +6.7% |

Each pair is -40 C, then 125 C. The low bands need a curved coefficient (a steep rise to the cold end and a small fall to the hot end), which a resistor copy of a gate-source voltage does not give. The required coefficient also grows about with the logarithm of the tail current, while the tail's coefficient follows the share of the offset, which falls as one over the current. A tail built from an offset and equal band units therefore meets the need at the two ends and leaves the middle bands fast when hot.

## Tuning

You can tune the tail without the drift bench. Tabulate the ring with an ideal tail current (0.1 to 1.35 mA) at -40, 25 and 125 C at each corner, find the tail current of each band from operating points of the bias and tail with vring held at the ring's voltage, and read the frequency from the table. This predicted the drift bench's every-sixteenth-band figures within 0.1% and takes seconds a corner.

The tail keeps this arrangement:

| device | value | sets |
|---|---|---|
| Nbandptat, Nbandflat (bias) | 9 and 13 fins | PTAT share of iref_band (3.4 of 19.8 uA at tt) |
| Nctatpull, Nctatref | 4 and 9 fins | density of the reference device (2 uA a fin), so the offset's slope |
| Rctat | 10.8 kohm | offset current (165 uA at band 0 and tt) |
| Nctatdiode, Noffset | 16 and 128 fins | headroom of the offset loop at ss (see the note on the offset branch headroom) |

A larger PTAT share moves the top bands down at -40 C and up at 125 C, but it also raises the middle bands at 125 C. More offset current helps every band, because it keeps the offset's share up through the middle bands, but band 0 at ff then runs too fast for the 2.5 GHz hold margin. A less dense reference device steepens the offset and trades band 0 at ss and 125 C against the low bands at ff and -40 C. A part of the offset through slvt output devices (a curved coefficient), a PTAT part in the offset, and a copy of iref_band subtracted at Rctat were also tried in the steady model and gave no better worst case.

## Results

These figures come from the transistor schematic, run with `signoff sim signoff/mpclk.toml drift --corner X` and `signoff sim signoff/mpclk.toml osc --corner X`.

| corner | largest rise | largest fall | hold margin (mV) | drift CPU (min) |
|---|---|---|---|---|
| tt | +1.62% (band 45 at 125 C) | -1.31% (band 16 at -40 C) | 72.6 | 8.2 |
| ss | +1.54% (band 127 at -40 C) | -1.58% (band 0 at 125 C) | 66.8 | 8.7 |
| ff | +1.56% (band 127 at -40 C) | -1.65% (band 11 at -40 C) | 73.8 | 6.7 |

| corner | fmin (GHz) | fmax (GHz) | least overlap | osc CPU (min) |
|---|---|---|---|---|
| tt | 1.66 | 5.17 | 79% | 6.7 |
| ss | 1.14 | 3.52 | 58% | 6.0 |
| ff | 2.37 | 7.77 | 82% | 9.8 |

The earlier tail (offset diode of 4 fins, Rctat of 11.8 kohm, PTAT branch of 7 fins) gave +1.73% and -1.74% at tt, +1.82% and -3.82% at ss, and +1.96% and -2.01% at ff.

## Open

The steady model's best worst case for this arrangement is about 1.6%, held by the middle bands at tt and 125 C, band 0 at ss and 125 C, the top band at -40 C and the low bands at ff and -40 C. The bench reads the bands found by its search up to 0.2% away from steady runs (band 45 at tt, band 11 at ff), so the margin to the 1.7% goal is small. A further gain needs a coefficient that changes along the bands other than through the offset's share.

fmin at ff rose from 2.22 to 2.37 GHz with the larger offset, against the limit of 2.5 GHz.
