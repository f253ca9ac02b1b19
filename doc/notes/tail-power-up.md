# Ring silent for the first microseconds after power-up

In benches/ring_start.sp the power-up case (supply and vctrl ramped from zero in 2 ns, band 64) stopped oscillating within the 20 ns run once every tail branch followed a filtered gate, where the previous tail ran it at 0.85 GHz. The latched-pattern cases still started (4.90 GHz at the top band and 1.68 GHz at the bottom band, against 4.25 and 2.09 GHz before).

## Cause

Every part of the tail current now comes through a filtered gate. The band bits and the steering tails copy the gate filtered by Rgate and Cgate, and the offset copies ctat_gate, which has the same 0.3 us filter. The previous fine path took vctrl directly and ran the ring slowly until the band gate settled. The band current already needed microseconds to settle in both versions, so the band search at 192 ns after reset sees an unsettled tail either way.

## Fix

The tail's gate filters are shorted while preset is high (note tail-filter-bypass), and preset rises with bias_en from reset. In benches/ring_start.sp the power-up case ties preset to the ramped supply. Feeding the fine and offset currents from iref_band without a filter was considered and not run, because it puts the bias block's noise on them.

## Runs

benches/ring_start.sp at tt, run by hand in a scratch folder with the current cells and again with the previous tail and delay cell.

After the fix, a 100 ns hand run of the power-up case alone at tt started the ring (third rising edge of c0 at 33.4 ns) and ran it at 3.61 GHz by 90 ns, against about 3.63 GHz settled at band 64. The deck now runs 40 ns and reads the power-up case after 36 ns. Run by hand at tt with the current cells, it gave the power-up ring's third rising edge at 33.4 ns and 1.23 GHz between 36 and 38 ns, still rising, and the latched-pattern cases 4.90 GHz (top band) and 1.78 GHz (bottom band).
