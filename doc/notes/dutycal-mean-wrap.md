# Duty calibration: the mean of two results of 31 wraps to code 0

## Cause

mpclk_dutycal forms the mean of its two chop results as `rounded = ({1'b0, first_result} + {1'b0, kept} + 6'd2) >> 1` in a six-bit `rounded`. The sum is evaluated at six bits, so 31 + 31 + 2 = 64 wraps to 0 and the phase ends on code 0, the far end of the trim. The cap (`rounded[5] ? 5'd31`) never acts, because a six-bit sum shifted right is at most 31.

Both results are 31 whenever a phase still reads below 50% at code 31 in both chop states, which is the case the cap was written for: a phase whose untrimmed duty lies low, past the trim's reach. Instead of the highest code, that phase then gets the lowest, about 8% further from 50%.

## Fix

The sum is formed at seven bits, `rounded = 6'(({2'b0, first_result} + {2'b0, kept} + 7'd2) >> 1)`, and the cap stays,
so two results of 31 give 31.

## Runs

tests/cases/duty_search_tb.sv runs mpclk_dutycal in Icarus with a comparator that reads above 50% past a given crossing and offset, and tests/test_duty.py compares every final code with the duty bench's replay. Case 5 (crossing at code 40, every phase) ends on code 0 at every phase, and case 4 ends on code 0 at phase 6 (crossing 33.7, offset -2.3 codes) and phase 7. Before the fix the replay in mpclk/benches/duty.py reproduced the wrap to match the logic; the replay and the test changed with the logic, and the test now pins `mean_code(31, 31) == 31`. After the fix the Icarus cases and the replay agree at every phase (tests/test_duty.py), and the logic bench (bash tb/run_logic.sh) gives 0 failures of 274 checks.
