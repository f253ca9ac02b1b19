# Lock bench: the first compared error and a larger step

The lock row states a start 100 ps from lock, but the first compared phase error reads 126.1 ps in the clean-clone CI run of e122240. The bench places the reference from the first two fb edges, trims it on the third, and then drops the preset, starts the pump and releases the detector together. The preset's fall kicks the ring: the fourth fb period is about 26 ps longer than the third, and the periods after it stay about 11 ps longer (4027.8, 4055.1 and 4038.8 ps in a 6 ps run), so the fourth fb edge, the first compared, comes about 26 ps late.

## What was tried

A version of lock.py was written that keeps the detector in reset for one more fb period: the preset and pump switch after the third fb edge, the reference is trimmed after the fourth, aimed from the first period after the kick so that it leads the sixth fb edge by 100 ps, and only then is the detector released. The bench printed the first compared error and failed outside 100 +- 5 ps. The same version ended the preset hold by measurement (the tail's gate and CTAT capacitors each moving less than 40 uV in 1 ns, which happens near 32 ns, since the band capacitor settles with a 12.8 ns time constant, so it saves nothing against today's 30 ns) and checked the stop rule every 4 ns.

| run (tt, transistor schematic) | step | result |
|---|---|---|
| hand run to 80 ns | 5 ps | first compared error 99.99 ps, detector running for 24 ns without a stall |
| signoff sim lock | 6 ps | "Timestep too small" on ref_in at 56.6 ns, 0.3 ns after the first compared reference edge; 6.6 Newton iterations a point, about a fifth fewer iterations a ns than at 3 ps; the ring's free-running period 4027.8 ps against 4024.9 ps at 5 ps |
| signoff sim lock | 3 ps | no figure: the run shared 8 cores with up to seven other benches and was ended after 73 CPU minutes of ngspice |
| signoff sim lock on commit de76c43 (the bench as it is) | 3 ps | no figure: ended by the sign-off tool's 90-minute limit after 65.1 CPU minutes, under the same load |

No whole run of that version finished, so it was not kept, and the bench is as it was: its first compared error stays at about 126 ps (row lock-first-error in signoff/pending) and its run time over 35 CPU minutes (row lock-run-time). The loop bench's comb of breakpoints around each reference edge (note loop-bench-time-step) is the likely cure for the 6 ps stall, but the comb would have to follow the reference, which is placed during the run.
