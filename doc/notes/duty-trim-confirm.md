# Duty trim: the confirming decisions step a small-offset mean below the crossing

## Cause

After the two 6-bit searches, mpclk_dutycal sets the mean (first + second + 2) / 2 and takes one decision in each chop state. It steps the code down when both read above 50% and up when both read below. With x the code that gives 50% and d the comparator's offset in codes, the two searches end on the codes at or below x + d and x - d. When |d| is smaller than the distance from x to the code above it, both searches end on the code below x, the mean is the code above x, and both confirming decisions read above. The code then steps down to the code below x, whichever of the two is nearer. With a small offset the final duty therefore lies up to one step below 50%, half a step low on average, where the mean alone lies up to one step above. With an offset of a code or more, the two decisions rarely agree and the mean is kept.

The final code stays one of the two codes next to x whenever both chop crossings lie inside the range, so the worst error is one step (0.19% of duty at the buffer's design step). The confirmation does not make it smaller.

Near either end, a chop state whose crossing lies past code 0 or 63 saturates there, and the mean then cancels only part of the offset. With crossings at 0.5 to 6.1 codes and an offset of 4 codes, the logic ends 1.9 to 2.5 codes above the crossing at the low end (tests/cases/duty_search_tb.sv, case 8).

## Fix

None in the logic yet. The sequence is the one the architecture's revision sets (one confirming decision in each chop state). Picking the nearer of the two codes next to x needs the comparator to resolve a fraction of a step, which a single decision at one code cannot give.

## Runs

tests/cases/duty_search_tb.sv (mpclk_dutycal in Icarus, `iverilog -g2012 rtl/mpclk_dutycal.sv tests/cases/duty_search_tb.sv`), case 1: with no offset, crossings at 31.3 to 31.9 codes all end on code 31, so the crossing at 31.9 ends 0.9 codes low where the mean, 32, was 0.1 high. Case 8 is the low end above.

`signoff sim signoff/mpclk.toml logic` on commit a088de0 (Verilator bench, plant of tb/plant.h at 0.19% a code): with a comparator offset of 0.08% (0.42 codes) and the top end on even phases, phase 6 (crossing 62.5) had both results at 62, a mean of 63 and a final code of 62, and phase 7 (crossing 0.5) went from a mean of 1 to 0. With offsets of 0.55% and -0.2% (2.9 and 1.1 codes) no confirmation moved a mean. Every final code matched the bench's replay and lay next to its crossing (0 failures of 407 checks).
