# Ring silent for the first microseconds after power-up (open)

This failure is not fixed. In benches/ring_start.sp the power-up case (supply and vctrl ramped from zero in 2 ns, band 64) no longer oscillates within the 20 ns run, where the previous tail ran it at 0.85 GHz. The latched-pattern cases still start (4.90 GHz at the top band and 1.68 GHz at the bottom band, against 4.25 and 2.09 GHz before).

## Cause

Every part of the tail current now comes through a filtered gate. The band bits and the steering tails copy the gate filtered by Rgate and Cgate, and the offset copies ctat_gate, which has the same 0.3 us filter. The previous fine path took vctrl directly and ran the ring slowly until the band gate settled. The band current already needed microseconds to settle in both versions, so the band search at 192 ns after reset sees an unsettled tail either way.

## Possible fix

Feed Nsteercopy and Nctatpull from iref_band instead of the filtered gate, and drop the offset's filter, so that the fine and offset currents follow the bias within its own settling time. That puts the bias block's noise on those currents without a filter, and it was not run.

## Runs

benches/ring_start.sp at tt, run by hand in a scratch folder with the current cells and again with the previous tail and delay cell.
