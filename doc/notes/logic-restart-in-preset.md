# Restart during the first preset stretching it

## Cause

A write that changes N restarts the sequencer from the preset. So that a write soon after reset release cannot cut the 48-cycle bias settle short, the restart kept the longer remaining count of the first preset, but it held the count for the cycle of the write instead of counting it. A write of N during the first preset therefore started the band search one cycle late.

## Fix

A restart during the first preset now counts its own cycle and keeps the rest of the count. Any other restart loads the 32-cycle preset.

## Runs

Before the fix, the logic bench's forced-flag case (control and N written on the first two edges after reset) found the first trial at edge 53 instead of 52 and the loop closed 155 cycles after the search began, against 154. After it, every case of `tb/run_logic.sh` starts its search 48 cycles after reset release.
