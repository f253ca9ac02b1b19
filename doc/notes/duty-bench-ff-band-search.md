# Duty bench at ff: the band search stops in its first run

## Cause

With the 6-bit phase buffer (commit 3218329), the first run of the band search at ff (band 64, `search64`, the deck of `common.frequency`) finds no operating point: gmin and source stepping both fail, and the transient's operating point fails with "trouble with node xbias.enb". The bench's retry with the nodesets moved by 3% finds a point, and the transient then stops at 0.43 ns with "Timestep too small" at the same node. The duty bench tunes with this search, so it stops before its first seed at ff. The osc bench uses the same search.

The same deck with the 5-bit buffer of commit 52ed87e in place of the new one runs to its end at ff, so the new buffer's DC point at -40 °C is the likely cause, as in note phbuf-operating-point.

## Fix

The phase buffer of commit ddb24d5 (falling-edge drive back to 32 and 40 fins, trim centred on code 32) tunes at ff: the search picks band 12, and the secant gives vctrl 0.3316 V for 3.25 GHz.

With it a second cause showed: the 10 ns warm-up run at ff still moved 0.1% (ph6, 51.31% to 51.42%) over its last eight cycles, and the settling check stopped the bench. The warm-up now lasts 30 ns, after which the mid code moved 0.031% over the last eight cycles, and seed 1's table run read the mid code 0.004% apart at its first and last slot.

## Runs

`signoff sim signoff/mpclk.toml duty --corner ff --out build/sim-duty-ff` on commit cb723c6 stopped in `search64` as described. The same command on commit 4daaaa6 (buffer ddb24d5) tuned and stopped in the warm-up check, and on commit 1adffbb it passed the warm-up and seed 1's table run. Before it, a hand run of the bench's tuning at ff (0.735 V, -40 °C, rscale and cscale 0.8) on commit 65e8305 stopped the same way, and its saved `search64` deck, rerun by hand with the 5-bit buffer, ran to its end.
