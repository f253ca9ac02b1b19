# Pump leakage and phase offset at fast, hot and low supply

In lock the pump must replace whatever its switches leak into or out of the filter, so the loop settles with fb off the reference by about Ileak x Tref / Icp. If that offset reached the detector's flag threshold, the lock detector would see flags in lock. Fast transistors at 125 °C and 0.665 V leak the most, so this crossing runs the pump there over the whole vctrl window and compares the offset with the flag window at the same point.

## How it was run

Both runs are hand runs outside CI on the working tree after commit b68ed88, on the transistor schematic with the passives at the fast corner's 0.8:

    signoff sim signoff/mpclk.toml spur --corner ff --at temp=125 --at vdd=0.665 --at spur_vctrl=0.15,0.30,0.50 -j 1
    signoff sim signoff/mpclk.toml pfd --corner ff --at temp=125 --at vdd=0.665

With spur_vctrl set, the spur bench moves the fitted oscillator's band frequency so that the loop locks at that control voltage. The rest of the bench is unchanged: the transistor reference buffer, detector, pump, filter and bias run in lock at N = 13 with the oscillator gain fitted at this point (1.391 GHz/V, band 17), and the offset is the mean of fb less the reference edge at the detector's pins over cycles 16 to 23.

## Leakage

The pump's leakage comes from the fit's DC sweep with both inputs off (positive into vcp).

| vcp (V) | leakage (nA) | up (uA) | down (uA) |
|---|---|---|---|
| 0.15 | -11.9 | 247.4 | 248.3 |
| 0.20 | -3.2 | 245.1 | 245.7 |
| 0.30 | 0.1 | 236.2 | 236.6 |
| 0.40 | 2.6 | 216.9 | 217.5 |
| 0.45 | 7.0 | 199.8 | 200.8 |
| 0.50 | 17.1 | 174.3 | 175.9 |

At the three sign-off corners the largest leakage over the window is 0.10 nA (tt), 12.3 nA (ss, 125 °C) and 0.10 nA (ff, -40 °C).

## Offset in lock

| vctrl (V) | offset, fb late (ps) | of which leakage (ps) | up / dn on-time (ps) | spur (dBc) |
|---|---|---|---|---|
| 0.15 | 2.70 | +0.19 | 103.6 / 103.3 | -69.6 |
| 0.30 | 2.03 | 0.00 | 103.2 / 103.4 | -76.5 |
| 0.50 | -0.75 | -0.39 | 102.7 / 105.5 | -79.3 |

The leakage accounts for less than 0.4 ps of the offset. The rest comes from the difference between the up and dn current edges and from the up and down currents' mismatch over the 103 ps overlap. The offset at 0.50 V was still moving by about 0.1 ps over its last eight cycles, and, as the note on the spur bench's start explains, an offset from this bench is good to about 1 ps.

## Margin to the flag window

At this point the pfd bench registers late from 41.8 ps and early from 36.7 ps. The largest offset, 2.70 ps late at 0.15 V, leaves 39.1 ps to the late threshold, and -0.75 ps at 0.50 V leaves 36.0 ps to the early one. Against the narrowest window of the sign-off corners, 28.2 ps at ff in the datasheet's sign-off run, the margin is still 25.5 ps. The leakage would have to reach about 1.2 uA at 0.50 V (28.2 ps x 174 uA / 4 ns), 70 times the 17.1 nA found, to close that window by itself.

The reference spur stays far inside its -32 dBc limit across the window, with -69.6 dBc at 0.15 V as the worst.
