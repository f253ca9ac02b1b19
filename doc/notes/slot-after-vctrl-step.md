# Slots read while vctrl was still settling

The osc and drift benches step the band and vctrl inside one transient and read each slot's frequency over the 0.5 ns after a 0.3 ns settling time. The osc bench turned vctrl in every band, and the drift bench's slots at the window ends (0.15 V, vmid, 0.50 V) changed vctrl in almost every slot.

## Cause

A step of vctrl passes through the steering pair and fine_gate more slowly than a band step passes through the drain switches. In the drift bench's window run at ff and -40 C (sign-off run, drift15_m40), the two halves of a slot's span after a vctrl step differed by up to 0.5% (2.9493 against 2.9336 GHz), and by 2 to 3% in the settling time before it. Slots after a band step alone agreed within 0.03%. The band-range note had suspected this at the osc bench's odd codes.

## Fix

Both benches now order their slots by level (mpclk/benches/slots.py, by_level), so vctrl changes once a level in each transient, and the slot after each change is run twice and read the second time. The osc bench's runs grow from 64 to 65 slots.

## Runs

The ff window slots of the drift bench were rerun by hand in that order, with the sign-off run's header and cells. Slots after a band step then agreed within 0.03% between the halves of their span, and the one slot after the vctrl step still moved by 0.2%, which the repeated slot takes out.

Later, the osc bench gave the slot after the step of vctrl 1.1 ns of settling once instead of running it twice (note osc-bench-run-time), and by_level, which no bench used after that, was removed; the drift bench keeps its own ordering with the repeated slot.
