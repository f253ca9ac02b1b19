# mpclk

mpclk is an eight-phase clock generator for a quad quarter-rate serial receiver. It is an integer-N charge-pump PLL with a four-stage pseudo-differential ring oscillator, designed on the ASAP7 predictive kit at 0.7 V. It multiplies a 250 MHz reference by N = 10 to 13 to 2.5 to 3.25 GHz and delivers eight phases 45 degrees apart, each driving 25 fF of lane clock spine. The ring is a multi-gain oscillator: a 7-bit band current sits beside a small fine current, and the band reference carries a PTAT blend that cancels the ring's temperature drift, so the fine range holds lock from -40 to 125 °C without a new band search.

```
 ref_in --[refbuf]--+-- clk_ref --> logic (sequencer, band search, lock detect, duty trim, registers)
                    |                 |  band[6:0] bias_en vc_preset cp_en pfd_rst div_rst n[1:0] trim dd_*
                    v                 v
                 [pfd]--up/dn--[cp]--vcp--[lpf]--vctrl--[vcotail]--vring--[ring]--r[7:0]--[phbuf x8]--ph[7:0]
                   ^  early/late -> logic               ^ iref_band       ^ iref_cp           |          |
                   |                                 [bias]--vmid--> lpf                      |  equal dummy taps
                   +--------------fb--------[divctl]<--[prescaler]<---------------------------+  ph[0]
                                                                      ph[7:0] --> [dutydet] --dd_out--> logic
```

## Results

All figures in this table come from one CI run of `signoff run signoff/mpclk.toml` on a clean clone of this tree (the sign-off run), on the transistor schematic with 0.15 fF of wire load a net. None comes from a layout or from the model. The corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, +20%) and ff (0.735 V, -40 °C, -20%).

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| lowest frequency reached (range_low) | at most 2.5 GHz | 1.660 | 1.134 | 2.371 | osc | met |
| highest frequency reached (range_high) | at least 3.25 GHz | 5.171 | 3.520 | 7.766 | osc | met |
| least overlap of adjacent bands (band_overlap) | at least 20% | 78.8 | 58.0 | 82.0 | osc | met |
| largest rise of frequency over temperature (drift_high) | at most 2% | 1.61 | 1.54 | 1.51 | drift | met |
| largest fall of frequency over temperature (drift_low) | at least -2% | -1.35 | -1.59 | -1.61 | drift | met |
| vctrl margin holding lock over temperature (hold_lock) | at least 0 mV | 74.2 | 66.3 | 74.5 | drift | met |
| all-transistor loop settles (lock_typical) | 1 | 1 | | | lock | met |
| supply power at 3.25 GHz in lock (power) | at most 35 mW | 1.50 | | | lock | met |
| detector flag window (flag_window, own row) | 25 to 60 ps | 34.5 | 47.7 | 28.2 | pfd | met |
| flags in lock (flag_false, own row) | 0 | 0 | 0 | 0 | pfd | met |
| flags missed at Tw + 10 ps (flag_missed, own row) | 0 | 0 | 0 | 0 | pfd | met |

The lock bench presets band 47 by the search's own rule (3.2467 GHz at vmid in the search's smaller deck), finds the first fb edge in a 15 ns run with the detector held, and moves the reference so that the first phase error is 100 ps (99.9 ps measured). The whole loop then runs until the last ten phase errors spread by less than 2 ps, checked every 20 ns from 200 ns. It stopped at 480 ns with the error within 5 ps of its final value from 298 ns on, a spread of 1.43 ps over the last 40 ns, ph0 at 3.24987 GHz and an offset of -19.5 ps between the fb and clk_ref pins, close to the 20 ps that the bench's settling test allows (see `signoff/pending`, lock-offset). The run took 49.6 CPU minutes (59.4 in a later clean-clone run of the same tree), over the 30 minutes that the plan allows a bench, so `signoff/mpclk.toml` triples every time-out (patience = 3), and that stands on the pending list too. Kvco over all bands is 0.67 to 1.54 GHz/V at tt, 0.44 to 0.88 at ss and 1.05 to 2.52 at ff (osc bench). The phase, duty, jitter, spur, model, loop, logic and flow rows have no bench yet and stand in `signoff/pending`.

## Using it

You need the tools of this machine kind on the PATH: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, OpenVAF, Verilator, Icarus Verilog, Python 3.11, and `signoff`, the project's sign-off command. `PDK_ROOT` must name the folder that holds `asap7`, because every deck and `.spiceinit` read the kit through it. Only a last line `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

These commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the Python environment and the Verilog-A model, then runs the all-transistor loop at the typical corner and prints its figures (`settled`, `power_mw` and the rest) |
| `make model-bench` | the fitted model at the typical corner: the fit, the linear loop, the cold start with the logic through d_cosim and a phase step |
| `make logic` | the logic's Verilator bench and Icarus reset test |
| `make test` | the same set-up, the unit tests (`pytest`), then `signoff run signoff/mpclk.toml` over every bench and corner |

`.ci/run` calls `make test`. CI_TIME_SENTENCE `make decks` runs every block deck under benches/ once and keeps the logs in build/decks. The behavioural loop runs by hand with `python -m mpclk.behave --n 13`, and model/README.md describes it.

Each design failure met on the way is kept as a short note under doc/notes/, and the design review, with the test or run that covers each finding, is doc/design_review.rst. The datasheet is doc/datasheet.md, and the logic is described in rtl/README.md.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one SPICE subcircuit a file, and the parents ring.sp, divider.sp and mpclk.sp |
| rtl/, tb/ | the logic in SystemVerilog, its Verilator bench with the loop's plant, and the Icarus reset test |
| benches/ | plain ngspice decks, one short bench a block |
| model/ | the Verilog-A oscillator, the behavioural loop deck and the logic's d_cosim wrapper |
| mpclk/ | the Python package: measurements, the fit, the ngspice runner, the linear loop model and the command benches |
| signoff/ | mpclk.toml, the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review table and notes on design failures |
