# Offset branch losing its cold rise at ss

## Cause

The low bands at ss fell by 3.8% at -40 C (band 0), although the same tail held them within 1.8% at tt. The offset current, which should rise as the die cools, rose by only 1.4% at ss against 5.3% at tt. Its loop stacks the diode Nctatdiode, the follower Nctatfollow and Rctat between the supply and ground. With 4 diode fins at about 5 uA a fin, the diode took 0.42 V at ss and -40 C, and Rctat took 0.23 V, so the follower had 19 mV of drain-source voltage at 0.665 V and ran in triode. Its gate then rose to 0.60 V, which pushed Nctatpull out of saturation (65 mV across it). Nctatpull delivered 2.1 uA instead of 3.8 uA, the reference device ran at a lower gate-source voltage, and the offset lost most of its cold rise. At tt and -40 C the follower had 43 mV, so the loop was already near the edge there too.

Operating points of the bias and tail with vring held at 0.27 V, band 0, vctrl at the 25 C vmid:

| corner | tail | follower VDS at -40 C | Nctatpull VDS at -40 C | offset at -40 C | offset at 125 C |
|---|---|---|---|---|---|
| ss | previous, 4-fin diode | 19 mV | 65 mV | +1.4% | -7.3% |
| ss | current, 16-fin diode | 88 mV | 155 mV | +5.3% | -8.7% |
| tt | previous, 4-fin diode | 43 mV | 181 mV | +5.3% | -8.7% |
| tt | current, 16-fin diode | 130 mV | 207 mV | +5.4% | -8.5% |

The offset figures are the change of Noffset's current from 25 C. The current tail also has the retuned reference and Rctat of the ring drift note.

## Fix

Nctatdiode has 16 fins (1.3 uA a fin), and Noffset 128 fins, so the mirror ratio and the 32 units of offset stay as they were. The lower density takes about 90 mV off the diode, and the follower keeps about 90 mV at ss and -40 C. A larger follower (16 or 32 fins) alone was not enough: with the diode unchanged, steady hand runs still put band 0 at ss at -3.3% at -40 C.

## Runs

Hand operating points of the bias and tail at ss, tt and ff (benches/tail_offset_ss.sp prints the ss figures of the current tail), and steady hand runs of bias, tail, ring and loaded buffers (scratch folder). The drift bench at ss (`signoff sim signoff/mpclk.toml drift --corner ss`, transistor schematic) gave -3.79% as the largest fall before the change and -1.58% after it, with the retuned tail of the ring drift note.
