# Logic never reset in the behavioural loop

## Cause

The first cold start of the behavioural loop with the logic in d_cosim searched with N = 10 instead of the reset value 13, held no reset during the preset, and kept every trial bit, ending on band 127 with cal_fail. Verilator starts every input and register at 0, and the logic resets on a falling edge of rst_n. With rst_n low from the start there was no falling edge, so no register took its reset value. The divider also gave no fb edge after the first release: its terminal-count nodes b0 to b2 shared their names with the band bits that model/logic.sp bridged to analog levels.

## Fix

- rst_n now starts high, falls at 1 ns and rises at loop_release, as at power-up.
- The band bits' analog nodes are band6 to band0.

## Runs

Hand decks of the cold start at tt, N = 13, with the logic compiled from rtl/ by vlnggen and the fitted parameters of the first model bench run, with probes on the divider's reset, n1, n0, the counter bits and the terminal count. After the fix the logic searched at N = 13 and locked 1.25 us after reset release.
