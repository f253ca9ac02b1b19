# Oscillator supply sensitivity

With the band and vctrl held, the ring's frequency moves 2.2 to 3.3 GHz/V with vdd when each supply level starts from its own operating point. 10 mV of ripple at 1 MHz then gives 33 to 152 ps rms of periodic jitter after the loop, far above the random jitter.

## Cause

When the supply is stepped inside one run, the gate filters of the band and offset mirrors hold their gate-source voltages (each capacitor is tied to vdd), and the ring then moves only 0.3 to 1.4 GHz/V. Most of the sensitivity therefore comes through the mirrors' reference currents. The bias takes vmid_ref as 3/7 of vdd and sets its flat current across Rflat, so the band reference, and with it the tail current, follows the supply by design. The tail's steering reference vref is 3/7 of vdd as well. A 1 MHz ripple lies above the filters' 0.5 MHz pole, so its sensitivity falls between the two figures.

| corner | static (MHz/V) | stepped (MHz/V) | loop bandwidth (MHz) | jitter, static (ps rms) | jitter, stepped (ps rms) |
|---|---|---|---|---|---|
| tt | 2804 | 531 | 8.5 | 72.2 | 13.7 |
| ss | 3302 | 1351 | 6.0 | 152.0 | 62.2 |
| ff | 2226 | 296 | 10.4 | 33.3 | 4.4 |

## Fix

Not made yet. Take the tail's reference current from a source that does not scale with vdd (the PTAT core's own current, or a reference voltage that is not a divider of vdd), keep vmid's tracking only where the filter needs it, and tie vref to the same reference. A regulated supply for the tail and ring would suppress the rest.

## Runs

`signoff sim signoff/mpclk.toml jitter --corner tt` (ss, ff), transistor schematic with 0.15 fF wire loads, with the resized phase buffer and delay cell of the attempt in note phbuf-first-stage-mismatch, since taken back. With the loads doubled the figures move by 1.5% or less. The static figure comes from two runs at vdd +-10 mV, each from its own operating point, the stepped one from one run with vdd stepped by +-10 mV and 0.3 ns of settling before each 0.5 ns count.
