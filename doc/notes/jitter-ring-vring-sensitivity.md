# Ring noise read as if vring were quiet

The jitter bench gave the ring 2.26 ps rms (1 to 125 MHz through the loop) at tt. It held vring at each bias point in the ring's .noise runs and gave every noise current into r0 the impulse sensitivity of r0, so it treated vring as a quiet node.

## Cause

vring is the ring's supply and the tail's output, and charge into it moves the phase. Twenty 0.25 fC kicks into vring, in the same deck and at the same times as the kicks into r0, moved the edges by -0.33 to -0.37 ps each, that is +0.0270 to +0.0298 rad/fC, nearly flat over the cycle. The kicked charge leaves vring within about 50 ps (4.2 mV halfway through the kick, 0.7 mV after 25 ps). As a steady current the mean, +0.0282 rad/fC, is 4.49 MHz/uA, against 4.47 MHz/uA from the bench's tail step.

The channel noise of the pmos devices flows between vring and r0, so it moves the phase by the difference of the two sensitivities. While the pmos devices conduct, r0's sensitivity is close to vring's and the two nearly cancel. With each source given the difference, the ring's white phase noise is 0.386 of the earlier figure.

## Fix

The bench now kicks r0, vring, and from vring into r0 in three runs that share the deck, the kick times and the time points, each against one run without kicks. It reads each device's terminals from the ring and delay cell subcircuits of the netlist at run time. Each generator that ngspice lists in the .noise runs (channel, flicker, series resistance and gate currents) gets the sensitivity of the net its charge enters less that of the net it leaves. Ground counts as zero. Generators under a millionth of the probe's density are left out (at tt the gate currents, about 1e-7 of it). A net with no measured sensitivity (a node inside the delay cell, for one) stops the bench. The eight ring nodes take r0's sensitivity shifted by their phase, and each source's copies at the other nodes meet vring's sensitivity at their own phase.

Kicks from vring into r0 differ from r0's sensitivity less vring's by at most 0.0030 rad/fC over the cycle (rms 0.0010 rad/fC, against 0.0247 rad/fC at r0). With these kicks for the pmos devices the ring line is 1.41 ps, against 1.40 ps from the difference.

The check run showed a second fault, in the kick fit. The fit left out the edges within half a period after each kick by their time in the run without kicks. The earlier kicks of the check run delay its edges by up to 4.4 ps, so an edge that came just before a kick in the quiet run came after it in the kicked run, and the kick spoiled it. Its fit residual was 17.9 fs, against 2 to 3 fs in the other runs. The fit now leaves out an edge that falls inside the window in either run, and the residual is 2.9 fs.

The repeats at twice the charge now run three periods apart from the first kick, at the same phase as their originals, so that run is 7.5 ns long instead of 15.5 ns.

## Runs

`signoff sim signoff/mpclk.toml jitter --corner tt`, transistor schematic with 0.15 fF wire loads, on commit 48fb1dd with the bench changed. ss and ff were not run.

| figure | before | after |
|---|---|---|
| ring (ps rms) | 2.26 | 1.40 |
| tail (ps rms) | 3.37 | 3.37 |
| pump (ps rms) | 0.25 | 0.25 |
| filter (ps rms) | 0.34 | 0.34 |
| reference (ps rms) | 0.03 | 0.03 |
| random jitter (ps rms) | 4.08 | 3.67 |
| free-running ring at 1 MHz (dBc/Hz) | -83.4 | -87.7 |
