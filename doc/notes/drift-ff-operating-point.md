# Drift bench operating point at ff with the scaled ring

With the noise path scaled by three (delay cells at 144 and 96 fins, 87 fF nodes, tail and band reference tripled),
`signoff sim signoff/mpclk.toml drift --corner ff` stopped in its seventh transient (bands 4 and 12 at -40 C). The
operating point failed in every retry the bench had (4 ps, 2 ps, 2 ps with vntol = 1e-4): gmin and source stepping
failed, the transient's own operating point reported "Timestep too small" at xbias.enb, and the log named the ring's
first stage and the divider dummies' internal nodes.

## Cause

The same fragile Newton path as in the note on the osc bench's operating point at ff. The drift deck still gave a
nodeset to two ring nodes (r0 = 0, r4 = 0.4 V) besides xbias.enb. The failing deck, run by hand with the nodeset of
xbias.enb alone, found its operating point and ran the ring at 3.61 GHz at band 12.

## Fix

The drift bench keeps its three attempts with the ring nodeset, so that every run that converged before reads the
same, and adds a fourth at a 2 ps step with the nodeset of xbias.enb alone, as the osc bench has it. The bench's log
names the nodeset of each retry.

## Runs

`signoff sim signoff/mpclk.toml drift --corner ff` on the transistor schematic with 0.15 fF wire loads, before and
after the fix. After it, drift6_m40 ran on its fourth attempt and the bench completed (largest rise 1.46%, largest
fall -1.73%, hold margin 73.8 mV, 6.2 CPU minutes). The hand run was a copy of drift6_m40.sp cut to 4.6 ns.
