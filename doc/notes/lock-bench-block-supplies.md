# Lock bench start with the block supplies metered

The lock bench meters each block's supply with a zero-volt source (mpclk_metered in mpclk.benches.common), so that the datasheet can give power by block. Its first run with the scaled tail lost lock at once: when vc_preset fell, 42.7 ns into the run, the tail's supply current dropped from 1.6 mA to 80 uA, the ring nearly stopped, and the pump drove vctrl to 0.69 V.

## Cause

The top starts under uic from the operating point of the smaller core deck, and under uic a capacitor to a net that no .ic names starts as if that net were at 0 V. The metered top renames each block's vdd pin to its own net (vdd_xtail and so on), which no .ic named. The tail's 60 pF gate capacitors go from their switches to vdd, so they started 0.7 V too high (gate_cap at 0.99 V, ctat_cap at 1.09 V against 0.29 and 0.39 V). The replicas pulled them down by only about 0.2 V during the preset, and when the switches closed the band and offset gates went near vdd and shut the tail off.

## Fix

top_deck names every metered supply net in an .ic at vdd (tests/test_power.py checks it).

## Runs

A copy of the lock bench's deck at tt (transistor schematic, 0.15 fF wire loads) with vc_preset falling at 20 ns, run by hand for 24 ns with the internal nodes saved: before the fix gate_cap read 0.99 V at 0.5 ns and the tail's supply fell to 94 uA 2 ns after the preset fell; after it gate_cap read 0.293 V and the tail held 1.60 mA.
