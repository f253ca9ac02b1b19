# Stalls at the divider dummy's bare clock node

Each buffer output in the osc bench was first loaded by a 2-fin inverter that stood for the prescaler's clock input. When that was replaced by the divider's own dummy (divload in analog/divider.sp, the 2-fin inverter followed by a 4-fin one), the bench's first transient stalled with "Timestep too small" at its 4 ps step at tt and ff, and the range rows had no value. The drift bench, which carried the same dummy, stalled at 4 ps too and ran at 2 ps, and the whole-loop transient stalled above 3 ps.

## Cause

The dummy's second inverter drove only its 0.15 fF wire load. In the prescaler that node (ck) drives the gates of both TSPC stages, 10 pmos and 8 nmos fins. A 4-fin inverter into 0.15 fF switches in a fraction of a picosecond, and with steps of 4 ps or more the trapezoidal rule rang on it until Newton failed. The failures were reported at other nets (xbias.enb, xtail.band5_off, ref_in), because the ringing upset the whole matrix. The bias, tail, ring and buffers with the dummies removed ran at 6 ps.

## Fix

The dummy now carries the gate load of the prescaler's clocked devices on ck (a 10-fin pmos and an 8-fin nmos with source and drain tied to their rails), so it loads the first clock inverter as the prescaler does. The osc bench uses the dummy at its 4 ps step, and the drift bench runs at 4 ps again.

## Runs

- Core deck of the lock bench (bias, pump, filter, tail, ring, buffers and dummies, band 48, tt, 10 ns, run by hand with ngspice's rusage): with the bare dummy it stalled at 0.50 ns at a 6 ps step; with the loaded dummy it ran through (1,940 time points, 18.9 s against 26.4 s at 3 ps).
- Drift bench slot deck at tt (every sixteenth band at vmid, -40, 25 and 125 C, run by hand): with the loaded dummy all three temperatures ran at 4 ps, in 21 to 24 s against 36 s at 2 ps, and the slot frequencies at -40 C agree with the 2 ps run of the bare dummy within 0.18% (band 127) and 0.02% (band 16).
- `signoff sim signoff/mpclk.toml osc --corner ff` with the loaded dummy: fmin 2.216 GHz, fmax 7.800 GHz, least overlap 82.0% (transistor schematic), as with the single inverter, in 8.9 CPU minutes.
