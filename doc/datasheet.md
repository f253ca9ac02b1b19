# mpclk datasheet

mpclk is an eight-phase integer-N ring PLL for the shared receive clock of a quad quarter-rate serial receiver at 10 to 13 Gb/s. It multiplies a 250 MHz reference by N = 10 to 13 to 2.5 to 3.25 GHz and delivers eight phases 45 degrees apart, each driving 25 fF of lane clock spine. It is a pre-layout design on the ASAP7 predictive kit at 0.7 V (0.665 to 0.735 V), from -40 to 125 °C, with ideal resistors and capacitors that spread 20% either way across corners and 0.15 fF of wire load on every local net.

The ring is a multi-gain oscillator. A 7-bit band current and a 32-unit offset set its coarse frequency, and a fine current that vctrl steers within every band branch gives it a low fine gain. The band reference from the bias block carries a PTAT blend, and the offset branch a falling coefficient, so that the ring's drift at a fixed band and vctrl stays within ±1.7% over temperature (drift bench) and the loop can hold lock without a new band search.

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference, from a 50 ohm source with 30 ps edges |
| clk_ref | out | squared reference, the logic's clock |
| ph0 to ph7 | out | the eight phases, 45 degrees apart, rail to rail |
| band6 to band0 | in | band code |
| bias_en | in | turns the bias on |
| vc_preset | in | ties vcp and vctrl to vmid, and shorts the tail's gate filters so that the band current settles within the preset |
| cp_en | in | closes the loop (low steers the pump into its dummy) |
| pfd_rst, div_rst | in | hold the detector and the divider in reset |
| n1, n0 | in | N - 10 |
| tK_4 to tK_0 | in | duty trim code of phase K (a higher code gives a higher duty) |
| dd_sel2 to dd_sel0, dd_chop | in | duty detector phase select and input swap |
| dd_out | out | high when the selected phase's duty is above 50% (with dd_chop low) |
| early, late | out | registered detector flags for the band search and lock detection |

## Logic and registers

The logic (rtl/, top module mpclk_logic) runs on clk_ref alone and drives every logic input of the analog top. At reset release it raises bias_en and vc_preset for 48 cycles, searches the band code bit by bit from the most significant (each trial holds pfd_rst and div_rst for 4 cycles, counts 16 reference cycles and decides on the last early or late flag registered during the count), then drops vc_preset and raises cp_en. Lock is declared after 32 cycles without a flag and lost when 4 of any 16 cycles set one. Once locked it trims the duty cycle of each phase through dd_sel, dd_chop and dd_out. rtl/README.md describes the sequence, the retries and the duty calibration in full.

| port | direction | function |
|---|---|---|
| clk_ref | in | squared reference from the analog top |
| rst_n | in | asynchronous reset, active low |
| early, late, dd_out | in | detector flags and duty detector output, each through a two-flop synchroniser |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register bus |
| reg_rdata[7:0] | out | register read data |
| band[6:0], bias_en, vc_preset, cp_en, pfd_rst, div_rst | out | to the analog top's pins of the same names |
| div_n[1:0] | out | N - 10, to n1 and n0 |
| trim[39:0] | out | trim code of phase k on trim[5k+4:5k], to tk_4 to tk_0 |
| dd_sel[2:0], dd_chop | out | duty detector phase select and input swap |
| locked, cal_fail | out | lock declared, and lock not declared within 256 cycles of closing the loop |

