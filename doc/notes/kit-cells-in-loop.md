# Kit cells in the loop transient

## Cause

The ASAP7 standard-cell SPICE netlists are post-layout extractions. A DFFASRHQNx1_ASAP7_75t_R carries about 2,000 parasitic resistors and capacitors, so the pfd and the divider's counter flattened to about 660 devices and 16,000 R/C. That was too much for the whole-loop transient to fit its run limit. This design is still pre-layout, and its own blocks carry only {cwire} on each net.

## Fix

Every kit cell in analog/pfd.sp and analog/divctl.sp is now drawn in transistors. The flip-flop is analog/dffr.sp (`dffr clk d rn sn qn vdd vss`, 28 transistors): a master and a slave latch with transmission gates, a NAND in each forward path, clocked keepers, and one pull-up for the other asynchronous input in each latch. Its clock-to-qn is about 33 ps at tt against 61 ps for the kit cell, with the same function. A hand deck outside the repository ran both side by side at tt, ss and ff, and qn agreed at every sampled clock edge and after both reset pulses. That deck did not exercise set, which the divider deck covers at tt (three of its four flip-flops are set by rst). Gates are written inline in the block that uses them. In the pfd, the clear is one AOI21 followed by two inverters and 4 fF*{cscale}, which keeps the reset pulse of the kit version. The flag delay lines are ten stages (two LVT, eight SLVT, all at 40 nm) instead of sixteen, because the detector flip-flops are faster.

The pfd command bench drives fb from a dffr and models the logic's clock pins as 2-fin inverters, since the bench netlist no longer holds any kit cell.

## Runs

| run | corner | pulse_ps | window_ps | false_flags | missed_flags | cpu_min |
|---|---|---|---|---|---|---|
| pfd bench, kit cells | tt | 122.4 | 46.8 | 0 | 0 | 1.42 |
| pfd bench, kit cells | ss | 173.4 | 65.7 | 0 | 4 | 1.44 |
| pfd bench, kit cells | ff | 88.0 | 35.5 | 0 | 0 | 3.21 |
| pfd bench, dffr | tt | 122.0 | 34.5 | 0 | 0 | 2.05 |
| pfd bench, dffr | ss | 195.5 | 47.7 | 0 | 0 | 0.47 |
| pfd bench, dffr | ff | 77.6 | 28.2 | 0 | 0 | 0.98 |

All figures are from the schematic, run with `signoff sim signoff/mpclk.toml pfd --corner CORNER`. The deck benches/divider_tt.sp (tt, 80 ns) divides by 10, 11, 12 and 13 with both versions. Its first fb edge comes N cycles plus 130 ps after the reset release with kit cells and N cycles plus 102 ps with dffr, and the run took 173 s of CPU before and 63 s after.
