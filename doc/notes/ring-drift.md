# Ring drift at a fixed band current

The ring and its tail slow down as they warm when the band reference is held constant. The ASAP7 cards set kt1 = 0, so this drift was measured rather than estimated from threshold coefficients.

## Measured drift

The figures come from benches/osc_tt.sp (transistors, tt process, 0.70 V, rscale = cscale = 1). The deck holds iref_band at an ideal 20 uA at every temperature, sets band 56 and vctrl = 0.30 V, and loads every ring node with its phase buffer and 25 fF of spine. The frequency is taken from four periods of r0 between 3 and 5 ns.

| temperature (C) | frequency (GHz) | change from 25 C | vring (V) | supply current (mA) |
|---|---|---|---|---|
| -40 | 3.162 | +2.21% | 0.419 | 1.82 |
| 25 | 3.094 | 0 | 0.417 | 1.84 |
| 125 | 3.028 | -2.13% | 0.404 | 1.92 |

The supply current includes the eight phase buffers.

The coefficient is about -0.034%/C from -40 to 25 C and -0.021%/C from 25 to 125 C.

## Use for the band reference

Near 3 GHz the ring frequency follows the tail current with an exponent of about 0.5, as estimated from the band map of the oscillator bench at tt (bands 48 to 64). To cancel the drift, the total tail current must therefore rise by about 4.4% from -40 to 25 C and by about 4.3% from 25 to 125 C. Note that the fine current from vctrl does not carry the band reference's coefficient, so it dilutes the compensation by its share of the tail current. That share was not measured here.

Only tt was run. The ss and ff processes were not measured over temperature.
