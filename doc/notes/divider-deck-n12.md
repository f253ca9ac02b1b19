# Divider deck reading ratio 18 at N = 12

## Cause

benches/divider_tt.sp gives each ratio a 20 ns segment and measured the fb period from the second to the fifth edge. At N = 12 only four fb edges fit before the next reset, so the fifth edge came from the N = 13 segment and the deck printed ratio12 = 18, although the divider counted 12.

## Fix

The N = 12 period is now taken from the second to the fourth edge, as the N = 13 one already was.

## Runs

A run of the deck with kit cells printed ratio12 = 18. Its raw file showed fb intervals of exactly 12 clock cycles in that segment. After the fix the deck prints ratio12 = 12 with the hand-drawn flip-flops.
