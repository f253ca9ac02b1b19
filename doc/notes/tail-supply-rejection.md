# Tail supply rejection: regulated switch level, taken back

This design was built at the smaller tail (k = 1), then applied at three times the size and taken back, because it moves the oscillator's drift (see "Why it was taken back"). The tail in the tree has no rejection stage. In the design described here the tail's band switches are regulated cascodes. One amplifier holds the drain of the always-on offset branch a fixed voltage below vdd, and its output vcas is the on-level of every band switch (the source of each switch inverter's pull-down) and the gate of the offset switch. Every switch has two fins a unit, so each bank's drain follows the offset branch's drain, and each bank keeps its drain-source voltage when vdd moves. The steering copy and the band reference are matched to the same drain-source voltage. With an ideal supply-independent reference and vmid, the tail then moves 15 to 22 uA/V into a held vring at 1 MHz, against 136 to 743 uA/V before, and the oscillator's supply sensitivity at the band the search picks falls from 0.8 to 1.8 GHz/V to 0.05 to 0.11 GHz/V.

## Cause

vring sits at 0.31 to 0.40 V, and the switches drop another 10 to 50 mV, so the banks (pmos_lvt, 40 nm, about 4 uA a fin) run with 0.22 V (ss) to 0.4 V (ff) from source to drain, in the transition out of triode. At ss and 125 C a bank device there has an output conductance of 1.2 to 1.3 times its current a volt, and with the gate filter holding its gate-source voltage, a supply step moves the whole tail current by that fraction. Breakdown at ss, band 127, vctrl at lock, 1 MHz, vring held: banks 653 uA/V, fine fins on the bank drains 46 uA/V, fine_gate following vdd 23 mV/V short (the steering copy's own output conductance and the steering pair's drain) 36 uA/V, offset gate 5 uA/V. Taking vref from a quiet vmid removed a partial cancellation: vref at 3/7 of vdd used to cut the fine current as vdd rose.

A plain cascode does not fit. At ss on the top band at vctrl 0.50 V, vdd - vring is 0.27 V, and at the 0.10 to 0.15 V left for each device both have output conductances of 3 to 6 times their current a volt and a gain of about 2. A switch on-level of 0.15 V raised the ss figure from 882 to 1156 uA/V and cut the current by 5%. Longer banks (80 and 120 nm) have no lower output conductance at the same current a fin. In a trial with an ideal amplifier driving the switch on-level, a gain of 20 cut the ss figure fivefold and a gain of 50 eightfold, so the drain must be held by a loop.

## Design

| device | before (k = 1) | after (k = 1) | at k = 3 |
|---|---|---|---|
| Ninvn0 .. Ninvn6 | source vss | source vcas | source vcas, sized as in the scaled tail |
| Noffsetsw | gate vss | gate vcas | gate vcas |
| Nregsense | none | pmos_slvt 40 nm, 16 fins, gate offset_drain, drain reg_y | 48 fins |
| Nregload | none | nmos_slvt 40 nm, 8 fins, reg_y to vss, gate reg_bias (20 uA) | 24 fins |
| Creg | none | 0.2 pF reg_y to vss (dominant pole) | 0.6 pF |
| Nregfollow | none | nmos_slvt 20 nm, 8 fins, vdd to vcas, gate reg_y | 24 fins |
| Nregsink | none | nmos_slvt 40 nm, 8 fins, vcas to vss, gate reg_bias (20 uA) | 24 fins |
| Rreggate, Creggate | none | 150 kohm steer_n to reg_bias, 1 pF reg_bias to vss | 50 kohm, 3 pF |
| Nregbypass | none | nmos_slvt 20 nm, 2 fins, shorts Rreggate during preset | 6 fins |
| Nsteercopy | drain steer_n | drain steer_c | 6 fins |
| Nsteercas | none | pmos_lvt 20 nm, 4 fins, steer_c to steer_n, gate vcas | 12 fins |
| Nref | drain and gate iref_band | drain ref_d, gate iref_band | 12 fins |
| Rref | none | 8 kohm ref_d to iref_band | 2.67 kohm |
| wire loads | | ref_d, steer_c, reg_y, vcas, reg_bias | unchanged |

At k = 3 every new device takes three times its fins, each new resistor a third and each new capacitor three times its value, as the rest of the tail, so every node voltage, current density and pole stays where it is at k = 1. Note that Nregsense sets the banks' drain-source voltage from its own gate-source voltage at 1.25 uA a fin (0.20 V at ss); keep that density. The ports of vcotail do not change.

Nregsense is the only amplifier: offset_drain rising lowers its current, reg_y falls, and the follower pulls vcas and every switch gate down until the drain returns. Rref drops the reference device to about the banks' regulated drain-source voltage, so the mirror ratio holds; without it the tail lost 3.5% (ff) to 5.5% (ss) of its current. The regulation's load takes its bias through a 1 MHz filter, because steer_n unfiltered added 23% to the tail's noise current at ss (1 to 125 MHz).

## Headroom at ss on the top band

| quantity | before | after |
|---|---|---|
| fmax at ss (osc bench) | 3.3765 GHz | 3.4196 GHz |
| vring, band 127, vctrl 0.50 V | 0.394 V | 0.399 V |
| switch on-level vcas there | 0 V | 0.077 V |
| banks' drain-source voltage there | 0.224 V | 0.204 V (regulated) |
| switch drain-source voltage there | 47 mV | 62 mV |
| tail current, band 127, vctrl 0.50 V, vring held | 734 uA | 760 uA |

At vctrl 0.50 V on band 127 the loop still holds the drains within 17% of the ripple (offset_drain moves 0.83 of vdd). A sense device of 12 fins (0.23 V across the banks) left the switch in triode there and gave 314 uA/V, so 16 fins is the least that holds the top band.

## Figures

Tail current into a held vring per volt of vdd, real part, from hand decks of the tail at tt, ss and ff, not kept in the repository (ideal band reference at the bias's own current, vref 0.30 V, vctrl at lock), converted with the ring's gain from ±20 uA steps into vring in a transient of tail, ring and loaded buffers at the same point. "before" is the same deck on the parent commit's vcotail at its own lock point.

| corner | band, vctrl | ring gain (MHz/uA) | before, 1 MHz (uA/V) | after, 1 kHz (uA/V) | after, 1 MHz (uA/V) | after, 10 MHz (uA/V) | before (GHz/V) | after, 1 MHz (GHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 55 (before 56), 0.319 V | 4.57 | 228 | 40.7 | 14.8 | 9.4 | 1.02 | 0.068 |
| ss | 127, 0.295 V | 2.40 | 743 | 6.8 | 21.9 | 67.5 | 1.78 | 0.053 |
| ss, top of the window | 127, 0.50 V | 2.20 | 882 | 95.8 | 121.9 | 213.5 | 2.01 | 0.268 |
| ff | 20, 0.323 V | 6.82 | 136 | 30.9 | 15.7 | 6.0 | 0.92 | 0.107 |

The whole oscillator from its own operating point at vdd ±10 mV (tail, ring and loaded buffers, ideal references, 15 ns of settling and a 5 ns count) gives, in MHz/V:

| corner | before, all | before, tail alone | before, buffers alone | after, all | after, tail alone |
|---|---|---|---|---|---|
| tt | 917 | 1115 | -196 | -46 | 152 |
| ss | 1744 | 1867 | -124 | 24 | 154 |
| ss, vctrl 0.50 V | 1936 | 2065 | -132 | 270 | 400 |
| ff | 772 | 996 | -221 | -38 | 185 |

The buffers' supply moves the ring the other way, so the whole oscillator reads less than the tail alone. With the tail and ring at three times their size the buffers' share falls to about a third. Note that the transient figures of the regulated tail carry roughly ±50 MHz/V: at ss the tail current still settles with a time constant near 10 ns after the start, and a hold of the same point in the deck (vring held, operating points at vdd ±10 mV) gives 9 uA/V, or 22 MHz/V. The residual at 1 kHz at tt and ff is the offset branch's gate (ctat_gate follows vdd 11 mV/V short through the CTAT loop), which the gate filter takes down to 2.5 mV/V at 1 MHz.

Periodic jitter from 10 mV at 1 MHz, scaled from the jitter bench's ratio of jitter to sensitivity at each corner (note jitter-supply-sensitivity: 0.026, 0.046 and 0.015 ps per MHz/V at tt, ss and ff): tail alone 3.9, 7.1 and 2.8 ps, whole oscillator at most 1.2 ps. On the top band at vctrl 0.50 V at ss the tail alone would give 18 ps, but the loop locks 3.25 GHz there at vctrl 0.30 V.

Residual at ss, band 127, 1 MHz, in uA/V: banks' output conductance 70 (offset_drain follows vdd 75 mV/V short), fine fins 3, offset gate 5, fine_gate now 42 mV/V past vdd, which takes 56 off. The offset branch's CTAT loop and the loop gain at ss (about 13 at 1 MHz) are what is left to improve.

Noise current into a held vring, 1 to 125 MHz (same decks, .noise; with the regulation's bias taken straight from steer_n the figure at ss was 420 nA, so the load and sink take their gate through a 1 MHz filter): tt 230 nA rms against 227, ss 356 against 341, ff 205 against 205.

## Runs

All figures are from the transistor schematic with 0.15 fF wire loads. The tail decks were hand decks at k = 1 and are not kept. The ring gain, the lock points and the whole-oscillator figures come from scratch transients of tail, ring, phase buffers, spines and divider dummies with ideal references (the deck of the jitter bench's tail_step with the bias replaced). fmax is from `signoff sim signoff/mpclk.toml osc --corner ss` before and after (fmin 1.0196 and 0.9832 GHz, least overlap 84.7% and 82.9%, Kvco 0.465 to 0.901 and 0.379 to 0.994 GHz/V, the lowest at band 0). The osc bench's 0.3 ns of settling after a band step is short of the regulation's 2 ns at ss, so its band map may carry that error. The drift and jitter benches were not run on this tree.

A plain cascode was tried first: the band switches driven to a fixed on-level of 0.10 or 0.15 V. At ss on band 127 at vctrl 0.50 V only 0.27 V is left across bank and switch, each device keeps a gain of about 2, and the tail moved more with vdd (1016 and 1156 uA/V against 882), so the level has to come from a loop.

## Why it was taken back

Scaled by three and applied to the tail of the tree (sizes x3, Rref 2.67 kohm, Nref's copy and replica given the same drop), the oscillator's range held (`signoff sim signoff/mpclk.toml osc --corner tt`, ss: fmin 1.597 and 1.070 GHz, fmax 5.350 and 3.727 GHz, least overlap 85.1 and 61.6%), but the drift bench gave a largest fall of -3.84% at tt, -4.27% at ss and -3.63% at ff against -2% (`signoff sim signoff/mpclk.toml drift`, same tree; the largest rise 0.81 to 1.04%, hold margin 16 to 95 mV). Every band fell 2.5 to 4% from 25 to 125 C, where it rose by about 1% without the regulation. The regulated drain-source voltage of the banks is Nregsense's gate-source voltage, which falls as the die warms, so the banks leave saturation at the hot end and their current drops. A level that does not move with temperature (a gate-source voltage plus a PTAT drop, or a set point from the bias's flat reference) or a blend retuned around it is needed before the regulation can stay. The oscillator's supply rejection then rests on the bias's supply-independent references alone (note bias-supply-independent).
