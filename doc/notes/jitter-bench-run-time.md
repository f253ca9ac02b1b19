# Jitter bench run time

The jitter bench took 10.65 CPU minutes at tt against its budget of 8. Most of it is transients of the whole oscillator core with its eight buffers and their loads, at about 15 ms a time point (the 1488 points of the tail step deck took 22.0 CPU seconds, run by hand). The fit's band search, gain, detector and divider runs are about 2.3 of the 10.65 minutes, and the noise runs and the reference buffer under half a minute.

## Cause

Every oscillator transient starts the ring from its operating point and lets it run for 2 ns, so each run pays for its own start. The kicked runs ran 1.5 ns past their last kick, and the tail step and the supply step were two runs with two starts and two nominal slots. Saving only the nets a run writes does not help here: the tail step deck with a `save` of its nine ring nets took 21.93 CPU seconds against 22.01 without, because the time goes into the devices and not into the vectors.

## What was changed

- The tail's current steps and the stepped supply run as five slots of one transient: nominal, +20 uA and -20 uA into vring, then the supply 10 mV up and down. The current goes first. In the other order the supply step was still moving the ring a few megahertz after the slot's 0.3 ns settling time, and the tail's gain read 1.6% low (1.622 against 1.6485 MHz/uA).
- Each kicked run ends one kick spacing after its last kick, so the last kick has the same span of settled edges as every other.
- Every transient saves only the vectors it writes.

The repairs of the kick check took back more than these cuts gave. The repeat run at twice the charge is now as long as the other kicked runs (note "Kick linearity read from time points, not from the ring"), and the kicked runs keep their 3 ps step only because a run at 1.5 ps moved no figure by 2% (note "Kicked runs at 3 ps against the 200-point rule").

| transients outside the fit, time points at tt | before | after |
|---|---|---|
| tail step and supply step | 1488 + 1488 | 2034 |
| supply at +-10 mV from its own operating point | 942 + 942 | 942 + 942 |
| run without kicks and the three kicked runs | 4 x 5385 | 4 x 5095 |
| repeats at twice the charge | 2507 | 5095 |
| ripple windows | 3 x 942 | 3 x 942 |
| total | 31733 | 32219 |

## Runs

`signoff sim signoff/mpclk.toml jitter --corner tt`, transistor schematic with 0.15 fF wire loads.

| run | commit | CPU minutes | machine | run folder |
|---|---|---|---|---|
| before | de76c43 | 10.65 | load not recorded | /work/runs/jitter-before |
| after | 5f77d76 | 13.70 | load average about 13 on 8 cores | /work/runs/jitter-try3 |
| before, again | de76c43 | 12.45 | load average 3 to 8 on 8 cores | /work/runs/jitter-before-loaded |
| after, beside it | 0c3fd4c | 12.25 | load average 3 to 8 on 8 cores | /work/runs/jitter-try5 |

The CPU time of the same deck depends on the machine's load, so only the last two rows compare: they ran side by side and gave figures identical to the first two. The bench is still over its budget of 8 CPU minutes a corner, at about the time it took before.

The figures stay within 2% of the earlier bench at tt. The ring line checked by the kicks from vring into r0 moves most (0.8797 to 0.8703 ps, 1.07%). The vctrl at which the ring starts moved by 0.03 mV with the shared step run, the ring's start from its operating point moved the first kick by 4.7 degrees of its cycle, and that line reads its 20 samples of the vring-to-r0 sensitivity directly. The stepped supply (681.9 against 687.2 MHz/V) is now read at the fit's vctrl, 0.9 mV from the lock point.
