# Tail current step when the preset falls

The band and offset capacitors of the tail (60 pF each behind 5 kohm at the time) were switched off their gates during preset and charged by replicas of ten times the diodes' current. When preset fell they joined the gates at the replicas' voltages, so the tail current stepped and then relaxed through the gate filters in 0.3 to 0.43 us. The loop tracks such a slow ramp with a steady phase error, which at ss grew past the detector's flag window (44 ps) just after lock was declared. The hold bench (make hold, the whole top on transistors closed from the preset on a clk_ref edge as the sequencer closes it, with the flags replayed through the shipped synchroniser and lock detector) showed it at ss on commit ec664ed: band 103, an initial error of 262.7 ps, lock_seen 388 ns after closing, loss_seen 28 ns later for 56 cycles, and the error held near -48 ps from 540 to 700 ns while the band gate slid from 258.2 to 255.2 mV (112 CPU minutes).

The tail bench (mpclk/benches/tailstep.py) shows it. It runs bias and tail from power-up with the bias disabled, through the sequencer's first preset and a relock's preset, at bands 0, 32, 64, 96 and 127 with vring held at the ring's operating point, and passes the tail current's move after each fall through the linear loop. On the replica tail (signoff sim tailstep on commit 92e480f, transistor schematic):

| corner | step after the fall | phase error | from 140 ns after the fall |
|---|---|---|---|
| tt | -0.59% (band 0) | 83.8 ps | 15.0 ps |
| ss | -2.25% (band 127) | 341.8 ps | 125.3 ps |
| ff | no figure: the run stopped at the preset's first rise (timestep too small) | | |

## Cause

A replica can only copy the diode's voltage as well as its current copy matches. The copy chain's drain voltages matched the reference's at tt only (the replica's current was 0.981 of ten times the diode's at ss, note tail-replica-step), and the kit's mismatch rule gives the chain (the 12-fin reference and copy, the 16-fin nmos diode, the sink and the replica) about 5 mV of offset one sigma (computed, not simulated). The loop needs the capacitor within about 0.2 mV of the gate to keep the step under 0.1%, so no replica of this kind can serve.

## Fix

The capacitors never leave their gates. While preset is high, the bypass switches short the filter resistors and each diode settles its capacitor at its own voltage. For that to happen within the first preset, the diodes carry more current at the same density:

- The band reference is 600 uA. The bias's flat sink (480 fins, Rband 228 ohm) and PTAT sink (120 fins under a 160-fin cascode) and the tail's diode (120 fins) are ten times wider, so every voltage and every bank current stays as it was.
- The offset generator carries 520 uA, as much as the 32 offset units: follower 192 fins, Rctat 412.5 ohm, diode 384 fins.
- Half-size dummy switches on preset_b (Ngatedummy, Nctatdummy) take back the charge that the bypasses leave on the gates as they open.
- The replica chains, the capacitor switches and their parking devices are removed.
- Rgate is 6.8 kohm and Rctatgate 6 kohm, so that with the diodes' smaller 1/gm each filter keeps its former resistance (about 7 kohm at tt) and its pole. With 5 kohm the jitter bench at ss gave rj 2.287 ps and a tail line of 2.013 ps, and with 6.8 and 6 kohm 2.134 and 1.839 ps, as the replica tail gave (2.134 and 1.840 ps, signoff sim jitter at ss on commits 5def3e7, c059141 and b47b579).

Tried on the way (hand runs of signoff sim tailstep on scratch copies of the tree):

- Five times the current in both: the step was small, but at ss the gates slewed from their disabled level so slowly that the first band trial counted with the tail current 7.7% (band 127) to 18.6% (band 0) low.
- Ten times the band and seven times the offset current: 0.72% low during the first count at ss (band 0).
- Ten and eight times without the dummies: the bypasses' charge stepped the current by +0.094% at ff, 11.9 ps through the loop against the row's 10 ps.

## Runs

signoff sim tailstep on commit c059141 (transistor schematic, 0.15 fF wire loads). The step is the largest over the five bands and both falls, and the first count is the largest deviation while the first band trial counts its flags (220 to 268 ns after reset release).

| corner | step after the fall | phase error | from 140 ns after the fall | off during the first count | CPU min |
|---|---|---|---|---|---|
| tt | 0.013% | 1.51 ps | 0.24 ps | 0.002% | 1.44 |
| ss | 0.010% | 1.04 ps | 0.32 ps | 0.265% | 1.41 |
| ff | 0.021% | 2.33 ps | 0.32 ps | 0.001% | 1.42 |
| ss, -40 C | 0.010% | 1.15 ps | 0.34 ps | 0.029% | 1.45 |
| ff, 125 C | 0.016% | 1.92 ps | 0.32 ps | 0.001% | 1.34 |
| ff, 125 C, 0.665 V | 0.016% | 1.91 ps | 0.34 ps | 0.002% | 1.35 |
| tt, 125 C | 0.012% | 1.41 ps | 0.23 ps | 0.002% | 1.26 |
| ss, passives 0.8 | 0.009% | 1.15 ps | 0.23 ps | 0.002% | 1.21 |
| ff, passives 1.2 | 0.016% | 2.10 ps | 0.67 ps | 0.007% | 1.32 |

The hold bench on the mended tail (signoff sim hold on commit 6b54393, Rgate still 5 kohm) closed from a larger initial error and held lock to the run's end at 700 ns:

| run | band | initial error | lock_seen after closing | losses after lock | largest error after lock | band gate over the run | CPU min |
|---|---|---|---|---|---|---|---|
| ss | 103 | 361.8 ps | 220 ns | 0 | 1.23 ps | 253.62 to 253.51 mV | 108.2 |
| ff, 125 C | 11 | 388.3 ps | 228 ns | 0 | 2.63 ps | 339.85 to 339.87 mV | 109.4 |

The tail bench's loop figure was checked against the replica tail's hold run: on the replica tail at ss, bands 96 and 127, the bench's error at 500 and 600 ns after the fall is -36 to -42 ps, against -45 to -48 ps in the whole-top run at the same times after closing, where the response to the initial error has died away. With Kvco as the jitter bench measured it at ss, band 103 (0.971 GHz/V), instead of the bench's rule, it gives -40 to -42 ps, so the tracking part hardly depends on it.

The phase error takes Kvco as 3.25 GHz times the tail's fractional fine gain at the held vring (1.8 to 2.5 GHz/V), above the oscillator's own gain (0.5 to 2.5 GHz/V by the osc bench), since part of each current change goes into vring. The early part of the error therefore reads high, by about the square root of the ratio. The tracking part after lock does not depend on Kvco. The bias bench gives the same flat leg and tempco as before (0.166, 0.322 and 0.294%, 862, 846 and 910 ppm/C at tt, ss and ff, signoff sim bias on commit 5def3e7).
