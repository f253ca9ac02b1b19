# Tail gate filters: a larger capacitor slows the preset

## Cause

The jitter bench gives 3.7 to 5.5 ps over the corners against 3.0 ps, most of it from the 150 kOhm resistors of
the band mirror's and the offset branch's gate filters (note jitter-tail-noise). Their noise above the 0.5 MHz
pole falls only 20 dB a decade, where the loop suppresses the oscillator least.

## Attempt

Cgate and Cctatgate from 2 pF to 20 pF, so that the pole falls tenfold and the resistors' noise above it a
hundredfold. The jitter bench at ff (`signoff sim signoff/mpclk.toml jitter --corner ff` on a copy of the tree,
transistor schematic) then gave 3.65 ps rms in all, against 5.5 ps, with the tail line at 2.38 ps (was 4.7) and the
ring at 2.74 ps.

## Why it was not kept

benches/tail_start.sp at ss (0.665 V, 125 C, passives +20%) with 20 pF: the tail settles to 1% at 240 ns, 48 ns past
the 192 ns preset, is 15% short when the first band trial starts at 210 ns, and steps by 7.5% when preset falls
(with 2 pF: 128 ns and at most 0.1%). The reference current slews the larger capacitor during preset, so the band
search would decide on a wrong tail current. A larger capacitor needs its own fast precharge during preset (for
example a stronger source for the gate while preset is high), which is not built yet; the row jitter stays in
signoff/pending with this attempt.
