# Spur bench run time

The spur bench took 3.8 CPU minutes at tt against the 3 that the plan gives it. About a third went to its fit (pump, divider and the band search for N = 13), and the rest to the two hybrid runs: ten cycles for the pump's balance and 25 for the spur.

## Where the hybrid's time goes

The hybrid (the loop bench's hybrid_circuit) bounds its step near each reference edge with a comb, a PWL source that toggles every 8 ps inside windows of 0.7 ns around the rise and 0.3 ns around the fall. Each toggle is a breakpoint, and after a breakpoint ngspice cuts the step to a tenth of the distance to the next one and drops to first order. Inside the windows the steps are therefore about 1.2 ps, not 8 ps: about 740 time points a reference cycle, of which about 680 fall in the windows. The comb cannot simply go. On a 50 ns cut of the spur deck at tt, the run without the comb stopped at 1.58 ns (time step too small at ref_in), the run with an 8 ps maximum step instead of the comb at 5.68 ns, and the run with a comb of 16 ps at 6.01 ns, each at the first edges after the release. The comb belongs to the loop bench, and the spur bench keeps it as it is.

## What was changed

- The fit's band search takes two runs instead of three, with an earlier first slot (note on the fit's band search).
- The spur run settles for 4 cycles instead of 8 before its two groups of 8. It starts at the balance measured in the first run, and its phase error comes within 0.05 ps of its final value in four cycles at tt (3.26 to 3.10 ps in run spur-before, 3.28 to 3.13 ps and then 3.08 ps in run spur-after1). The groups' 1 dB check stays. Reading the groups from cycle 4 instead of 8 on the same transient of the run before the change moves ref_dbc from -78.028 to -78.003 dBc and the groups' difference from 0.013 to 0.099 dB, within the spread of the figure over windows one cycle apart (-78.00 to -78.05 dBc).

## Result

Run side by side on a loaded machine, de76c43 took 5.05 CPU minutes (run spur-before2) and c762b58 4.35 (run spur-after1), 14% less. A second pair on a lighter load gave 4.47 for de76c43 (spur-before3) and 3.91 for e1e26d8 (spur-after3), 12.5% less, with the same figures. Scaled to the 3.79 minutes that de76c43 took on the lightest load (run spur-before), that is about 3.3 minutes, still over the 3 of the plan. The two hybrid runs are now about 58% of the bench (the spur run alone about 40%), and they are bound by the comb above. ref_dbc is -78.030 dBc against -78.028, the groups agree within 0.055 dB against 0.013, and the offset reads 3.08 against 3.10 ps.

## Runs

`signoff sim signoff/mpclk.toml spur --corner tt` on de76c43 (run spur-before) and on c762b58, the cuts of the spur deck of run spur-before by hand with ngspice (transistor detector, pump, filter and bias with the fitted oscillator), and the group windows re-read from that run's transient.
