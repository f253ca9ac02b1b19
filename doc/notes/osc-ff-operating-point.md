# Oscillator bench operating point at ff

At ff (0.735 V, -40 C, rscale = cscale = 0.8) the operating point of the osc bench has failed twice at the bias enable node xbias.enb, with "Timestep too small" and every node voltage NaN. The first time it was bands 32 to 63, which a nodeset of xbias.enb at its level cured. The second time, in the clean-clone sign-off run of the tree with the search decks' wire loads and the pump reference at 15 fins, it was bands 96 to 127 with vctrl starting at 0.15 V.

## Cause

The deck also gave a nodeset to two ring nodes (r0 = 0, r4 = 0.4 V) to lead the solver off the ring's balance point. The Newton path from that guess is fragile. Run alone as an operating point, the failing deck converged when the pump reference was put back to 16 fins, and it converged with 15 fins once the ring nodeset was removed. Wire capacitors play no part in an operating point, so the failure depends on the solver's path, not on a circuit change.

## Fix

The osc bench now gives a nodeset to xbias.enb alone. The ring starts from the point that the solver finds, as before. `signoff sim signoff/mpclk.toml osc` at tt, ss and ff with this deck completed every group: fmin 1.654, 1.158 and 2.361 GHz, fmax 5.153, 3.509 and 7.736 GHz, least overlap 85.7, 77.2 and 86.0% (transistor schematic), within 0.2% of the runs with the ring nodeset where those completed. The drift bench and the search's deck (mpclk/benches/common.py) keep the ring nodeset, because their runs converged at every corner in the same sign-off run.
