# Behavioural divider counting to 5 at N = 13

## Cause

The divider in model/loop.sp clears its 4-bit counter when the count equals N - 1 = 9 + (n1 n0). The first decode of that value took its top bit as the inverse of n1 and n0, although 9, 10, 11 and 12 all have the top bit set. At N = 13 the decode matched 4, so fb came every 5 oscillator cycles and the first dn pulse lasted nearly 3 ns.

## Fix

The top bit of the compare is now the counter's own q3, and the lower three bits follow n1 and n0 (b0 = not n0, b1 = n1 xor n0, b2 = n1 and n0). The fb interval is now 13 cycles at N = 13 and 12 cycles at N = 12.

## Runs

A hand deck of the behavioural loop at tt, N = 13, 60 ns, showed fb edges 1.75 ns apart against 4 ns. After the fix `python -m mpclk.behave --n 13` and `--n 12` lock.
