# Flip-flop racing through on a slow clock edge

## Cause

The first dffr drove its transmission gates from the clk pin and one local inverter. With the 20 ps clock edge of the pfd bench, both latches conducted for a few picoseconds on each rising edge. The fb flip-flop of the bench has d tied to qn, so that moment closed a loop of three inversions, which rang on fb and stalled the time step at ff in every retry.

## Fix

Both clock phases now come from two local inverters, and the clk pin loads only the first one (2 fins, as the kit cell). The flip-flop has 28 transistors.

## Runs

Before the fix, the pfd command bench at ff failed in its search runs with a collapsed time step at 5, 2 and 1 ps, and a hand run showed fb switching back and forth nine times on one edge. After it, the bench at ff gave window_ps = 28.2 and no false or missed flag.
