# Tail gate filters: 15 kohm on 20 pF with a replica precharge

Random jitter from 1 to 125 MHz was 4.21 (tt), 3.68 (ss) and 5.52 ps rms (ff) against 3.0 ps. Most of the tail's share came from the 150 kohm resistors of the two gate filters and from the unfiltered fine path (note "Tail noise over the jitter budget"). A 20 pF capacitor on the old resistors brought ff to 3.65 ps, but the reference current then slewed the capacitor for 240 ns, and the tail missed its preset at ss (note "Tail gate filters: a larger capacitor slows the preset").

## Cause

The 4-fin reference diode has a 1/gm of 5 to 8 kohm. On 20 pF that is a time constant of 100 to 200 ns even with the resistor shorted, and its 20 uA slews the capacitor for longer still. No switch on the resistor can make 20 pF settle inside the 192 ns preset, so the capacitor must be charged from another source, and the band search must not depend on that source's accuracy.

## What was changed

All changes are in vcotail. This attempt was made on a copy of the tree and is not in the design yet.

- Rgate and Rctatgate are 15 kohm and Cgate and Cctatgate 20 pF, so each pole stays near 0.5 MHz and the resistors' noise power above it falls tenfold.
- Each capacitor sits behind a 128-fin nmos switch that is on in lock and off while preset is high. During preset the old bypass switches still tie each gate to its diode, so the band search runs on the diode alone.
- While preset is high, a replica ten times as strong charges each capacitor to the diode's voltage. A copy of the diode's current drives an nmos diode, a sink of ten times its fins pulls from a pmos diode of ten times the reference fins, and that diode holds the capacitor. Small devices park every precharge node at a rail in lock.
- The steering pair, its tails and the fine diode run at four times the current, and Rdegen is 10 kohm, so fine_gate and Kvco stay and the fine path's noise current halves. The steering copy runs at twice its current (4 fins, 20 uA), and each tail copies it 1 to 1. At 8 fins (40 uA) the jitter bench's tail step deck failed to find its operating point at ff.
- A 3 pF and 4 pF capacitive divider on vref filters the divider resistors. It divides as the resistors do, so vref still follows the supply at every frequency.

A mismatch of the replica only moves the tail when preset falls, and that step then decays through Rgate with a time constant of about 0.5 us. It does not move the band decision. With 10 mV/sqrt(nfin) of threshold spread, the 4-fin copy against the 4-fin reference gives a few millivolts, so in silicon the step can reach a few percent. That was not simulated.

## Figures

Each figure comes from the transistor schematic with 0.15 fF wire loads, run on the copy of the tree. The doubled wire loads were not run.

Random jitter, from `signoff sim signoff/mpclk.toml jitter --corner tt` (ss, ff):

| corner | before | after | ring | tail | bias | band | Kvco (GHz/V) before, after |
|---|---|---|---|---|---|---|---|
| tt | 4.21 | 3.02 | 2.38 | 1.81 | 0.65 | 47 | 1.330, 1.329 |
| ss | 3.68 | 2.70 | 2.11 | 1.62 | 0.66 | 118 | 1.028, 1.030 |
| ff | 5.52 | 3.58 | 2.84 | 2.15 | 0.44 | 12 | 1.463, 1.463 |

Figures are in ps rms. The "before" column is the sign-off run of commit 7d8013d. The Kvco before comes from a run of the committed design at commit 43c6c8a, which gave 4.21, 3.68 and 5.52 ps again. At tt the tail's largest remaining shares are the fine diode (0.64 ps), the offset branch (0.63 ps), the steering tail (0.53 ps) and Rctatgate (0.49 ps). At ff they are Rctatgate (1.11 ps), the offset branch (1.00 ps) and the offset capacitor's switch (0.66 ps). With 32-fin capacitor switches, the switches alone gave 0.82 and 0.59 ps at tt. The row still misses at tt by 0.02 ps and at ff by 0.58 ps. At ff the ring alone gives 2.84 ps, so no change to the tail can bring ff under 3.0 ps.

Preset settling, from benches/tail_start.sp run by hand with ngspice on the copy:

| corner | settled tail | settling to 1% | error at 210 ns | step when preset falls (255 to 265 ns) | run |
|---|---|---|---|---|---|
| ss | 423.8 uA | 8.8 ns | 0.00% | -0.32% (-0.63% at its deepest, -0.31% at 280 to 290 ns) | full deck |
| tt | 497.7 uA | 9.1 ns | 0.00% | -0.08% (-0.58% at its deepest, -0.06% at 280 to 290 ns) | short deck |
| ff | 662.7 uA | 8.8 ns | 0.00% | +0.61% (+0.57% at 280 to 290 ns) | short deck |

Before the change the tail settled in 79 (tt) and 128 ns (ss) and stepped by +0.03 to +0.1%. The tail now settles as fast as the bias block starts, because the gates carry no filter capacitor during preset. The step comes from the replica's systematic error, mostly the copy's drain voltage against the diode's, and changes sign over the corners. The "short deck" rows come from a copy of benches/tail_start.sp with the ring replaced by a 0.45 V source, which gave the committed design's figures at ss to within 1 ns and 0.001%.

Oscillator and drift, from `signoff sim signoff/mpclk.toml osc --corner ss` and `drift` on the copy:

| row | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| fmin (GHz) | 1.654, 1.654 | 1.158, 1.118 | 2.361, 2.359 |
| fmax (GHz) | 5.153, 5.151 | 3.509, 3.509 | 7.736, 7.726 |
| least band overlap | 85.7%, 85.7% | 77.2%, 63.4% | 86.0%, 86.0% |
| Kvco least, most (GHz/V) | 0.699 and 1.555, 0.700 and 1.556 | 0.489 and 0.902, 0.489 and 0.902 | 1.062 and 2.523, 1.064 and 2.525 |
| drift up | +1.48%, +1.50% | +1.54%, +1.51% | +1.49%, +1.46% |
| drift down | -1.30%, -1.32% | -1.58%, -1.56% | -1.53%, -1.54% |
| hold margin | 89.5, 89.8 mV | 72.2, 74.4 mV | 83.4, 83.8 mV |

The "before" figures are the last sign-off run. The one change beyond 1% is the low end of band 0 at ss, which the oscillator bench measures in its first slot, while the ring is still starting. The ring started 0.8 ns later on the copy. Its cycles there match the committed design's to 0.001 GHz, and band 1 moved by 0.0001 GHz. The least overlap falls from 77.2 to 63.4% for that reason alone, against the specification's 20%.

## Why it is not kept

The row jitter still misses at tt and ff. The replica's step when preset falls is systematic (simulated) plus a silicon mismatch that was not simulated. The ring's own noise has to come down first (the third fix in the note on tail noise). This attempt can then close tt and ss. The changes stay on the copy until then.
