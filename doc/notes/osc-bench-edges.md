# Oscillator bench frequency from the buffer outputs

## Cause

The first version of mpclk/benches/osc.py took each band's frequency from the rising edges of the eight buffer outputs within a 0.5 ns span. Against a steady run of the same band, it read up to 2.8% high at vctrl = 0.50 V (band 0 at tt: 2.614 GHz against 2.543 GHz). Each phase buffer biases its first inverter through 2 Mohm onto a 1.5 fF coupling capacitor, so its trip point keeps moving for nanoseconds after vctrl or the band steps, and its edges move with it. A held .ic on four ring nodes also sent the operating point into gmin stepping with singular-matrix warnings at some band codes, and the runner rejects any run that prints one.

## Fix

The bench now counts the zero crossings of the four differential ring pairs (r0 - r4 to r3 - r7), which come eight a period and are evenly spaced by the ring's symmetry. Band 0 then read 1.8526 and 2.5413 GHz against 1.8555 and 2.5429 GHz from steady runs. The operating point is led off the ring's balance point by .nodeset instead of .ic.

## Runs

mpclk/benches/osc.py at tt (bands 0 to 3 in a short trial, then all 128), compared with steady 4 ns runs of the same band with the same bias, tail, ring and buffers.
