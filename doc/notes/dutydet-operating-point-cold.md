# Duty detector operating point at ff and ss -40 C

## Cause

The detector's operating point failed at ff (-40 C) and at ss -40 C whatever the phase levels, select and chop: gmin stepping, source stepping and the transient operating point all failed, with every node reported as nan. It converged with a shunt of 10 Gohm or less on every node (.options rshunt=1e10), and not with 100 Gohm. Taking out the select decoders alone (the eight NAND3 gates and their inverters) let it converge with the project's 1 Tohm shunt; taking out the hold latch, the comparator, the preamplifier, the chop switches or the mux switches did not. Each NAND3 leaves nodes between two off devices for every unselected phase, as the prescaler's stacks do in the note on the divider's operating point, and at -40 C their leakage is far below the shunt.

The same detector's operating point also puts the hold latch (the NOR pair after the comparator) on its metastable point, held = heldbar = 0.36 V at tt. A transient started there stopped at the first clock edge with "timestep too small" at node clk, for any step above 5 ps.

## Fix

The averages are now muxed through a tree of switches, one level for each select bit (eight switches driven by sel0 and its inverse, four by sel1, two by sel2), so every node of the tree is driven by an average whatever the select, and no decoder is needed. The reference's replica path has the same three levels, each with one switch held on and one held off. The operating point of the nominal detector with every phase at half the supply, select 0 and chop 0, clock low, now converges at ff -40 C and at ss -40 C with the 1 Tohm shunt.

Benches hold the hold latch at a decision by .ic (mpclk.benches.dutydet starts it at the previous decision), so the transient starts from a stable state.

## Runs

Operating-point decks of the detector alone (every phase through 50 ohm at half the supply, clock low) at ff -40 C and ss -40 C: the decoder detector of commit 52ed87e and the first matched-reference version (commit cef81f1) failed, with the same deck converging at rshunt=1e10 and failing at 1e11; the tree-mux detector of commit eca8a07 converged at both. The transient stop was met in hand runs at tt of the matched-reference detector with 10, 20, 40 and 100 ps steps, with and without the 50 ohm on the clock, and with gear and trap (xmu 0.1 to 0.4); every run from the metastable point stopped, and runs with the hold latch held by .ic ran with steps of 5 ps or less at the clock's edges. Transistor schematic, 0.15 fF wire loads.