Writes take effect on the rising edge of clk_ref with reg_we high. reg_rdata follows reg_addr without a clock. Bits not listed read 0 and ignore writes.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | DIVIDE | [1:0] n_minus_10 | read/write | 3 | N - 10, driven on div_n; a write that changes it restarts the search |
| 0x1 | CONTROL | [0] auto_relock | read/write | 1 | retry after a lock time-out (at most three times) and search again after loss of lock |
| | | [1] duty_enable | read/write | 1 | run the duty calibration after each lock |
| | | [2] restart | write 1 | 0 | restart from the preset and the band search; reads 0 |
| 0x2 | STATUS | [0] locked | read | 0 | lock declared (as the locked pin) |
| | | [1] cal_fail | read | 0 | lock not declared within 256 cycles of closing the loop (as the cal_fail pin) |
| | | [2] lost_lock | read, write 1 to clear | 0 | lock was lost since the last clear |
| | | [3] duty_done | read | 0 | the duty calibration finished after the last lock |
| | | [5:4] retries | read | 0 | retries after a time-out in this acquisition, cleared by a restart or a loss of lock |
| | | [6] loop_closed | read | 0 | cp_en |
| | | [7] searching | read | 0 | band search running |
| 0x3 | STATE | [2:0] state | read | 0 | 0 off (in reset), 1 preset, 2 search, 3 loop closed waiting for lock, 4 locked, 5 stopped with cal_fail |
| | | [3] duty_busy | read | 0 | duty calibration running |
| | | [6:4] duty_phase | read | 0 | phase under calibration (dd_sel) |
| | | [7] duty_chop | read | 0 | dd_chop |
| 0x4 | BAND | [6:0] band | read | 64 | band code on the band pins, the search's result once it ends |
| 0x5 | LOSSES | [7:0] losses | read, any write clears | 0 | losses of lock, saturating at 255 |
| 0x6 | FLAGS | [0] early, [1] late, [2] dd_out | read | 0 | inputs after the synchroniser |
| 0x7 | LOCK_TIME | [7:0] cycles | read | 0 | cycles from closing the loop to the last lock, saturating at 255 |
| 0x8 to 0xF | TRIM0 to TRIM7 | [4:0] trim | read/write | 16 | trim code of phase 0 to 7 (trim[5k+4:5k]); writes are taken while the duty calibration is idle |

A write to CONTROL sets auto_relock and duty_enable from bits 0 and 1 as well, so write them with the restart bit.

## Results

A row that is not met, or whose bench is not built yet, is listed in `signoff/pending` with its reason.

All figures in this table come from one CI run of `signoff run signoff/mpclk.toml` on a clean clone of commit 4077f8e (the sign-off run). The osc, drift, lock, loop and pfd rows are from the transistor schematic with 0.15 fF of wire load a net. The model rows are from the behavioural loop with parameters fitted to transistor runs at the same corner, and the logic rows from the logic's benches. None comes from a layout. The corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, +20%) and ff (0.735 V, -40 °C, -20%).

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| lowest frequency reached (range_low) | at most 2.5 GHz | 1.654 | 1.158 | 2.361 | osc | met |
| highest frequency reached (range_high) | at least 3.25 GHz | 5.153 | 3.509 | 7.736 | osc | met |
| least overlap of adjacent bands (band_overlap) | at least 20% | 85.7 | 77.2 | 86.0 | osc | met |
| largest rise of frequency over temperature (drift_high) | at most 2% | 1.48 | 1.54 | 1.49 | drift | met |
| largest fall of frequency over temperature (drift_low) | at least -2% | -1.30 | -1.58 | -1.53 | drift | met |
| vctrl margin holding lock over temperature (hold_lock) | at least 0 mV | 89.5 | 72.2 | 83.4 | drift | met |
| all-transistor loop settles (lock_typical) | 1 | 1 |  |  | lock | met |
| supply power at 3.25 GHz in lock (power) | at most 35 mW | 1.48 |  |  | lock | met |
| loop locks on transistors at the corner (lock_corners) | 1 | 1 | 1 | 1 | loop | met |
| model against transistors, peak deviation after a phase step (agree_peak) | at most 20% | 6.1 | 16.0 | 4.9 | loop | met |
| model against transistors, settling after a phase step (agree_settle) | at most 20% | 4.9 | 6.5 | 1.4 | loop | met |
| lock time from reset release, search included (lock_time, model) | at most 2 us | 1.29 | 1.43 | 1.19 | model | met |
| bandwidth at N = 12 (bandwidth, model) | 7.2 to 8.8 MHz | 8.15 |  |  | model | met |
| least phase margin over N = 10 to 13 (phase_margin, model) | at least 55 degrees | 65.4 | 66.8 | 63.6 | model | met |
| failed checks of the logic bench (logic_bench) | 0 | 0 |  |  | logic | met |
| outputs unknown after reset (logic_reset) | 0 | 0 |  |  | logic | met |
| detector flag window (flag_window, own row) | 25 to 60 ps | 34.5 | 47.7 | 28.2 | pfd | met |
| flags in lock (flag_false, own row) | 0 | 0 | 0 | 0 | pfd | met |
| flags missed at Tw + 10 ps (flag_missed, own row) | 0 | 0 | 0 | 0 | pfd | met |

