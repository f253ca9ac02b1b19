# mpclk

mpclk is an eight-phase clock generator for a quad quarter-rate serial receiver. It is an integer-N charge-pump PLL with a four-stage pseudo-differential ring oscillator, designed on the ASAP7 predictive kit at 0.7 V. It multiplies a 250 MHz reference by N = 10 to 13 to 2.5 to 3.25 GHz and delivers eight phases 45 degrees apart, each driving 25 fF of lane clock spine. The ring is a multi-gain oscillator: a 7-bit band current sits beside a small fine current, and the band reference carries a PTAT blend that cancels the ring's temperature drift, so the fine range holds lock from -40 to 125 °C without a new band search. The bias makes its reference currents and vmid from a PTAT plus CTAT sum over resistors, so they do not follow the supply, and the ring and tail are sized for noise: about 1.8 mW of ring and tail current, with the tail's mirror gates filtered by 6.8 and 6 kohm into 60 pF. The filter capacitors never leave their gates, and their diodes settle them during the preset, so the band current does not step when the loop closes.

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

The figures in this table come from the clean-clone CI run of commit 0b0d1ab (`signoff run signoff/mpclk.toml`, empty HOME, 8 cores), except the duty and dutydet rows at ss. In that run the detector's shorter decisions, since taken back, stopped the duty and dutydet benches at ss (design review row 71), so those cells, marked (sim), come from `signoff sim signoff/mpclk.toml duty --corner ss` and `... dutydet --corner ss` on commit 164f8e1, which takes that change back (duty 0.2187%, 60.2 CPU minutes; detector offset 0.1547 mV, hysteresis 0.025 mV, 8.0 CPU minutes; the same figures as the CI run of commit 01a6732). The duty and dutydet cells at tt and ff come from that run's shorter decisions; at tt the duty figure equals the one of the bench with the decisions as before (0.2535%, signoff sim on the tree that became commit af5a758), and the dutydet offsets at tt and ff equal those of the run of commit 01a6732 (0.189 and 0.183 mV), but the duty bench at ff has not been run with the decisions as before since its seeds went into workers. The tail_step_error row is newer than that run, and its cells, marked (sim), come from `signoff sim signoff/mpclk.toml tailstep` on commit c059141, whose tail and bias differ from that run's (note tail-preset-step). The osc, drift, bias, phase, duty, jitter, spur, lock, loop, pfd and tailstep rows are from the transistor schematic with 0.15 fF of wire load a net. The jitter row is an estimate from simulated sensitivities and device noise, and the spur and loop benches pair transistor blocks with the fitted oscillator. The model rows are from the behavioural loop with parameters fitted to transistor runs at the same corner, and the logic rows from the logic's benches. The flow rows come from the routed layout of the logic with its extracted wires, and none of the analog figures comes from a layout. The corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, +20%) and ff (0.735 V, -40 °C, -20%).

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| lowest frequency reached (range_low) | at most 2.5 GHz | 1.733 | 1.238 | 2.451 | osc | met |
| highest frequency reached (range_high) | at least 3.25 GHz | 5.257 | 3.667 | 7.599 | osc | met |
| least overlap of adjacent bands (band_overlap) | at least 20% | 85.5 | 83.5 | 86.6 | osc | met |
| largest rise of frequency over temperature (drift_high) | at most 2% | 0.85 | 1.53 | 0.90 | drift | met |
| largest fall of frequency over temperature (drift_low) | at least -2% | -1.80 | -1.95 | -1.67 | drift | met |
| vctrl margin holding lock over temperature (hold_lock) | at least 0 mV | 81.6 | 79.8 | 13.9 | drift | met |
| band reference's flat leg over temperature (bias_flat, own row) | at most 0.3% | 0.166 | 0.322 | 0.294 | bias | missed at ss, in pending |
| band reference's rise with temperature (bias_tempco, own row) | 830 to 1000 ppm/°C | 862 | 846 | 910 | bias | met |
| worst adjacent phase-spacing error, ten mismatch seeds (phase_spacing) | at most 1.5 ps (stretch 1.0) | 1.071 | 1.337 | 0.986 | phase | met; stretch met at ff only, in pending |
| worst duty-cycle error after trim, ten mismatch seeds (duty) | at most 1% | 0.253 | 0.219 (sim) | 0.149 | duty | met |
| duty detector's offset after the chop, ten seeds (dutydet_offset, own row) | at most 1 mV | 0.189 | 0.155 (sim) | 0.183 | dutydet | met |
| duty detector's hysteresis, ten seeds (dutydet_hysteresis, own row) | at most 0.5 mV | 0.025 | 0.025 (sim) | 0.025 | dutydet | met |
| random jitter 1 to 125 MHz, estimate (jitter) | at most 3.0 ps rms (stretch 2.5) | 2.07 | 2.13 | 2.04 | jitter | met |
| supply-induced jitter, 10 mV at 1 MHz (supply_jitter, own row) | at most 10 ps rms | 26.6 | 88.7 | 13.9 | jitter | missed, in pending |
| reference spur (ref_spur) | at most -32 dBc | -78.0 | -83.3 | -75.9 | spur | met |
| all-transistor loop settles (lock_typical) | 1 | 1 |  |  | lock | met |
| supply power at 3.25 GHz in lock (power) | at most 35 mW | 3.40 |  |  | lock | met |
| loop locks on transistors at the corner (lock_corners) | 1 | 1 | 1 | 1 | loop | met |
| model against transistors, peak deviation after a phase step (agree_peak) | at most 20% | 2.3 | 16.1 | 6.5 | loop | met |
| model against transistors, settling after a phase step (agree_settle) | at most 20% | 11.7 | 14.4 | 2.5 | loop | met |
| lock time from reset release, search included (lock_time, model) | at most 2 us | 1.29 | 1.45 | 1.20 | model | met |
| open-loop unity-gain frequency at N = 12; the closed-loop -3 dB bandwidth of the phase transfer is higher (bandwidth, model) | 7.2 to 8.8 MHz | 7.83 |  |  | model | met |
| least phase margin over N = 10 to 13 (phase_margin, model) | at least 55 degrees | 65.7 | 67.1 | 63.7 | model | met |
| failed checks of the logic bench (logic_bench) | 0 | 0 |  |  | logic | met |
| outputs unknown after reset (logic_reset) | 0 | 0 |  |  | logic | met |
| detector flag window (flag_window, own row) | 25 to 60 ps | 35.7 | 44.4 | 31.3 | pfd | met |
| flags in lock (flag_false, own row) | 0 | 0 | 0 | 0 | pfd | met |
| flags missed at Tw + 10 ps (flag_missed, own row) | 0 | 0 | 0 | 0 | pfd | met |
| tail current's move after the preset falls, through the loop (tail_step_error, own row) | at most 10 ps | 1.51 (sim) | 1.04 (sim) | 2.33 (sim) | tailstep | met |
| worst setup slack of the routed logic, slow and fast, 5% derate (flow_setup) | at least 0 ns | 1.662 |  |  | flow | met |
| worst hold slack of the routed logic, slow and fast, 5% derate (flow_hold) | at least 0 ns | 0.020 |  |  | flow | met |
| routing and rule violations of the routed logic (flow_violations) | 0 | 173 |  |  | flow | missed, in pending |

