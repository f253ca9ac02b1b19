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

## Plots

![Tuning range by band](tuning.png)

The tuning plot shows each band's range over the vctrl window at the three corners, from the osc bench of the sign-off run (transistor schematic).

![Lock transient](lock.png)

The lock plot shows vctrl and the phase error at the detector's input pins in the whole-loop run at tt (lock bench of the sign-off run, transistor schematic). The loop's oscillator runs slower than in the search's smaller deck, so the phase error first grows from 100 ps to about 235 ps while vctrl rises, then settles. The ripple on vctrl is the pump current through R1, and vctrl still falls slowly at the end of the run. The plot of phase noise by source waits for the jitter bench.

Power in lock is 1.50 mW against the 13.8 mW budget of the plan. A hand run of the tail alone at tt near 3.25 GHz gave about 0.43 mA into vring, far below the ring and tail share of 4 mW, because of the 30 fF node load. Power by block has not been measured in a bench.

Both plots are written by `python -m mpclk.plots` from the sign-off run's folders (build/signoff/mpclk/spec/osc and spec/lock).

## What is not covered yet

Phase spacing under mismatch, duty after trim, random jitter, the reference spur, lock time with the band search, the fitted model and its agreement with the transistors, the loop at the slow and fast corners, the logic and its flow are not built yet. The datasheet figures of supply-induced jitter and area, and the margins with doubled wire loads, are not computed.
