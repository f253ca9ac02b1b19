# Cold start of the behavioural loop stuck after lock at ff

## What was seen

The model bench's first run at ff (`signoff sim signoff/mpclk.toml model --corner ff`) locked its N = 13 cold start 1.18 us after reset release and then made no progress: ngspice stayed at 1.5450 us (a reference edge, some 85 cycles after lock) for minutes, with the time no longer advancing, until it was stopped. A hand rerun of the same deck with vco_tres at 0.25 ps instead of 0.2 ps passed that edge and stuck at the next one, 1.5490 us. A backtrace of the stuck ngspice was inside the evaluation of the ASAP7 devices (the filter's preset switches are the only ones in the deck), so the analog solver was iterating at one time point. The logic's outputs that the deck uses did not change there: after lock the logic runs its duty calibration, whose outputs the deck leaves open. The same deck at tt ran to 3 us without stopping, and so did the ff phase-step run with held controls.

## Cause

Not confirmed. By then the loop was in exact lock (fb within 0.05 ps of the reference), so the oscillator's edges, the divider's and detector's events and the reference edges fall at nearly the same instants at every cycle, which may leave ngspice with a step it can neither take nor cut.

## Workaround

The cold start now ends at lock (`stop when v(lockm) > 0.5`), since lock_time_us needs nothing after it, and the run costs less. A run that sticks before lock would still end at the sign-off tool's time-out, as a failure.

## Runs

The ff model bench run that stuck, the hand reruns of its cold13 deck to 0.3, 1.5, 1.5449 and 2.0 us (and with vco_tres = 0.25 ps to 1.6 us), and the model bench at ff after the change (locked in 1.182 us at N = 13 and 1.190 us at N = 10).