Random jitter (2.04 to 2.13 ps rms, inside the stretch row of 2.5 ps) and phase spacing (0.99 to 1.34 ps) meet their rows at every corner. Duty after trim meets its row at every corner, 0.25% at worst against 1%. The supply-induced jitter (the project's own row supply_jitter, 10 ps), the bias's flat leg at ss and the routed logic's rule deck items miss and stand in `signoff/pending` with their best figures and attempts. The drift rows are met with thin margins (-1.95% at ss, a hold margin of 14 mV at ff), and the design's own aim of 1.5% is not reached (note ring-drift-scaled). The datasheet (doc/datasheet.md) gives each bench's figures, power by block, jitter by source, the spacing split by source and the supply sensitivity against frequency, from the runs that it names.

## Run time

The CPU minutes of each bench run in the clean-clone CI run of commit 0b0d1ab, as its benches printed them (`python -m mpclk.runtime build/signoff/mpclk`, which CI prints at its end; that run stopped before printing it, so it was run by hand on the run's folder). That run took 4716 s for the specification and 273 s for the faults on 8 cores, 84.5 minutes in all, and its processes took 584.6 CPU minutes (user time). The duty bench's seeds run in four workers, three of them at nice 19 until every seed has started, so they use cores that no other run wants (design review row 69), and the lock run, whose rows come first in the locked limits, ended last, about 78 minutes in. The whole stays over the plan's 265 CPU minutes (row ci-cpu-total in `signoff/pending`), and each bench over its line has a `*-run-time` row there.

Two changes of that run were taken back after it, and CI will take longer than it did. The detector's shorter decisions stopped the duty and dutydet benches at ss, which had no figure there; with the decisions as before, the detector adds about 5 CPU minutes a corner to each of the two benches (11.3 to 13.0 for dutydet and 10.5 to 11.6 for the duty bench's detector step in the run of commit 01a6732). The planted SDC fault stopped the flow bench at a clock-period reading, which the sign-off tool did not count as caught (row 70), so the fault runs the whole flow again, 48.5 CPU minutes and about 32 minutes of wall time in the run of commit 01a6732, after every specification run has ended. The fault's flow run with the router at four threads took 19.4 minutes and 35.2 CPU minutes by hand (bash flow/run.sh on a patched copy of commit 332f02a, with four ngspice runs beside it), with the same figures as before (setup -1.1282 ns, hold -0.0911 ns, 201 violations). A whole CI run of the tree with both taken back has not been made; from these runs it would take about 105 minutes on 8 cores.

| bench | tt | ss | ff | once | sum |
|---|---|---|---|---|---|
| duty | 68.3 | no figure | 72.4 |  | 140.7 and 1 run with no figure |
| loop | 22.5 | 22.2 | 31.1 |  | 75.8 |
| lock | 75.2 |  |  |  | 75.2 |
| phase | 17.5 | 16.8 | 19.5 |  | 53.8 |
| osc | 14.7 | 16.8 | 17.7 |  | 49.3 |
| jitter | 10.7 | 10.7 | 12.3 |  | 33.7 |
| flow | 30.8 |  |  |  | 30.8 |
| drift | 6.7 | 6.8 | 8.9 |  | 22.4 |
| model | 4.9 | 5.4 | 5.4 |  | 15.6 |
| spur | 4.2 | 4.1 | 5.4 |  | 13.8 |
| dutydet | 5.3 | no figure | 5.3 |  | 10.6 and 1 run with no figure |
| pfd | 1.7 | 1.4 | 3.1 |  | 6.3 |
| logic | 0.4 |  |  |  | 0.4 |
| bias | 0.0 | 0.0 | 0.0 |  | 0.0 |
| specification, in all | | | | | 528.3 and 2 runs with no figure |
| fault cp_mirror (model tt) | | | | | 4.4 |
| fault ptat_open (bias ff, bias ss, bias tt) | | | | | 0.0 |
| fault sdc_period_ns (flow tt) | | | | | 0.0 and 1 run with no figure |
| fault search_inverted (logic tt) | | | | | 0.3 |
| faults, in all | | | | | 4.7 and 1 run with no figure |
| benches, in all | | | | | 533.0 and 3 runs with no figure |

## Release check

`signoff run signoff/mpclk.toml --release -j 4` was run on a clean clone of commit 43c6c8a, with an empty HOME, in 2 h 15 min on this 8-core machine while other runs shared it. Its last line is `SIGNOFF FAIL mpclk (not signed off)`. The spec check passed 22 of its 26 items, and the four that failed are the rows listed in `signoff/pending`: phase_spacing and duty (the ff runs of the phase and duty benches of that commit failed), jitter (3.68 to 5.52 ps rms against 3.0) and flow_violations (111 items of the kit's rule deck). The four planted faults were caught. Under `--release` an open item fails, and none of these rows has three recorded attempts yet, so mpclk is not ready for release.

## Using it

You need the tools of this machine kind on the PATH: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, OpenVAF, Verilator, Icarus Verilog, Python 3.11, OpenROAD, Yosys with read_slang, KLayout, and `signoff`, the project's sign-off command, which this project needs and does not build. `FLOW_HOME` must name the stock OpenROAD flow with its asap7 platform. `PDK_ROOT` must name the folder that holds `asap7`, because every deck and `.spiceinit` read the kit through it. Only a last line `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

These commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the Python environment and the Verilog-A model, then runs the all-transistor loop at the typical corner and prints its figures (`settled`, `power_mw` and the rest) |
| `make model-bench` | the fitted model at the typical corner: the fit, the linear loop, the cold start with the logic through d_cosim and a phase step |
| `make logic` | the logic's Verilator bench and Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow (flow/run.sh): routed, the kit's rule deck, and timing, checks, area and power at the slow and fast Liberty corners, in build/flow (about 15 CPU minutes) |
| `make plant` | the logic bench's plant, tb/plant_tt.h, from the model bench's fit at the typical corner with every band measured at five control voltages (about 29 CPU minutes) |
| `make test` | the same set-up, the unit tests (`pytest`), then `signoff run signoff/mpclk.toml` over every bench and corner |
| `make doubled` | the post-layout estimate: every bench with each wire load doubled (`-D wires=wire_doubled`, analog/wire_doubled.sp), its table in build/signoff/mpclk-doubled/spec/table.md |
| `make phase-noise` | the jitter bench at the typical corner and the plot of phase noise by source, doc/phase_noise.png |
| `make phase-split` | the phase bench at the typical corner (`CORNER=ss` or `CORNER=ff` for another, each in its own folder build/signoff/mpclk.sim.phase-split-CORNER) with the spacing spread split by source (seeds 1 to 4 with the ring's devices only, then the buffers' and divider dummies' only), printed in its log; CI's phase bench does not run the split |
| `make area` | the area estimate of the analog blocks from their devices and passives |
| `make hold` | the all-transistor loop closed from the preset on a clk_ref edge as the sequencer closes it, at the typical corner (`CORNER=ss` for another), run to 700 ns with the detector's flags replayed through the shipped synchroniser and lock detector in Icarus; no row reads it, and it took 108 to 112 CPU minutes a run at ss and at ff with 125 °C |

The commands were checked on a clean clone of commit 53473af with an empty HOME: `make logic`, `make area`, `make decks`, `make model-bench` and `make flow` ran through. `make phase-noise` stopped after its bench, because `signoff sim` exits non-zero while the jitter row is missed; commit a75a760 lets the plot step run after it, and that step was run by hand on the clone's jitter run. `make lock`, `make plant` and `make doubled` were not run in that check (40, 29 and several hundred CPU minutes), and `make test` is what CI runs.

`.ci/run` calls `make test`, then prints the CPU minutes of each bench run, its wall time and the CPU time of everything it ran. On a clean clone of commit 0b0d1ab with an empty HOME it ran from 22:55 to 00:19 UTC (84.5 minutes) on 8 cores, and its last line was `SIGNOFF FAIL`: the duty and dutydet benches stopped at ss, and the SDC fault was not counted as caught (design review rows 70 and 71, both taken back since). Every other row was met or is in `signoff/pending`. `make decks` runs every block deck under benches/ once and keeps the logs in build/decks. The behavioural loop runs by hand with `python -m mpclk.behave --n 13`, and model/README.md describes it.

Each design failure met on the way is kept as a short note under doc/notes/, and the design review, with the test or run that covers each finding, is doc/design_review.rst. The datasheet is doc/datasheet.md, and the logic is described in rtl/README.md.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one SPICE subcircuit a file, and the parents ring.sp, divider.sp and mpclk.sp |
| rtl/, tb/ | the logic in SystemVerilog, its Verilator bench with the loop's plant, and the Icarus reset test |
| benches/ | plain ngspice decks, one short bench a block |
| model/ | the Verilog-A oscillator, the behavioural loop deck and the logic's d_cosim wrapper |
| mpclk/ | the Python package: measurements, the fit, the ngspice runner, the linear loop model and the command benches |
| flow/ | the logic's OpenROAD flow script, its settings and constraints, and the timing report |
| signoff/ | mpclk.toml, the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review table and notes on design failures |
