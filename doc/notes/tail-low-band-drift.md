# Low bands speeding up with temperature

## Cause

After the ring's node capacitors were cut to 30 fF, the ring needs 0.18 to 1.0 mA over the band range at tt, and vring spans 0.26 to 0.40 V. Over that span the ring's own drift at a fixed tail current changes sign. Near threshold (low bands) the ring speeds up as it warms, and at the top bands it slows down. Steady runs of the ring and its eight loaded buffers with an ideal tail current gave these figures (tt, 0.70 V, change from 25 C):

| tail current (mA) | vring at 25 C (V) | -40 C | 125 C |
|---|---|---|---|
| 0.20 | 0.267 | -3.5% | +1.6% |
| 0.45 | 0.330 | +0.3% | -1.3% |
| 0.70 | 0.376 | +2.1% | -3.1% |

A tail that copies iref_band in every branch gives every band the same coefficient, so it can't cancel both ends. With the band reference's own PTAT blend (-3.7% at -40 C, +7.7% at 125 C) band 0 drifted by -7.4% and +9.3%, and band 127 by -0.3% at 125 C.

## Fix

The offset branch (32 units, nearly all of the current at the low bands) now follows a slvt gate-source voltage across a resistor, copied by a two-device loop inside the tail. That current falls by about 10% from 25 to 125 C. The band bits and the fine path still copy iref_band, so the top bands keep its positive coefficient. The share of the offset falls from one at band 0 to a fifth at band 127, so the coefficient of the tail moves from negative to positive across the bands.

With the whole offset on the new branch, steady runs at vctrl = vmid gave, as change from 25 C at -40 and 125 C:

| corner | band 0 | band 32 | band 64 | band 96 | band 127 |
|---|---|---|---|---|---|
| tt | -1.8%, -0.4% | -1.1%, +1.5% | 0.0%, +0.6% | +0.9%, -0.4% | +1.7%, -1.4% |
| ss | not measured | -2.1%, +1.9% | -0.6%, +1.0% | +0.5%, -0.1% | +1.5%, -1.1% |
| ff | -2.1%, -0.1% | -0.9%, +1.2% | +0.3%, +0.1% | +1.2%, -1.0% | not measured |

Half of the offset on the new branch left band 0 at -3.3% and +2.2%. A smaller current density in the reference device (4 fins instead of 2) made the branch's coefficient steeper at 125 C and pulled band 0 to -3.1% there.

## Runs

Hand decks in a scratch folder: bias, tail, ring, eight phase buffers with 25 fF of spine and the divider's clock load, a fixed band and vctrl, 4.5 ns at each temperature, frequency from three periods after 1.8 ns. The table with the ideal tail current used the same ring and buffers with a 5 ns run. These runs used a fine diode of 6 fins; the committed tail has 7.
