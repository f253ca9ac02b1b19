# Noise path scaled by three

Random jitter missed its row (4.21, 3.68 and 5.52 ps rms at tt, ss and ff against 3.0) while the ring and tail drew about 0.31 mW of the 4 mW that the plan gives them. The noise path is now three times as large, so its phase-noise power falls by three at the same frequencies and time constants.

## Cause

At a fixed frequency, the ring's and the tail's noise currents grow with the square root of their size while the charge they must move grows with the size itself, so a small ring is a noisy ring. The tail's gate filters (150 kohm into 2 pF) also put their resistors' noise straight into the band mirror, and the fine path had no filter at all (notes jitter-tail-noise and jitter-tail-attempt-2).

## Fix

- Delay cells: main inverters 144 fins, keepers 96 (two thirds, so the latched pattern still regenerates apart), node capacitors 87 fF, which also allows for the phase buffer's 16-fin input.
- Tail: every band, offset and fine device and its switch three times as wide, the band reference diode 12 fins, the CTAT copy three times its current.
- Gate filters of the band mirror and the offset branch: 5 kohm into 60 pF, each capacitor behind a 384-fin switch that is open while preset is high. During preset the gate runs on its diode alone, and a replica of ten times the diode's current charges the capacitor to the diode's voltage (note tail-replica-step).
- Fine path: the steering pair, its tails and the fine diode at four times the current the fine mirror needs, Rdegen 3.33 kohm, so fine_gate and Kvco stay and the fine noise current falls against the signal. Its reference is vmid (port vref), no longer a divider of vdd.
- The bias gives three times the band reference current from supply-independent legs (note bias-supply-independent), Rctat is 3.3 kohm (65 uA of offset at 25 C) for that reference's temperature coefficient, and Rcp is 5.7 kohm, so Icp is 185 uA at tt and the bandwidth stays near 8 MHz with the scaled ring's gain.

## Figures

Transistor schematic with 0.15 fF wire loads, `signoff sim signoff/mpclk.toml BENCH --corner C` runs on the tree of commit a2bcc0b (the drift runs at tt and ff, and the model run, were made just before its 1 Tohm node shunt was added, with the same devices).

| figure | tt | ss | ff |
|---|---|---|---|
| lowest, highest frequency (GHz), osc | 1.732, 5.254 | 1.221, 3.667 | 2.450, 7.562 |
| least band overlap, osc | 85.5% | 76.1% | 86.6% |
| Kvco least, most (GHz/V), osc | 0.70, 1.56 | 0.50, 0.88 | 1.03, 2.41 |
| largest rise, fall over temperature, drift | +0.83, -1.81% | +1.53, -1.95% | +0.87, -1.65% |
| hold margin, drift | 82.3 mV | 80.2 mV | 15.2 mV |
| bandwidth at N = 12, phase margin, model | 7.83 MHz, 65.7 degrees | | |

The drift rows are met, but not the 1.5% that the design aims for (note ring-drift-scaled), and the margins at ss (drift_low), at ff (hold_lock) and of the lowest frequency at ff (2.450 GHz against 2.5) are thin. With Rctat at 3.6 kohm the largest fall at ff was -2.15%, because the new band reference rises 1.0 to 1.5% less from -40 to 125 C than the former one.

The full tail_start deck at tt (benches/tail_start.sp with the ring, hand run) settles the tail to 1% in 15.7 ns, inside the 192 ns preset, and the step when preset falls is +0.025%. Hand runs with the ring replaced by a 0.45 V source gave -0.68% at ss.
