# Phase bench operating point at ff

In the sign-off run of commit d91e484 the phase bench at ff (0.735 V, -40 C) stopped at the operating point of its first tuning run (tune0, band 12, vctrl 0.30 V), with "Timestep too small" reported at xbias.enb and no figure. A hand retry also showed that the bench's secant step on vctrl was unbounded and left the control range.

## Cause

The tuning runs and the nominal points started from a bare guess (a nodeset on xbias.enb only). From there plain Newton never converges for this deck, so ngspice falls back to gmin stepping, and in the failing deck dynamic gmin, true gmin, source stepping and the transient operating point all failed. Each attempt printed singular-matrix warnings at the internal nodes of off devices whose drain and source sit at one voltage, most of them in the divider dummies' gate loads (n.xtapK.nckp#t, n.xtapK.nckn#di), a few at the buffers' trim switches. At -40 C these devices carry almost no current, so the last steps' matrix is near-singular and the result depends on rounding:

- The deck as written (`Vctrl vctrl 0 0.300000`) failed after 64 s. The same deck with `0.3` or `0.30000001` converged.
- It also converged with the nodeset of xbias.enb at its level (18 mV) or without it, at 25 C, or without the dummies' gate-load devices.
- Over 17 points of the same deck (bands 11 to 13, vctrl 0.15 to 0.50 V) one more failed (band 11 at 0.25 V). A start from the operating point of the bias, tail and ring alone failed at another (band 13 at 0.25 V).

So the failure is in the solver's path, not in the circuit's DC state. Every measured run (nominal, trims, seeds) already started from nodesets of a solved nominal point, and none of them needed gmin stepping.

## Fix

The bench now finds every operating point that has no guess with `rshunt = 1e9` (1 nS from every node to ground), and starts the run itself, without the shunt, from that point's node voltages as nodesets. The tuning runs take the ring's nodes from it too, at its balance point. With the shunt, the failing deck, eight decks near it (vctrl 0.15 V, and 0.3 V moved by up to 3e-7 V) and the two other failing points converged, and the unshunted deck from the shunted point converged by plain Newton in 0.08 s. The shunt is not kept in any measured run, because it raised the ring's frequency by 0.13% in a tuning run at ff (3.2143 GHz at 300 mV with the shunt, against 3.2101 and 3.2102 GHz without it, from a bare start and from the shunted point), most likely through the tail's filtered mirror gates, which sit behind 150 kohm.

The tuning keeps the secant but bounds it. Each step stays inside 0.15 to 0.50 V and, once 3.25 GHz is bracketed, inside the bracket. The bracket is halved when the secant leaves it or when a step fails to halve the error. The bench stops with the readings when 3.25 GHz is not bracketed in the window.

For the circuit, the dummies' gate loads (Nckp and Nckn in divload, drain, source and bulk on one rail) could take the form of a plain capacitor of the same gate capacitance, or of devices whose channel joins two nets that DC holds apart, so that no internal node is left floating at DC. This was not tried.

## Runs

Hand decks at ff from the tune0 deck of commit d91e484 (transistor schematic, 0.15 fF wires), run as operating points only.

The bench with this fix, run by hand at ff on the analog netlists of commit d91e484 (the tail's instance given its old ports), found band 12 as before and tuned it in three runs: 3.1893 GHz at 300 mV, 3.2310 GHz at 330 mV and 3.2517 GHz at 343.6 mV. None of the three needed gmin stepping, and the run went on through the nominal and trim runs before it was stopped. The old hand retry, which started from the ring's old nodeset, read a flat 3.2307 and 3.2308 GHz at 330 and 340.6 mV. With this start the frequency moves by 1.5 GHz/V there. The bench's own runs on the present tree are in note phase-bench-settling.
