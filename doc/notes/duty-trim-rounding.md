# Duty trim: the mean of two chop results lands up to one step off

## Cause

A 5-bit successive approximation that keeps a bit when the duty reads below 50% ends on the highest code at or below its crossing. With the comparator's offset d (in codes) the two chop states cross at x + d and x - d, where x is the code that gives 50%. The two results c0 and c1 then only tell that x lies in an interval one code wide, from (c0 + c1) / 2 to (c0 + c1) / 2 + 1. When c0 + c1 is odd, the interval is centred on a code. When it is even, x can lie anywhere between two codes, and no choice picks the nearer one every time. The plain mean (c0 + c1) / 2 is also half a code low on average.

## Fix

The logic keeps (c0 + c1 + 2) / 2, capped at 31: the centre of the interval, with a tie rounded up. It is always one of the two codes next to x, and the nearest one when c0 + c1 is odd. The worst error is thus one trim step (0.3% at the plan's step) instead of the half step (0.15%) of the plan's duty budget, which gives 0.65% in total against the specification's 1%.

## Runs

In the logic bench (`tb/run_logic.sh`) every final code equals the bench's replay of the two searches and lies next to the best code. With fixed offsets and a 0.55% comparator offset all eight phases ended on the nearest code. With offsets from seed 7 and a -0.2% comparator offset, seven did, and phase 7 ended 0.59 steps from 50% (best code 29.41, trim 30).