The lock bench presets band 47 by the search's own rule, holds vc_preset for 30 ns of the top as the sequencer does, releases the divider, starts the reference from the first fb edges so that the first compared error is 100 ps (98.2 ps measured), and closes the loop at 42.8 ns with vc_preset, cp_en and pfd_rst together. The error then falls with the filter zero's slow tail. The run stopped settled at 352.8 ns, 240 ns after the close to within 5 ps of its final value, with an offset of +9.7 ps between the fb and clk_ref pins, a spread of 1.96 ps over the last 40 ns, vctrl at 313.0 mV moving -0.02 mV/us and ph0 at 3.25019 GHz. It took 40.9 CPU minutes, over the 30 minutes that a bench may take, so `signoff/mpclk.toml` triples every time-out (patience = 3) and lock-run-time stays in `signoff/pending`. Kvco over all bands is 0.70 to 1.55 GHz/V at tt, 0.49 to 0.90 at ss and 1.06 to 2.52 at ff (osc bench), and the model bench takes the phase margin at the bands that the search picks.

The model and loop rows come from the model and loop benches of the same run. The model bench fits the oscillator at the bands that the search picks for N = 10 to 13 (Kvco 1.07 to 1.33 GHz/V at tt, 0.90 to 1.02 at ss, 1.18 to 1.46 at ff), the pump (199.6, 152.4 and 268.8 uA up), the detector and the divider from short transistor runs, then runs the linear model and the behavioural loop with the logic through d_cosim from reset release. The bound of the static phase offset from the fitted leakage and mismatch is 0.24, 1.35 and 0.07 ps, against flags that start at least 32.5, 42.5 and 22.5 ps away, so the offset in lock stays far inside the window that sets a flag. The loop bench starts ten cycles of the whole transistor top in lock with fb late (count and correction sign both right at every corner) and runs a hybrid of the transistor detector, pump, filter and bias with the fitted oscillator and divider through a 100 ps phase step, against the fitted behavioural loop. Bandwidth is a row at tt only, and at ss and ff the model gives 5.90 and 9.64 MHz. The logic rows come from the Verilator bench around a behavioural plant with typical parameters and from the Icarus reset test. The phase, duty, jitter, spur and flow rows have no bench yet and stand in `signoff/pending`.

## Plots

![Tuning range by band](tuning.png)

The tuning plot shows each band's range over the vctrl window at the three corners, from the osc bench of the sign-off run (transistor schematic).

![Lock transient](lock.png)

The lock plot shows vctrl and the phase error at the detector's input pins in the whole-loop run at tt (lock bench of the sign-off run, transistor schematic). vc_preset holds vctrl at vmid until the loop closes at about 43 ns with a 100 ps error. The band preset by the search sits about 0.5% below 3.25 GHz at vmid, so vctrl rises by about 13 mV, and the error decays with the slow tail of the filter's zero. The ripple on vctrl is the pump current through R1. The plot of phase noise by source waits for the jitter bench.

Power in lock is 1.50 mW against the 13.8 mW budget of the plan. A hand run of the tail alone at tt near 3.25 GHz gave about 0.43 mA into vring, far below the ring and tail share of 4 mW, because of the 30 fF node load. Power by block has not been measured in a bench.

Both plots are written by `python -m mpclk.plots` from the sign-off run's folders (build/signoff/mpclk/spec/osc and spec/lock).

## What is not covered yet

Phase spacing under mismatch, duty after trim, random jitter, the reference spur and the logic's flow are not built yet, and their rows stand in `signoff/pending`. The logic bench's plant takes its parameters from the plan and the osc bench's typical figures, not from the fit. The datasheet figures of supply-induced jitter and area, and the margins with doubled wire loads, are not computed.
