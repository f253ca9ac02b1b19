# Band range short at ss (open)

This failure is not fixed. At ss the highest band reaches 2.80 GHz at vctrl = 0.50 V, so 3.25 GHz is out of reach and the specification's range row fails there.

## Figures

All figures come from mpclk/benches/osc.py (transistors, with the bias block, tail, ring and eight buffers).

| corner | fmin (GHz) | fmax (GHz) | least overlap | Kvco (GHz/V) | largest step | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 1.852 | 4.447 | 94.4% | 0.48 to 1.97 | 2.00% at band 0 | 2.73 |
| ss | 1.402 | 2.801 | 92.3% | 0.17 to 0.92 | 1.77% at band 0 | 3.24 |

## Cause

Three effects add up at the top band. The ring's node load is an ideal capacitor (60 fF times cscale), so it is 20% larger at ss. At a fixed tail current the ss ring alone ran 27% slower than tt (2.90 against 3.96 GHz at 1.5 mA in an exploration run with an ideal tail). The tail then loses current at the top codes, because vring rises toward vdd (0.665 V) and squeezes the band and fine mirrors. The fine gain falls to 0.17 GHz/V at band 127 for the same reason.

## Directions not yet taken

- A PMOS gate load with its source at vdd made the ss ring faster than tt at a fixed current in exploration runs, while an ideal capacitor made it 27% slower, so a blend of the two can flatten the corners. The delay cell has no vdd port, so this needs a port change.
- A load of NMOS and PMOS gates referred to vss and vring flattened the corners (ss at 0.90 of tt) but compressed the tuning (frequency rising only as the 0.35th power of current).
- The fine current can be drawn from a scaled copy of the band DAC and steered by vctrl, so the fine gain tracks frequency instead of falling at the top bands.

The oscillator bench was not run at ff. An earlier version of analog/phbuf.sp gave NaN node voltages in the operating point at ff. With the current version, single 4 ns runs at ff with an ideal 20 uA band reference gave 2.18 GHz at band 0 and vctrl = 0.15 V, and 6.47 GHz at band 127 and vctrl = 0.50 V, so the low end is reached there.
