# Phase buffer operating point not found

The first version of the phase buffer had an input inverter biased at its own trip point through Rbias, followed by an inverter of the same threshold. The DC solution then put every stage near mid-rail, and ngspice failed gmin stepping, source stepping and the transient operating point (timestep too small, trouble near the input node).

The inverter after the biased stage now has a clearly different trip point (slvt pull-down, rvt pull-up, roughly 50 mV below the first stage's bias at tt). At DC its output sits low and the following stages settle at the rails, so the operating point converges. A later variant with only about 30 mV of margin converged at tt and failed at ff, which is why the margin was widened.

Runs that showed it: a hand deck of the buffer with a DC input at tt (no convergence), and the 3.25 GHz code sweep at ff, -40 C, 0.735 V, which failed its operating point with the 30 mV variant and passed after the change.
