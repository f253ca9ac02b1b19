# Every bench simulated twice

The command benches took twice the CPU time they needed. In batch mode (`ngspice -b`) ngspice runs a deck's dot analysis by itself once the .control block has ended, so a deck with both a `.tran` line and a `run` command in its .control block simulates the whole transient twice. A 20 ns ring test took 6.35 s with both and 3.25 s without the `run`.

The decks now give their analysis as a control command (`tran ...` inside .control) and no dot analysis, so the .control block runs it once and its `write` and `meas` lines follow it. The runner (mpclk/spice.py) refuses a deck that holds both, and the two hand decks that had the pattern (benches/preset_ss.sp and benches/refbuf_tt.sp) were changed the same way.

Runs that showed it: a four-stage ring deck at tt run with and without the `run` line, timed with /usr/bin/time.
