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

RESULTS_TABLE

## Using it

You need the tools of this machine kind on the PATH: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, OpenVAF, Python 3.11, and `signoff`, the project's sign-off command. Only a last line `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the Python environment and the Verilog-A model, then runs the all-transistor loop at the typical corner and prints its figures (`settled`, `power_mw` and the rest) |
| `make test` | the same set-up, the unit tests (`pytest`), then `signoff run signoff/mpclk.toml` over every bench and corner |

`.ci/run` calls `make test`.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one SPICE subcircuit a file, and the parents ring.sp, divider.sp and mpclk.sp |
| benches/ | plain ngspice decks, one short bench a block at the typical corner |
| model/ | the Verilog-A oscillator and the behavioural loop deck |
| mpclk/ | the Python package: measurements, the ngspice runner, the linear loop model and the command benches |
| signoff/ | mpclk.toml, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ and tests/faults/ |
| doc/ | the datasheet, the design review table and notes on design failures |
