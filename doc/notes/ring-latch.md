# Ring stuck in the latched pattern

## Cause

With the cross-coupled keepers at one third of the main inverters (16 against 48 fins), the ring held the latched pattern (outp = outn in every stage, alternating from stage to stage) as a stable DC state. The eight single-ended inverters around the loop are an even count, so the pattern is a valid solution, and weak keepers cannot break it. Started from that pattern with an ideal tail current of 0.3 mA and of 1 mA at tt, the ring did not oscillate within 4 ns. At one half (24 fins) it escaped at 1 mA but stayed stuck at 3 mA, where vring is higher and the main inverters win the fight.

## Fix

The keepers were raised to two thirds of the main inverters (32 against 48 fins). At that ratio the fight leaves each output near the keepers' trip point, where the keeper pair regenerates and splits outp from outn. The ring then started from the latched pattern at 0.3 mA and at 3 mA. The stronger keepers lower the frequency at a given tail current by about 6%.

## Runs

Exploration decks in a scratch folder at tt, with the delay cell sized as in analog/delaycell.sp and an ideal tail current source, started by .ic in the latched pattern. The check with the real tail and bias is benches/ring_start.sp.
