# Duty detector with a matched reference and a preamplifier

## Design

The detector compares the average of one phase with half the supply. Each phase is averaged by two RC sections (200 kohm and 100 fF each, mid{k} and avg{k}), and a tree of transmission gates (one level for each select bit) passes the selected average to the mux node. The chop swaps the mux node and the reference between the two inputs of a continuous preamplifier, and a clocked latch after it decides at each rising edge of clk. A NOR latch holds the decision on out through the reset phase.

| part | sizes | reason |
|---|---|---|
| reference divider | 20 kohm to 20 kohm, 17.5 uA | 10 kohm source, far below the ladder's 200 kohm |
| reference ladder | 190 kohm and 100 fF, then 200 kohm and 100 fF | with the divider's 10 kohm, a replica of a phase's two sections |
| reference mux path | three levels, each one switch on and one off (2 fins a side) | the same series switches and load as the selected phase's path through the tree |
| mux and reference nodes | 100 fF each | equal on both sides |
| preamplifier | slvt pair of 8 fins, 5 kohm tail, 20 kohm loads (about 20 uA) | gain near 5 at tt; its inputs carry no clocked charge |
| latch input pair | slvt, 4 fins | its offset is divided by the preamplifier's gain and chopped |

Both comparator inputs therefore see the same source impedance and the same switches. The latch's kick lands on the preamplifier's low-impedance outputs, so the kick that reaches the inputs is small and common to both, and the offsets of the preamplifier and latch change sign with the chop, so the mean of the two chop states' results cancels them.

## Measurement

`mpclk.benches.dutydet.thresholds()` measures the flip level of each phase and chop state. The detector runs alone in one ngspice run in pipe mode, with every phase held at a DC level through 50 ohm (the selected phase at half the supply plus the level, the others at half the supply), the clock through 50 ohm with 30 ps edges, and the select and chop held. Each decision starts from the operating point, so the averages start settled, with the hold latch set by .ic to the previous decision of the side approached from. One clock edge is run and the decision is read a quarter cycle later. A flip is found by bisection to the given resolution, over the span for the first phase of each chop state and from a bracket one resolution wide around the previous phase's flip for the others, widened on failure up to the span's ends. Each flip is confirmed two resolutions either side, and a flip outside the span or decisions that are not monotonic raise an error.

One edge is enough because the kick that a decision leaves on the inputs is common to both. At tt, phase 0 and chop 0 held 0.5 mV above and below the flip for 64 cycles each: the sampled difference of the two comparator inputs moved by 0.2 uV over the first 48 cycles, the same way in both runs, and the two runs differed by at most 0.1 uV. A start by uic from the settled averages, tried first to skip the operating point, moved the flips by about 1.2 mV the same way in both chop states (power-up charge on the tree's nodes), so the runs start from the operating point.

The bench `python -m mpclk.benches.dutydet` (signoff bench dutydet) measures the nominal detector and the ten mismatch seeds at a resolution of 0.1 mV over +-20 mV, and prints the largest offset after the chop (the mean of the two chop states' flip centres) and the largest hysteresis (flip from below less flip from above) over every seed and phase.

## Results

Runs of `signoff sim signoff/mpclk.toml dutydet --corner CORNER` on the circuit of commit eca8a07 (the bench as committed in 9c49382, which changed only a comment), transistor schematic with 0.15 fF wire loads, one thread. Every decision of every run found its operating point and ran at its first attempt.

| corner | offset after the chop, worst (mV) | hysteresis, worst (mV) | CPU minutes |
|---|---|---|---|
| tt | 0.189 (seed 3, phase 0) | 0.025 (seed 3) | 6.96 |
| ss | 0.155 (seed 5, phase 0) | 0.025 (seed 3) | 6.81 |
| ff | 0.183 (seed 5, phase 0) | 0.025 (seed 3) | 7.23 |
| ss at -40 C (`--at temp=-40`) | 0.189 (seed 5, phase 0) | 0.025 (seed 3) | 7.15 |

The hysteresis figures are the bisection's granularity: at 0.1 mV resolution the flips from below and above differ by at most a quarter of it. Before the chop the flips lie up to 6.5 mV (tt), 6.9 mV (ss) and 6.4 mV (ff) from zero (seed 6, phase 7), so the chop cancels more than 95% of the offset. The old detector had 6.4 mV of hysteresis and a 10 mV offset at tt, seed 3 (note dutydet-reference-kick).

The deck benches/dutydet_tt.sp (hand run with `SPICE_USERINIT_DIR=$PWD ngspice -b benches/dutydet_tt.sp` on commit 968774f) decides every case right (49%, 49.5%, 50.5% and 51% duty in both chop states), and gives:

| figure | tt |
|---|---|
| supply power, clock running | 31.0 to 31.7 uW |
| settling of the average from 50% to 51% duty, to 0.05% | 221 ns |
| ripple on the average at 2.5 GHz, 290 to 300 ns (with the last of the settling) | 0.0058% of duty |

At the other corners the static current was read from operating points of the nominal detector with the clock low (every phase at half the supply plus 2 mV at tt, 19.5 mV at ss and -15.5 mV at ff): the preamplifier's tail (its source over 5 kohm times rscale) and the divider take 44 uA at tt (31 uW, as the transient), 37 uA at ss (25 uW), 58 uA at ff (42 uW) and 31 uA at ss -40 C (21 uW). The preamplifier's gain in those runs was 5.5 (tt), 4.4 (ss), 6.2 (ff) and 5.6 (ss -40 C).

The run time is over the 3 CPU minutes a corner that the bench was given: about 150 decisions a detector at 0.23 to 0.28 s each (a 2 ns transient with 5 ps steps over the clock edge and the operating point), 0.6 CPU minutes a seed.
