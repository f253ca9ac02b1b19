# Whole-loop transient start

The whole top, every block as transistors, has no operating point that ngspice can find. Dynamic and true gmin stepping and source stepping all failed after about five minutes, and the transient fallback failed too. The smaller circuit of bias, pump, filter at preset, tail, ring and buffers converges in seconds (with the ring and the bias enable node given levels by .nodeset).

The lock bench therefore solves that smaller circuit's operating point at the chosen band and starts the top by `uic` from it. Every node of those blocks is set by .ic, and so is every net that a source drives, because under uic a capacitor to an undriven net starts as if that net were at 0 V (the band mirror's filter capacitor to vdd first started 0.7 V off and turned the band current off). The digital blocks start reset. The reference input carries a 20 fF pad, without which its 50 ohm source and a gate alone made a node too stiff for the step.

At a 4 ps step the start stalled ("Timestep too small") within the first nanosecond. At 3 ps the 500 ns run goes through in about 20 CPU minutes, which fits the 30-minute limit with the band search in front of it.

Runs that showed it: the lock bench at tt through `signoff sim signoff/mpclk.toml lock`, and 20 ns cuts of its deck at 2 and 4 ps run by hand with ngspice's rusage.
