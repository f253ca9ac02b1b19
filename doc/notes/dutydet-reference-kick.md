# Duty detector: the reference moves with the comparator's decisions

## Cause

The half-supply reference comes from a 1 Mohm to 1 Mohm divider with 100 fF, so it has a 500 kohm source and a time constant of about 50 ns. Each comparator decision leaves a small net charge on both inputs, and the charge depends on which side won. On the reference it sets a standing offset that follows the recent decisions: in a hand run of the duty bench's detector deck at tt (seed 1, every input on one slow ramp), the reference's mean sat 2.6 mV below half the supply after a run of decisions that the reference side won, and rose to 0.9 mV above it once the other side won. The selected average (400 kohm) moves the same way by about 1 mV. The chop does not cancel the part of this that is common to both chop states.

In the logic's calibration a trial holds one phase and one chop state for 128 cycles, so the offset settles to the trial's own decisions. The offset follows the decision the same way in both chop states, so the chop does not cancel it, and each decision makes the next one more likely (hysteresis).

## Effect in the bench

The duty bench sweeps the input difference up and then down with the selects and chop stepped at every cycle, and keeps the mean of the two flips. Its two directions differ by about 1 mV (0.15% of duty) at tt. In hand runs of the same deck with phase 0 and one chop state held for the whole sweep, as in a calibration trial, seed 3 flipped at +13.3 mV going up and +6.9 mV coming down, in both chop states: 6.4 mV of hysteresis (0.9% of duty) centred 10 mV from zero, where the stepped sweep read +7.1 mV. The bench's figures are therefore optimistic for the detector, and a trial's decision inside that band follows the previous trial's.

## Fix

Lower the reference's source resistance or raise its capacitor tenfold (for example 100 kohm to 100 kohm with 1 pF, 3.5 uA), and give the averages' second section the same treatment, so that the standing offset falls below 0.3 mV.
