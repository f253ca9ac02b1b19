# Drift bench reading band 0 before the ring settles (open)

This failure is not fixed. mpclk/benches/drift.py sorts each transient's slots by band, so band 0 always comes first, and it measures that slot from 1.3 to 1.8 ns. The ring starts from its balance point and needs about 2 ns to settle at the lowest band, so the first slot reads low.

At tt and 125 C the bench read band 0 at 1.6066 GHz and reported a drift of -4.52%. A steady 8 ns hand run of the same circuit settled at 1.6711 GHz after 2 ns (-0.67% from 25 C), and its period ending at 1.69 ns read 1.616 GHz. At ss, band 0 runs near 1.13 GHz at -40 C, so the 0.5 ns span held only 4 ring edges and the bench stopped.

A longer first slot, or a settling slot ahead of band 0, would remove both. The bench was not changed here.

## Runs

`signoff sim signoff/mpclk.toml drift` at tt (run drift2_125) and at ss (run drift0_m40), and a hand deck of bias, tail, ring and eight loaded buffers at tt, band 0, vctrl = 0.3005 V and 125 C, 8 ns.
