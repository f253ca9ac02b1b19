# Osc bench stalls at ff with the resized buffer

While the phase buffer's first stage was widened to 16 fins (an attempt since taken back, note
phbuf-first-stage-mismatch), `signoff sim signoff/mpclk.toml osc --corner ff` stopped in its third run (bands 64
to 95) with "Timestep too small" at 18.6 ns, reported at xbias.enb, and the fit's band run bands0 at ff stopped at
5.56 ns. The first two osc runs (bands 0 to 63) finished, and the osc bench at ss ran through.

## Cause

Not confirmed. The buffer's internal node `first` had a 16-fin driver into about 24 fins of load, where it had 2
fins into 14, so its edges were several times faster than a 4 ps step follows; the trapezoidal rule then rang until
Newton failed, and the failure was reported at a quiet, weakly held node (enb sits near 0 V with only its pull-up's
current, note bias-enable-pullup).

## Fix

2 fF on `first` and 10 fF on the bias's enb let both decks run with 4 ps steps; with the enb capacitor alone bands0
still stalled, at 5.78 ns at iref_band. The resize was then taken back for its effect on drift and Kvco, and both
capacitors with it.

## Runs

Hand runs at ff, transistor schematic: the osc bench's bands 64 to 95 deck cut to 20 ns, and the spur bench's
bands0 deck.

| variant | bands 64 to 95 | bands0 |
|---|---|---|
| buffer as it is, 30 fF ring nodes, 4 ps | runs | runs |
| resized, Rbias 50 kOhm, 27 fF, 4 ps | stalls at 18.6 ns (xbias.enb) | stalls at 5.56 ns |
| resized, Rbias 250 kOhm, 4 ps | stalls at 16.6 ns | |
| resized, 3 ps | runs | |
| resized, trap with xmu = 0.45 | stalls at 9.6 ns | |
| resized, gear order 2, or trap with trtol = 1 | runs | |
| resized, enb pull-up 50 kOhm and a 2-fin pull-down | runs | |
| resized, 10 fF on enb | runs | stalls at 5.78 ns (iref_band) |
| resized, 2 or 4 fF on first (and 10 fF on enb for bands0) | runs | runs |

With the resized buffer the lowest frequency at ff was 2.1445 GHz (osc bench at ff with the 2 fF, transistor
schematic), against 2.361 GHz with the buffer as it is.
