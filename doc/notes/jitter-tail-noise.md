# Tail noise over the jitter budget

The jitter bench puts random jitter at 3.8 (ss) to 5.4 ps rms (ff) over the three corners, against 3.0 ps. The tail and its bias give 3.1 to 4.6 ps of it, against 0.8 ps in the budget, and the ring gives 2.2 to 2.8 ps against 1.6. The pump, the filter resistors and the reference buffer stay under 0.4 ps each.

## Cause

The bench splits the noise current into vring by device. In lock vc_preset is low, so the gate filters of the band mirror (Rgate, Cgate) and of the offset branch (Rctatgate, Cctatgate) are in circuit. Each 150 kohm resistor passes its own thermal noise to the mirror gate below its 0.5 MHz pole and rolls off only 20 dB a decade above it. From 1 to 5 MHz the loop suppresses the oscillator's noise least, and there each of the two resistors gives 35 to 113 pA/rtHz into vring at 1 MHz. The offset branch carries most of the tail current at the low bands, so at ff (band 15) Rctatgate alone gives 3.7 ps.

The second group is the fine path: the steering pair with its tails, the steering copy and diode, Rdegen, the vref divider and the fine diode. Its noise reaches vring through the fine mirror, which copies fine_gate at about 7 to 1 at band 15 (ff), 11 to 1 at band 47 (tt) and 20 to 1 at band 109 (ss), and fine_gate is not filtered, because it carries vctrl's path into the loop.

| corner | tail total | gate filter resistors | fine path | band and offset branches | bias |
|---|---|---|---|---|---|
| tt | 3.5 | 2.4 | 2.2 | 1.0 | 0.8 |
| ss | 3.1 | 1.6 | 2.3 | 0.8 | 0.9 |
| ff | 4.6 | 3.9 | 2.0 | 1.3 | 0.6 |

Figures are ps rms from 1 to 125 MHz, each group alone, through the loop model at the corner's fitted gain and pump current. The worst corner for the tail is ff, not ss at 125 C as the budget assumed, because at ff the band is low, the offset branch is large, and the frequency per tail current (7.5 MHz/uA) is highest.

The ring's part is white channel noise. Its impulse sensitivity at r0 has an rms of 0.020 (ss) to 0.037 rad/fC (ff). Free-running at tt the ring gives -82.7 dBc/Hz at 1 MHz, and its flicker part is 12 dB under its white part there.

## Fix

None of these is made yet. The bench's own spectra give these estimates (model-shaped, not rerun on transistors):

- Keep each gate filter's pole and cut its resistor tenfold with ten times the capacitor (15 kohm and 20 pF). The resistors' noise power above the pole falls tenfold, and the tail line drops from 3.5 to 2.7 ps at tt and from 4.6 to 2.8 ps at ff.
- Run the steering pair at four times its current and cut the fine mirror's ratio by four, so Kvco stays. The fine path then adds about half its noise current, and with the first fix the tail line comes to 1.9 ps at tt, 1.7 at ss and 2.2 at ff. A capacitor on vref filters the divider's resistors and the reference side of the pair, which vctrl's side can't have.
- Doubling the ring's device widths, node capacitors and tail current lowers its phase noise by 3 dB (2.4 to 1.7 ps at tt, 2.8 to 2.0 at ff).

With all three, the estimate is about 2.6 ps at tt, 2.4 at ss and 2.9 at ff.

## Runs

`signoff sim signoff/mpclk.toml jitter --corner tt` (ss, ff), transistor schematic with 0.15 fF wire loads, with the resized phase buffer and delay cell of the attempt in note phbuf-first-stage-mismatch, since taken back. The bench prints each device's share. The group split and the estimates after a fix were taken from each run's tail_noise.raw with the same loop model that the bench uses. With the wire loads doubled every group moves by 0.1 ps or less.
