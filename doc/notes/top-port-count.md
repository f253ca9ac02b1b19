# Top's supply pins past the 99th node

## Cause

With the 6-bit trim the top (analog/mpclk.sp) has 113 pins, 80 of them trim enables, and vdd and vss were the last two. In the clean-clone CI run of commit 7f5ebb7 the loop bench's ten whole-top cycles failed at tt, ss and ff with no rising edge on ph0, and the lock bench's whole-loop run was dead too: the top drew no current from its supply. ngspice's listing of the expanded deck showed every device of the top on a node named {vdd}. ngspice takes a node at the 100th place or later of an instance line for a parameter when a parameter of the same name exists, and every deck defines the parameter vdd. A toy deck with one resistor between vdd and vss inside a subcircuit drew 0.7 mA with 98 pins ahead of vdd, and nothing with 99 or more, whatever the pins' names.

## Fix

The top lists vdd and vss right after n1 and n0, ahead of the trim pins, and mpclk.benches.common instantiates it so. Only nets that no parameter is named after now sit past the 99th place.

## Runs

The saved probe deck of that CI run's loop bench at tt, rerun by hand for 2.5 ns with the supply current saved (i(vdd) = 0, clk_ref below 12 mV), and the toy decks at 95 to 101 pins ahead of vdd.
