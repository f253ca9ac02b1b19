# Divider operating point not found

## Cause

With the clock held at DC, the TSPC prescaler has nodes that no device drives (the stage outputs p and r, and stack nodes between two off devices). Their conductance is only the leakage of the off devices, which is the likely reason that Newton iteration on them does not settle. The prescaler alone failed gmin stepping, source stepping and the transient operating point at ff and ss at -40 C and at ff at 25 C, for most levels of the clock and rst. It converged at tt 25 C and ss 125 C. The flip-flops (analog/dffr.sp), alone and inside divctl, fail the same way at ff and ss at -40 C, although every one of their nodes is driven, and no cause was found for that. A shunt of 10 Gohm on every node (.option rshunt=1e10) let an earlier version of the divider, built from kit flip-flops, converge in its tt and ss benches and six prescalers converge at ff, but eight of those dividers sharing one clock still failed at tt.

## Fix

The divider benches start by uic from power-up, with rst held high for the first 2 ns. The prescaler reaches its reset state within a few clock edges (r forced high, p cleared), the counter flip-flops are set or reset asynchronously, and fb stays low until the release. This matches the whole-loop decks, which also start by uic with the digital blocks reset.

## Runs

Operating-point decks of the prescaler, divctl and one flip-flop alone, with the clock and rst at each DC level, at tt 25 C, ff -40 C, ff 25 C, ss -40 C and ss 125 C. A release-phase deck of eight dividers (kit flip-flops) at tt and 3.25 GHz failed its operating point with rshunt and ran by uic, and the same deck with the present flip-flops ran by uic. benches/prescaler_ff.sp and benches/divider_tt.sp run by uic.
