# Tail step when preset falls, from the replica's drain voltages

The tail's gate filters are 5 kohm into 60 pF, and each capacitor is held off the gate during preset and charged
by a replica ten times as strong as its diode. When preset falls, the capacitor joins the gate at the replica's
voltage, so any error of the replica shows as a step of the tail current that decays through the filter in about
0.3 us. In the first build of the scaled tail, benches/tail_start.sp at tt gave a step of -1.04% (-1.20% at its
deepest) against the -0.3 to +0.6% of the smaller attempt.

## Cause

The replica's current was 3.1% short of ten times the band diode's, and 2.9% over ten times the offset diode's.
The band copy's 8-fin switch and 12-fin nmos diode put the copy's drain 73 mV above the reference diode's, and the
offset sink's drain sat 80 mV above its nmos diode. With 40 nm devices that is enough channel-length modulation to
move the current by a few percent. The band capacitor came out 3.1 mV above the band gate and the offset capacitor
1.6 mV below the offset gate.

## Fix

The copy switches have 32 fins, so they drop about 15 mV. The band replica's nmos diode has 16 fins (sink 160) and
the offset replica's 6 fins (sink 60), chosen so that each copy and each sink sees about the drain voltage of the
device it copies.

| corner | band replica against ten times the diode | offset replica against ten times the diode |
|---|---|---|
| tt, before | 0.969 | 1.029 |
| tt | 1.000 | 1.004 |
| ss | 0.981 | 1.013 |
| ff | 1.015 | 1.010 |

## Runs

Operating points of bias and tail with preset high and vring held at 0.45 V, by hand (tt, ss at 0.665 V and
125 C with passives +20%, ff at 0.735 V and -40 C with passives -20%), transistor schematic. The step figures come
from benches/tail_start.sp run by hand with the ring replaced by a 0.45 V source (see the table of the note on the
scaled noise path).

The replicas were later removed, since no copy of this kind holds the capacitor close enough to the diode (note tail-preset-step).
