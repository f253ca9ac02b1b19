# Drift bench stalling at a 4 ps step

## Cause

The drift bench first ran its slot transients with a 4 ps step, as the oscillator bench does. With bias, tail, ring and the eight loaded phase buffers in the deck, the runs at -40 C stopped with "Timestep too small", each time at another net (xbias.enb, xbias.core_n, xtail.bias and once vdd). Later the long runs at 25 C stopped in the same way. The same deck without the eight buffers finished at -40 C, and with the buffers it finished at a 2 ps step. Looser tolerances (vntol, abstol, reltol) and gear integration did not help. One operating point also printed a singular-matrix warning at an internal node of a buffer's trim switch.

## Fix

The bench runs every transient at a 2 ps step and repeats a run that stalls at 1 ps. A step of 2 ps is still more than 50 points a cycle up to 5 GHz. One later run at -40 C failed in its operating point instead ("Transient op failed"), so a third attempt loosens vntol to 0.1 mV. Earlier hand runs of the same circuit had found operating points only with that tolerance.

## Runs

mpclk/benches/drift.py at tt, run drift0_m40 (bias, tail, ring, buffers, band codes every sixteenth at -40 C), with and without the buffers, and at 4 ps and 2 ps. The repeated deck was run by hand from the bench's own run folder.

## Later

The stalls came from the divider dummy on each buffer output, whose second clock inverter drove a bare node (note osc-bench-divider-dummy). With that node given the prescaler's clock-gate load, the bench runs at 4 ps again and keeps the 2 ps and looser-tolerance repeats for a run that still stalls.
