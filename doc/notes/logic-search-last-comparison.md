# Band search: the comparison on the edge that ends the count

## Cause

Each trial releases pfd_rst and div_rst for 16 reference cycles. The detector registers late 40 ps (Tw) after a reference edge, but the logic raises the resets a clock-to-output delay after the 16th edge, so that edge's flag is cleared by the reset before it registers. A flag registered on edge k also reaches the logic only three edges later through the two-flop synchroniser. Within the 4 + 16 + 2 cycles of a trial, the decision therefore sees the flags of the first 15 edges of the count.

The phase accumulated at the last flag taken is 15 (N Tvco - Tref) plus the start offset, not 16 (N Tvco - Tref), so a frequency error is resolved in the right direction from about 0.96% (with the plan's start offset of up to one oscillator period plus the divider's delay) instead of 0.9%.

## Fix

The search keeps the plan's 22-cycle trial and takes its flags from cycle 7 to cycle 21 of the trial, which holds exactly the comparisons of the count and none of the previous trial's. A 23-cycle trial would take all 16 comparisons at 7 more cycles (28 ns) a search. The search's own rule in the drift bench (SEARCH_BIAS) may need the slightly wider bias.

## Runs

The logic bench (`tb/run_logic.sh`) predicts every decision from the flags it feeds the logic over the same 15 edges and checks each band bit against it, in all cases. The two slip cases (the first trial lagging by one and by two reference periods, with no flag at the last comparison taken) keep bit 6 and lock.
