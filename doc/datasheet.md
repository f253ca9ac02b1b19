# mpclk datasheet

mpclk is an eight-phase integer-N ring PLL for the shared receive clock of a quad quarter-rate serial receiver at 10 to 13 Gb/s. It multiplies a 250 MHz reference by N = 10 to 13 to 2.5 to 3.25 GHz and delivers eight phases 45 degrees apart, each driving 25 fF of lane clock spine. It is a pre-layout design on the ASAP7 predictive kit at 0.7 V (0.665 to 0.735 V), from -40 to 125 °C, with ideal resistors and capacitors that spread 20% either way across corners and 0.15 fF of wire load on every local net.

The ring is a multi-gain oscillator. A 7-bit band current and a 32-unit offset set its coarse frequency, and a fine current that vctrl steers within every band branch gives it a low fine gain. The band reference from the bias block carries a PTAT blend, and the offset branch a falling coefficient, so that the ring's drift at a fixed band and vctrl stays within ±2% over temperature (drift bench; -1.95% at worst, at ss) and the loop can hold lock without a new band search.

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference, from a 50 ohm source with 30 ps edges |
| clk_ref | out | squared reference, the logic's clock |
| ph0 to ph7 | out | the eight phases, 45 degrees apart, rail to rail |
| band6 to band0 | in | band code |
| bias_en | in | turns the bias on |
| vc_preset | in | ties vcp and vctrl to vmid, and shorts the tail's gate-filter resistors so that the band and offset diodes settle the filter capacitors within the preset |
| cp_en | in | closes the loop (low steers the pump into its dummy) |
| pfd_rst, div_rst | in | hold the detector and the divider in reset |
| n1, n0 | in | N - 10 |
| tK_th7n to tK_th1n | in | duty trim of phase K (6-bit code, a higher code gives a higher duty, reset code 32), thermometer cells of 8 units, active low: cell j is in when the code's top three bits are at least j |
| tK_lsb2n to tK_lsb0n | in | duty trim of phase K, binary cells of 4, 2 and 1 units, active low: lsb i is in when bit i of the code is set |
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
| trim_n[79:0] | out | decoded trim of phase k on trim_n[10k+9:10k], active low, to tk_th7n to tk_th1n and tk_lsb2n to tk_lsb0n (rtl/README.md, Trim decoder) |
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
| 0x8 to 0xF | TRIM0 to TRIM7 | [5:0] trim | read/write | 32 | trim code of phase 0 to 7 in offset binary, decoded onto trim_n[10k+9:10k]; writes are taken while the duty calibration is idle |

A write to CONTROL sets auto_relock and duty_enable from bits 0 and 1 as well, so write them with the restart bit.

### Routed logic

`make flow` (flow/run.sh) takes rtl/ through the stock OpenROAD flow with the ASAP7 cells: synthesis at the slow corner, placement, clock tree, routing and repair at both Liberty corners, then the kit's KLayout rule deck on the merged layout. The flow's own `make lvs` fails as installed and is not run, so the routed logic has no layout-against-netlist check. flow/constraint.sdc sets clk_ref to 4 ns with 50 ps of setup and 20 ps of hold uncertainty, the register bus and rst_n to 20% of the period on either side, early, late and dd_out to a 4 ns bound into their synchronisers with no hold check, 2 fF on every output, and 5% derates early and late on cells and nets. The bench then reads the routed database with the extracted parasitics, one Liberty corner at a time: slow is the kit's SS library (0.63 V, 100 °C) and fast its FF library (0.77 V, 0 °C).

Figures from the flow bench in the clean-clone CI run of commit 7f5ebb7, on the 6-bit duty logic with its trim decoder (routed layout, extracted wires):

| figure | slow | fast |
|---|---|---|
| worst setup slack | 1.662 ns | 2.026 ns |
| worst hold slack | 0.064 ns | 0.020 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| power at 250 MHz, OpenSTA's default activity | 187.7 uW | 307.5 uW |
| leakage | 3.24 uW | 0.17 uW |

The routed logic has 2,236 cells (taps and fill aside) in a core of 607.7 um2 (0.0006 mm2), against 1,886 cells and 516.8 um2 on the 5-bit logic before it. The detailed router leaves no marker and the antenna check finds nothing, but the kit's rule deck finds 173 items: 148 in the routing, most of them M4.S.5 (a parallel run under 44 nm between M4 wires on adjacent tracks, a rule that the router's LEF does not hold), and 25 inside the kit's own cells and via definitions. The bench counts them all, so flow_violations is not met and stands in `signoff/pending` (note flow-kit-deck-items).

## Results

A row that is not met, or whose bench is not built yet, is listed in `signoff/pending` with its reason.

The figures in this table come from one CI run of `signoff run signoff/mpclk.toml` on a clean clone of commit 12c5b6f (the sign-off run), except the phase_spacing, duty and power rows. The first two give the design as it is, with the 6-bit trim and the matched duty detector, from the clean-clone CI run of commit 0b0d1ab, and the duty figure at ss from `signoff sim signoff/mpclk.toml duty --corner ss` on commit 164f8e1, as the README's table does. The power row gives the design with its stronger tail diodes, from the clean-clone CI run of commit b9726c3. The osc, drift, phase, duty, jitter, spur, lock, loop and pfd rows are from the transistor schematic with 0.15 fF of wire load a net; the jitter row is an estimate from simulated sensitivities and device noise, and the spur and loop rows pair transistor blocks with the fitted oscillator where the text says so. The model rows are from the behavioural loop with parameters fitted to transistor runs at the same corner, and the logic rows from the logic's benches. The flow rows come from the flow bench's run of section Routed logic, on the routed layout of the logic; no other figure comes from a layout. The corners are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, +20%) and ff (0.735 V, -40 °C, -20%).

The osc bench of that run read band 0 at ss from a ring still starting (its first reading began at 1.8 ns), so range_low and band_overlap at ss read low. With the first reading at 3 ns they are 1.238 GHz and 83.5% (clean-clone CI run of commit 0b0d1ab, design review row 72), and the README gives the latest run's figures for every row.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| lowest frequency reached (range_low) | at most 2.5 GHz | 1.732 | 1.221 | 2.450 | osc | met |
| highest frequency reached (range_high) | at least 3.25 GHz | 5.254 | 3.667 | 7.562 | osc | met |
| least overlap of adjacent bands (band_overlap) | at least 20% | 85.5 | 76.1 | 86.6 | osc | met |
| largest rise of frequency over temperature (drift_high) | at most 2% | 0.83 | 1.53 | 0.87 | drift | met |
| largest fall of frequency over temperature (drift_low) | at least -2% | -1.80 | -1.95 | -1.64 | drift | met |
| vctrl margin holding lock over temperature (hold_lock) | at least 0 mV | 82.3 | 80.2 | 15.2 | drift | met |
| worst adjacent phase-spacing error, ten mismatch seeds (phase_spacing) | at most 1.5 ps (stretch 1.0) | 1.071 | 1.337 | 0.986 | phase | met; stretch met at ff only, in pending |
| worst duty-cycle error after trim, ten mismatch seeds (duty) | at most 1% | 0.253 | 0.219 | 0.149 | duty | met |
| random jitter 1 to 125 MHz, estimate (jitter) | at most 3.0 ps rms (stretch 2.5) | 2.07 | 2.13 | 2.04 | jitter | met |
| supply-induced jitter, 10 mV at 1 MHz (supply_jitter, own row) | at most 10 ps rms | 26.6 | 88.4 | 13.9 | jitter | missed, in pending |
| reference spur (ref_spur) | at most -32 dBc | -78.0 | -83.3 | -75.8 | spur | met |
| all-transistor loop settles (lock_typical) | 1 | 1 |  |  | lock | met |
| supply power at 3.25 GHz in lock (power) | at most 35 mW | 4.09 |  |  | lock | met |
| loop locks on transistors at the corner (lock_corners) | 1 | 1 | 1 | 1 | loop | met |
| model against transistors, peak deviation after a phase step (agree_peak) | at most 20% | 3.3 | 17.9 | 6.8 | loop | met |
| model against transistors, settling after a phase step (agree_settle) | at most 20% | 12.4 | 14.3 | 1.8 | loop | met |
| lock time from reset release, search included (lock_time, model) | at most 2 us | 1.28 | 1.43 | 1.20 | model | met |
| open-loop unity-gain frequency at N = 12; the closed-loop -3 dB bandwidth of the phase transfer is higher (bandwidth, model) | 7.2 to 8.8 MHz | 7.83 |  |  | model | met |
| least phase margin over N = 10 to 13 (phase_margin, model) | at least 55 degrees | 65.7 | 67.1 | 63.7 | model | met |
| failed checks of the logic bench (logic_bench) | 0 | 0 |  |  | logic | met |
| outputs unknown after reset (logic_reset) | 0 | 0 |  |  | logic | met |
| detector flag window (flag_window, own row) | 25 to 60 ps | 35.7 | 44.4 | 31.3 | pfd | met |
| flags in lock (flag_false, own row) | 0 | 0 | 0 | 0 | pfd | met |
| flags missed at Tw + 10 ps (flag_missed, own row) | 0 | 0 | 0 | 0 | pfd | met |
| worst setup slack of the routed logic, slow and fast, 5% derate (flow_setup) | at least 0 ns | 1.854 |  |  | flow | met |
| worst hold slack of the routed logic, slow and fast, 5% derate (flow_hold) | at least 0 ns | 0.020 |  |  | flow | met |
| routing and rule violations of the routed logic (flow_violations) | 0 | 111 |  |  | flow | missed, in pending |

The lock bench presets band 44 by the search's own rule, holds vc_preset for 30 ns of the top as the sequencer does, releases the divider, starts the reference from the first fb edges so that the first compared error is 100 ps (98.1 ps measured), and closes the loop at 42.59 ns with vc_preset, cp_en and pfd_rst together. The error then falls with the filter zero's slow tail. In the clean-clone CI run of commit b9726c3 the run stopped settled at 362.6 ns, within 5 ps of its final value 251.5 ns after the close, with an offset of +7.57 ps between the fb and clk_ref pins, a spread of 2.45 ps over the last 40 ns and ph0 at 3.25022 GHz. vctrl sat at 313.30 mV, still moving by -3.9 mV/us. The run starts from the operating point by uic, which kicks the band gate by about 3 mV (the hold run at ss shows it), and the 30 ns preset hold settles the gate and its capacitor only partly before the filter's 0.4 us takes over. The sequencer's own preset lasts about 800 ns from a settled start (section Tail and the preset). The run took 59.5 CPU minutes, over the 30 minutes that a bench may take, so `signoff/mpclk.toml` triples every time-out (patience = 3) and lock-run-time stays in `signoff/pending`. Kvco over all bands is 0.70 to 1.55 GHz/V at tt, 0.49 to 0.90 at ss and 1.06 to 2.52 at ff (osc bench), and the model bench takes the phase margin at the bands that the search picks.

The model and loop rows come from the model and loop benches of the same run. The model bench fits the oscillator at the bands that the search picks for N = 10 to 13 (Kvco 1.07 to 1.33 GHz/V at tt, 0.90 to 1.02 at ss, 1.18 to 1.46 at ff), the pump (199.6, 152.4 and 268.8 uA up), the detector and the divider from short transistor runs, then runs the linear model and the behavioural loop with the logic through d_cosim from reset release. The bound of the static phase offset from the fitted leakage and mismatch is 0.24, 1.35 and 0.07 ps, against flags that start at least 32.3, 41.1 and 27.4 ps away, so the offset in lock stays far inside the window that sets a flag. The loop bench starts ten cycles of the whole transistor top in lock with fb late (count and correction sign both right at every corner) and runs a hybrid of the transistor detector, pump, filter and bias with the fitted oscillator and divider through a 100 ps phase step, against the fitted behavioural loop. The bandwidth row is the open-loop unity-gain frequency at N = 12; the closed-loop -3 dB bandwidth of the phase transfer is higher. It is a row at tt only, and at ss and ff the model gives 5.90 and 9.64 MHz. The logic rows come from the Verilator bench around a behavioural plant generated by `make plant` from the model bench's fit at tt, with every band measured at five control voltages in the fit's own deck and from the Icarus reset test.

## Tail and the preset

The band mirror's gate is filtered by 6.8 kohm into 60 pF and the offset branch's gate by 6 kohm into 60 pF. With the diodes' own 1/gm each pole sits near 0.4 MHz, so the mirrors and the bias add little noise above it. The capacitors stay on their gates at all times. While vc_preset is high, a switch shorts each filter resistor, and the band reference's diode (600 uA from the bias into 120 fins) and the offset generator's diode (520 uA into 384 fins) settle the capacitors at their own voltages within the first preset. When vc_preset falls, the filters take over from the voltages that the gates already hold, and a half-size dummy switch on each gate takes back the charge that the opening switch leaves, so the band current does not step.

The tail bench (row tail_step_error) runs the bias and the tail from power-up with the bias disabled, through the sequencer's first preset (48 cycles and seven trials of 22) and a relock's preset (32 cycles and the trials), at bands 0, 32, 64, 96 and 127 with vring held at the ring's operating point. It passes the tail current's move after each fall of vc_preset through the linear loop at N = 13, and reads how far the current is from its settled value while the first band trial counts its flags. Figures from `signoff sim signoff/mpclk.toml tailstep` on commit c059141 (transistor schematic, 0.15 fF wire loads):

| corner | largest move after the fall | phase error through the loop, at most 10 ps | from 140 ns after the fall | off while the first trial counts |
|---|---|---|---|---|
| tt | 0.013% | 1.51 ps | 0.24 ps | 0.002% |
| ss | 0.010% | 1.04 ps | 0.32 ps | 0.265% |
| ff | 0.021% | 2.33 ps | 0.32 ps | 0.001% |
| ss, -40 °C | 0.010% | 1.15 ps | 0.34 ps | 0.029% |
| ff, 125 °C | 0.016% | 1.92 ps | 0.32 ps | 0.001% |
| ff, 125 °C, 0.665 V | 0.016% | 1.91 ps | 0.34 ps | 0.002% |
| tt, 125 °C | 0.012% | 1.41 ps | 0.23 ps | 0.002% |
| ss, passives 0.8 | 0.009% | 1.15 ps | 0.23 ps | 0.002% |
| ff, passives 1.2 | 0.016% | 2.10 ps | 0.67 ps | 0.007% |

The phase error takes Kvco as 3.25 GHz times the tail's fractional fine gain at the held vring (1.8 to 2.5 GHz/V), which is above the oscillator's own gain, so the early part of the error reads high. The tracking part does not depend on Kvco. The model's oscillator has no gate filter, and what it leaves out is the move in this table. The bench takes 1.2 to 1.4 CPU minutes a corner.

`make hold` closes the whole top on transistors from the preset on a clk_ref edge, as the sequencer closes it, and runs to 700 ns with the detector's flags replayed through the shipped synchroniser and lock detector. No row reads it. On commit 6b54393 (transistor schematic, the gate filters at 5 kohm, since raised to 6.8 and 6 kohm to keep their poles) it locked at ss (band 103, initial error 361.8 ps) 220 ns after closing and at ff and 125 °C (band 11, 388.3 ps) 228 ns after closing, and neither lost lock before 700 ns, the largest error after lock being 1.23 and 2.63 ps (108 and 109 CPU minutes).

## Phase spacing

The phase bench runs the tail, ring and eight loaded buffers at the band that the search picks for 3.25 GHz, with vctrl tuned to 3.25 GHz by a bracketed secant and the trim at its reset code 32. It puts threshold mismatch of 10 mV / sqrt(nfin) from ten fixed seeds on every device of the ring, the buffers and the divider dummies (mpclk/mismatch.py). Each run lasts five of the buffers' measured self-bias time constants plus two 8-cycle windows, and fails if a spacing still moves. The measured runs step at 205 3/8 points a cycle of the tuned frequency. On demand (`make phase-split`, not in CI), the bench repeats seeds 1 to 4 with mismatch on the ring only and on the buffers and dummies only.

Sign-off run of commit 12c5b6f (transistor schematic, 0.15 fF wire loads; that bench ran the split in the same run), in ps:

| figure | tt | ss | ff |
|---|---|---|---|
| worst of the 80 spacing errors, every device varied | 0.963 | 1.205 | 0.967 |
| sigma of the spacing errors, every device varied | 0.369 | 0.432 | 0.364 |
| sigma, ring stages only (seeds 1 to 4) | 0.180 | 0.126 | 0.225 |
| sigma, buffers and divider dummies only (seeds 1 to 4) | 0.238 | 0.285 | 0.247 |
| worst, ring only / buffers only | 0.43 / 0.67 | 0.31 / 0.81 | 0.53 / 0.64 |
| largest rising-edge shift from trim code 0 to 31 | 0.002 | 0.000 | 0.006 |

On that design the row is met at every corner, and the stretch of 1.0 ps at tt and ff. With the wires doubled, a signoff sim run at ss on commit 8a6b693 gave 1.254 ps (design review row 37). The buffers still carry most of the variance.

On the 6-bit phase buffer the figures are these, in ps. Every device varied comes from the clean-clone CI run of commit 01a6732. The split at ss comes from the bench with the split on (`MPCLK_PHASE_SPLIT=1 signoff sim signoff/mpclk.toml phase --corner ss`, the command that `make phase-split CORNER=ss` runs) on commit 12fc39c, whose circuits are those of the CI run, and it repeats the CI run's figures for every device varied. The split at tt and ff has not been run on this buffer (phase-split-corners in `signoff/pending`).

| figure | tt | ss | ff |
|---|---|---|---|
| worst of the 80 spacing errors, every device varied | 1.072 | 1.337 | 0.983 |
| sigma of the spacing errors, every device varied | 0.410 | 0.496 | 0.389 |
| sigma, ring stages only (seeds 1 to 4) | not run | 0.126 | not run |
| sigma, buffers and divider dummies only (seeds 1 to 4) | not run | 0.331 | not run |
| worst, ring only / buffers only | not run | 0.31 / 0.71 | not run |
| largest rising-edge shift from trim code 0 to 63 | 0.001 | 0.003 | 0.001 |

The row is met at every corner, the stretch of 1.0 ps at ff only. The buffers carry most of the variance at ss.

## Duty cycle after trim

Each phase buffer delays only the falling edge of its output with switched loads on its slow path, so the trim never moves the rising edges that set the phase spacing and clock the divider. The trim code is 6 bits in offset binary, reset code 32. The logic decodes its top three bits into seven equal thermometer cells of 8 units and drives its low three bits onto binary cells of 4, 2 and 1 units, all active low (section Pins). A unit is three slvt switch fins into 1.35 fF, and a higher code gives a higher duty. The output stage's pull-up (60 slvt fins) matches its pull-down, so the two output edges have the same shape and the mean level that the detector reads equals duty x vdd.

The duty detector averages each phase through two RC sections of 200 kohm and 100 fF and passes one average through a tree of switches, one level a select bit. The reference comes from a 10 kohm divider through a replica of the ladder and of the switch path, so both comparator inputs see the same source impedance. A continuous preamplifier ahead of the clocked latch keeps the latch's kick off the inputs. The logic holds select and chop for 128 reference cycles before each decision, runs a 6-bit successive approximation in each chop state, takes the mean of the two results and confirms it with one decision in each chop state (rtl/README.md).

Trim sweep of the eight nominal buffers in the ring at 3.25 GHz (`signoff sim signoff/mpclk.toml trim_range`, transistor schematic, commit ddb24d5, which the CI run's buffer equals):

| corner | code 0 | code 32 | code 63 | largest step | smallest step | mean level less duty x vdd |
|---|---|---|---|---|---|---|
| tt | 46.55% | 52.55% | 58.26% | 0.211% | 0.119% | +0.014% |
| ss | 44.95% | 50.85% | 55.66% | 0.201% | 0.128% | -0.038% |
| ff | 47.14% | 51.51% | 55.68% | 0.162% | 0.093% | +0.029% |

The trim is monotonic at every corner, in steps under the plan's 0.25%, but it is not centred on code 32, and code 0 does not reach the plan's 46% at tt and ff (trim-range-corners in `signoff/pending`). Every faster falling path that would have centred it loaded the rising path and took the phase spacing past 1.5 ps at ss (note phbuf-trim-6bit).

Duty detector alone (`signoff sim signoff/mpclk.toml dutydet`, transistor schematic, commit eca8a07, nominal and ten seeds, 0.1 mV resolution), in mV:

| corner | offset after the chop, worst | hysteresis, worst | offset before the chop, worst |
|---|---|---|---|
| tt | 0.189 | 0.025 | 6.5 |
| ss | 0.155 | 0.025 | 6.9 |
| ff | 0.183 | 0.025 | 6.4 |
| ss, -40 °C | 0.189 | 0.025 | |

The hysteresis figures are the resolution's granularity. 0.19 mV of offset is 0.027% of duty. The detector draws 31 uW at tt, settles to 0.05% within 221 ns and leaves 0.0058% of duty of ripple at 2.5 GHz (benches/dutydet_tt.sp, hand run on commit 968774f).

The duty bench measures what the calibration does, under the same ten mismatch seeds on the ring, buffers, divider dummies and detector, at 3.25 GHz. For each seed it measures every phase's duty and mean level at the thermometer codes and at the least significant units of the segments that the searches can visit, resolves each (phase, chop) threshold of the seeded detector by held bisection from both sides, replays mpclk_dutycal on those levels, and confirms the codes found in one transistor run (note duty-bench-held-bisection). A threshold or code it cannot measure fails the bench. Its transistor runs step at 1.5 ps, 205 points a cycle.

Duty bench figures from the clean-clone CI run of commit 01a6732 (transistor schematic, 0.15 fF wire loads, ten seeds, eight phases each):

| figure | tt | ss | ff |
|---|---|---|---|
| worst \|duty - 50%\| after trim, confirming runs (%) | 0.242 | 0.219 | 0.201 |
| worst \|duty - 50%\| at the mid code (%) | 2.863 | 1.253 | 1.765 |
| composed table against confirmed duty (%) | 0.013 | 0.011 | 0.050 |
| highest duty at code 0 (%) | 46.795 | 45.279 | 47.344 |
| lowest duty at code 63 (%) | 57.845 | 55.107 | 55.382 |
| largest step between composed codes (%) | 0.235 | 0.204 | 0.228 |
| detector offset, half the chop states' difference (mV) | 6.438 | 6.875 | 6.312 |
| detector hysteresis, up less down (mV) | 0.250 | 0.250 | 0.250 |
| band | 44 | 103 | 12 |
| vctrl (V) | 0.322 | 0.320 | 0.332 |
| CPU minutes | 99.241 | 93.266 | 106.812 |

Every trimmed phase lies within 0.25% of 50% at every corner, a quarter of the row. The composed tables predict the confirmed duty within 0.05%, and the detector's offset of up to 6.9 mV (about 1% of duty) is cancelled by the chop to within the trim's step.

## Random jitter and phase noise

The jitter bench estimates random jitter from simulated sensitivities and device noise; ngspice has no periodic noise analysis, and no figure here is the jitter of a noiseless transient. The ring's impulse sensitivity comes from 20 charge kicks into r0 and into vring in one deck (0.25 fC in the run of 12c5b6f, 0.125 fC since design review row 46), and each device's noise from .noise at 16 bias points of the cycle takes the difference of the sensitivities of the two nets it connects (design review row 31). The tail, band mirror, bias, pump and reference buffer come from .noise in lock (sparse solver). The fitted loop at the corner shapes each source, and the sum is integrated from 1 to 125 MHz at 3.25 GHz.

Sign-off run of commit 12c5b6f (ps rms, transistor sensitivities and device noise in the fitted loop):

| source | budget | tt | ss | ff |
|---|---|---|---|---|
| ring, thermal and flicker | 1.2 | 0.88 | 0.97 | 0.91 |
| tail, band mirror and bias | 1.2 | 1.83 | 1.84 | 1.79 |
| of which bias | | 1.55 | 1.63 | 1.28 |
| charge pump | 0.5 | 0.25 | 0.31 | 0.19 |
| filter resistors | | 0.34 | 0.36 | 0.30 |
| reference buffer into the loop | 0.5 | 0.03 | 0.03 | 0.02 |
| total, against 3.0 (stretch 2.5) | 1.9 | 2.07 | 2.13 | 2.04 |

The ring line read by kicks driven from vring into r0 is 0.88, 0.97 and 0.92 ps, and read as if vring were quiet it would be 1.44, 1.29 and 1.71 ps. The bias's reference legs now carry most of the tail line, and they are the next place to spend power on noise. The reference buffer adds 0.08, 0.12 and 0.06 ps to its own edge, against 0.3 ps. Not included: the phase buffers' and the divider's own noise, the detector's timing noise, and the reference source. The plot shows phase noise by source at tt from the same run (`make phase-noise`).

![Phase noise by source](phase_noise.png)

## Supply-induced jitter

The jitter bench takes the oscillator's supply sensitivity at 1 MHz from an .ac of the tail current into a held vring times the ring's measured MHz/uA, checks it against a transient with a 10 mV, 1 MHz ripple, and passes it through the loop's transfer at 1 MHz. Sign-off run of commit 12c5b6f (transistor schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| sensitivity at DC (MHz/V) | 1147 | 2087 | 921 |
| sensitivity at 1 MHz by .ac (MHz/V) | 928 | 1693 | 815 |
| sensitivity at 1 MHz by the ripple transient (MHz/V) | 858 | 1648 | 738 |
| sensitivity with the supply stepped (MHz/V) | 687 | 1508 | 490 |
| periodic jitter, 10 mV peak at 1 MHz (ps rms), against 10 | 26.6 | 88.4 | 13.9 |

The sensitivity against the ripple's frequency, by .ac of the tail current into a held vring times the ring's gain (jitter bench, clean-clone CI run of commit f64d489, transistor schematic; the bench's log gives it in quarter decades):

| frequency | 1 kHz | 10 kHz | 100 kHz | 316 kHz | 1 MHz | 3.16 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|---|
| tt (MHz/V) | 1217 | 1217 | 1199 | 1097 | 928 | 880 | 875 | 889 |
| ss (MHz/V) | 2125 | 2125 | 2070 | 1859 | 1693 | 1664 | 1661 | 1663 |
| ff (MHz/V) | 995 | 995 | 990 | 949 | 815 | 742 | 731 | 754 |

It falls past the 0.5 MHz pole of the tail's gate filters and levels off above 3 MHz, where the tail devices' output conductance is left. The bias's references no longer follow vdd (14.5%/V at tt against 143%/V before), so what remains is mostly the tail devices' output conductance at their low drain-source voltage. A regulated switch level that removed it was taken back for its effect on drift (design review row 35), so the row stands in `signoff/pending`.

## Reference spur

The spur bench runs the transistor reference buffer, detector, pump, filter and bias in lock at N = 13 around the fitted oscillator and divider, with the oscillator gain fitted at the corner, from the phase error at which the pump's charge a cycle is zero. It reads the control voltage's ripple at fref over eight whole periods once two successive groups of eight agree within 1 dB, and gives the sideband by narrow-band FM, 20 log10(Kvco A / (2 fref)). In the sign-off run of commit 7d8013d the spur is -77.7 dBc at tt, -80.5 at ss and -77.2 at ff (ripple 49, 46 and 47 uV at fref; static offset 3.0, 3.7 and 1.7 ps), against -32 dBc. The ripple comes from the skew between the up and dn current edges; leakage alone would give below -96 dBc. At fast, hot and low supply (ff, 125 °C, 0.665 V, hand runs) the spur is at worst -69.6 dBc at vctrl 0.15 V, and the static offset stays at least 36 ps inside the flag window (note spur-leakage-crossing).

## Area

An estimate from the devices and passives of every block (`make area`, mpclk/area.py), since ASAP7 here has no layout of these blocks and no resistor or capacitor device: each fin at 27 nm pitch by two 54 nm gate pitches, times 4 for wells, contacts and local routing; capacitors at an assumed 2 fF/um2 (a stacked-metal finger capacitor); resistors at an assumed 200 ohm/sq, 0.1 um wide at 0.2 um pitch; wire loads not counted. The routed logic adds 607.7 um2 of core on the 6-bit duty logic (signoff sim flow on the logic of commit 9543d12).

| block | instances | fins | capacitors (pF) | resistors (kohm) | area (um2) |
|---|---|---|---|---|---|
| refbuf | 1 | 22 | 0 | 0 | 0.3 |
| pfd | 1 | 719 | 0.004 | 0 | 10.4 |
| cp | 1 | 515 | 2.5 | 0 | 1256 |
| lpf | 1 | 224 | 47.9 | 6.5 | 23953 |
| bias | 1 | 1470 | 0.22 | 395 | 167 |
| vcotail | 1 | 3907 | 120 | 16.5 | 60077 |
| ring | 1 | 3840 | 0.70 | 0 | 393 |
| phbuf | 8 | 6192 | 0.79 | 400 | 508 |
| divider | 1 | 311 | 0 | 0 | 3.6 |
| divider dummies | 7 | 210 | 0 | 0 | 2.4 |
| dutydet | 1 | 196 | 2.0 | 3675 | 1370 |
| total | | | | | 87741 (0.088 mm2) |

The tail's two 60 pF gate-filter capacitors are more than two thirds of it, and the loop filter's 47 pF a quarter. Devices alone take 205 um2, capacitors 87086 um2 and resistors 449 um2. The figures come from `make area` on the blocks of commit c059141.


## Crossings of the corners

The pfd, osc, model and duty benches were also run once outside CI at the crossings of the corners: slow and cold (ss, -40 °C), fast and hot at low supply (ff, 125 °C, 0.665 V), and ss and ff with the passives crossed (0.8 and 1.2). These are hand runs by `signoff sim ... --at` on the transistor schematic after commit 315f93a with 0.15 fF wire loads (note crossings). Every figure given meets its row: flag window 31.3 to 44.4 ps, lowest frequency 1.19 to 2.29 GHz, highest 3.67 to 6.95 GHz, lock time 1.16 to 1.42 us (model), phase margin 61.6 to 63.4 degrees (model). The fitted open-loop unity-gain frequency spreads from 5.98 to 9.32 MHz (its row binds at tt). At slow and cold the model bench stopped at a false starting point of its phase-step deck, mended since (lock time 1.40 us and phase margin 62.6 degrees in the rerun), and the duty bench stops at starting points that do not solve; at fast, hot and low supply the duty bench gives 2.05% (rows crossings-* in `signoff/pending`).

## Post-layout estimate: wire loads doubled

The runs of this section are from the design before the 6-bit duty trim and the matched duty detector, and have not been repeated on them (duty-doubled in `signoff/pending`). ASAP7 has no analog layout here, so the post-layout estimate is the schematic with every wire load doubled (0.30 fF a net, analog/wire_doubled.sp, selected by `-D wires=wire_doubled -D suffix=-doubled`, so that the same locked limits apply). The 0.15 fF column is the clean-clone CI run of commit f64d489 (`make test`). The 0.30 fF column is one `make doubled` run of commit 8e2eb06, whose circuits and benches are those of f64d489 (the later commits change the runner's nodeset constants and signoff/pending only). Both are transistor schematic runs. The table is written by `python -m mpclk.margins --base ... --doubled ...` from the two runs' values.csv; the margin in brackets is the distance to the nearest limit, positive when met. The duty row reads "not run" because the sign-off tool writes no duty value for a run in which one corner gave none: at ff the duty bench's detector deck fails its operating point at both loads. Its tt and ss figures are 4.10% and 4.93% at 0.15 fF and 5.61% and 6.09% at 0.30 fF (duty bench, same runs). The logic and its routed flow do not depend on the analog wire loads.

| row | limit | corner | 0.15 fF (margin) | 0.30 fF (margin) |
|---|---|---|---|---|
| range_low | at most 2.5 GHz | tt | 1.732 (+0.768) | 1.73 (+0.77) |
| range_low | at most 2.5 GHz | ss | 1.221 (+1.28) | 1.214 (+1.29) |
| range_low | at most 2.5 GHz | ff | 2.45 (+0.0499) | 2.446 (+0.0541) |
| range_high | at least 3.25 GHz | tt | 5.254 (+2) | 5.243 (+1.99) |
| range_high | at least 3.25 GHz | ss | 3.667 (+0.417) | 3.66 (+0.41) |
| range_high | at least 3.25 GHz | ff | 7.562 (+4.31) | 7.563 (+4.31) |
| band_overlap | at least 20 % | tt | 85.46 (+65.5) | 85.46 (+65.5) |
| band_overlap | at least 20 % | ss | 76.09 (+56.1) | 73.93 (+53.9) |
| band_overlap | at least 20 % | ff | 86.63 (+66.6) | 86.53 (+66.5) |
| drift_high | at most 2 % | tt | 0.8318 (+1.17) | 0.8329 (+1.17) |
| drift_high | at most 2 % | ss | 1.527 (+0.473) | 1.527 (+0.473) |
| drift_high | at most 2 % | ff | 0.8742 (+1.13) | 0.9081 (+1.09) |
| drift_low | at least -2 % | tt | -1.801 (+0.199) | -1.8 (+0.2) |
| drift_low | at least -2 % | ss | -1.948 (+0.0524) | -1.935 (+0.0647) |
| drift_low | at least -2 % | ff | -1.642 (+0.358) | -1.639 (+0.361) |
| hold_lock | at least 0 mV | tt | 82.3 (+82.3) | 87.25 (+87.2) |
| hold_lock | at least 0 mV | ss | 80.16 (+80.2) | 73.84 (+73.8) |
| hold_lock | at least 0 mV | ff | 15.21 (+15.2) | 18.77 (+18.8) |
| phase_spacing | at most 1.5 ps | tt | 0.9634 (+0.537) | 0.9904 (+0.51) |
| phase_spacing | at most 1.5 ps | ss | 1.205 (+0.295) | 1.254 (+0.246) |
| phase_spacing | at most 1.5 ps | ff | 0.9667 (+0.533) | 0.9681 (+0.532) |
| phase_spacing_stretch (stretch) | at most 1 ps | tt | 0.9634 (+0.0366) | 0.9904 (+0.00962) |
| phase_spacing_stretch (stretch) | at most 1 ps | ss | 1.205 (-0.205) | 1.254 (-0.254) |
| phase_spacing_stretch (stretch) | at most 1 ps | ff | 0.9667 (+0.0333) | 0.9681 (+0.0319) |
| duty | at most 1 % | tt | not run | not run |
| duty | at most 1 % | ss | not run | not run |
| duty | at most 1 % | ff | not run | not run |
| jitter | at most 3 ps rms | tt | 2.075 (+0.925) | 2.083 (+0.917) |
| jitter | at most 3 ps rms | ss | 2.132 (+0.868) | 2.128 (+0.872) |
| jitter | at most 3 ps rms | ff | 2.042 (+0.958) | 2.053 (+0.947) |
| jitter_stretch (stretch) | at most 2.5 ps rms | tt | 2.075 (+0.425) | 2.083 (+0.417) |
| jitter_stretch (stretch) | at most 2.5 ps rms | ss | 2.132 (+0.368) | 2.128 (+0.372) |
| jitter_stretch (stretch) | at most 2.5 ps rms | ff | 2.042 (+0.458) | 2.053 (+0.447) |
| ref_spur | at most -32 dBc | tt | -78.03 (+46) | -76.01 (+44) |
| ref_spur | at most -32 dBc | ss | -83.34 (+51.3) | -79.66 (+47.7) |
| ref_spur | at most -32 dBc | ff | -75.84 (+43.8) | -73.35 (+41.4) |
| lock_time | at most 2 us | tt | 1.278 (+0.722) | 1.274 (+0.726) |
| lock_time | at most 2 us | ss | 1.434 (+0.566) | 1.438 (+0.562) |
| lock_time | at most 2 us | ff | 1.198 (+0.802) | 1.194 (+0.806) |
| bandwidth | at least 7.2 and at most 8.8 MHz | tt | 7.829 (+0.629) | 7.816 (+0.616) |
| phase_margin | at least 55 degrees | tt | 65.69 (+10.7) | 65.64 (+10.6) |
| phase_margin | at least 55 degrees | ss | 67.11 (+12.1) | 67.04 (+12) |
| phase_margin | at least 55 degrees | ff | 63.71 (+8.71) | 63.65 (+8.65) |
| lock_typical | at least 1 | tt | 1 (+0) | 1 (+0) |
| lock_corners | at least 1 | tt | 1 (+0) | 1 (+0) |
| lock_corners | at least 1 | ss | 1 (+0) | 1 (+0) |
| lock_corners | at least 1 | ff | 1 (+0) | 1 (+0) |
| agree_peak | at most 20 % | tt | 3.255 (+16.7) | 8.367 (+11.6) |
| agree_peak | at most 20 % | ss | 17.93 (+2.07) | 18.3 (+1.7) |
| agree_peak | at most 20 % | ff | 6.756 (+13.2) | 3.964 (+16) |
| agree_settle | at most 20 % | tt | 12.44 (+7.56) | 0.4837 (+19.5) |
| agree_settle | at most 20 % | ss | 14.29 (+5.71) | 13.28 (+6.72) |
| agree_settle | at most 20 % | ff | 1.756 (+18.2) | 9.829 (+10.2) |
| power | at most 35 mW | tt | 2.583 (+32.4) | 2.629 (+32.4) |
| logic_bench | at most 0 | tt | 0 (+0) | 0 (+0) |
| logic_reset | at most 0 | tt | 0 (+0) | 0 (+0) |
| flow_setup | at least 0 ns | tt | 1.853 (+1.85) | 1.853 (+1.85) |
| flow_hold | at least 0 ns | tt | 0.0198 (+0.0198) | 0.0198 (+0.0198) |
| flow_violations | at most 0 | tt | 111 (-111) | 111 (-111) |
| flag_window | at least 25 and at most 60 ps | tt | 35.7 (+10.7) | 37.16 (+12.2) |
| flag_window | at least 25 and at most 60 ps | ss | 44.4 (+15.6) | 47.45 (+12.5) |
| flag_window | at least 25 and at most 60 ps | ff | 31.35 (+6.35) | 28.62 (+3.62) |
| flag_false | at most 0 | tt | 0 (+0) | 0 (+0) |
| flag_false | at most 0 | ss | 0 (+0) | 0 (+0) |
| flag_false | at most 0 | ff | 0 (+0) | 0 (+0) |
| flag_missed | at most 0 | tt | 0 (+0) | 0 (+0) |
| flag_missed | at most 0 | ss | 0 (+0) | 0 (+0) |
| flag_missed | at most 0 | ff | 0 (+0) | 0 (+0) |
| supply_jitter | at most 10 ps | tt | 26.58 (-16.6) | 26.66 (-16.7) |
| supply_jitter | at most 10 ps | ss | 88.36 (-78.4) | 88.69 (-78.7) |
| supply_jitter | at most 10 ps | ff | 13.85 (-3.85) | 13.89 (-3.89) |

Doubling the wire loads moves no row across its limit. The largest moves are the spur (up to 3.7 dB, still 41 dB inside), the detector's flag window at ff (31.4 to 28.6 ps, 3.6 ps inside), phase spacing at ss (1.205 to 1.254 ps) and the duty after trim (4.10 to 5.61% at tt). The all-transistor lock run at 0.30 fF picked band 44, as at 0.15 fF, settled with an offset of -0.74 ps and drew 2.63 mW (lock bench, 63.0 CPU minutes against 57.9 at 0.15 fF). With doubled wires the trim's range moves up (code 0 no lower than 50.23% at tt and 49.65% at ss over ten seeds, against 49.71% and 48.89%) and its largest step grows to 0.67 and 0.68% (0.50 and 0.54% at 0.15 fF).

## Plots

![Tuning range by band](tuning.png)

The tuning plot shows each band's range over the vctrl window at the three corners, from the osc bench of the sign-off run of commit 7d8013d (transistor schematic).

![Lock transient](lock.png)

The lock plot shows vctrl and the phase error at the detector's input pins in the whole-loop run at tt (lock bench of the sign-off run of commit 7d8013d, transistor schematic). vc_preset holds vctrl at vmid until the loop closes at about 43 ns with a 100 ps error. The band preset by the search sits about 0.5% below 3.25 GHz at vmid, so vctrl rises by about 13 mV, and the error decays with the slow tail of the filter's zero. The ripple on vctrl is the pump current through R1. The phase noise plot above comes from the jitter bench of the sign-off run of commit 7d8013d.

Power in lock is 4.09 mW at tt against 35 mW (lock bench of the clean-clone CI run of commit b9726c3, transistor schematic, each block's supply metered over the last 40 ns): tail and ring 1.841 mW, eight phase buffers 1.738, pump 0.260, bias 0.185, duty detector 0.031, divider and its dummies 0.030, detector 0.007, reference buffer 0.001 and filter 0.000 mW. The band reference's 600 uA and the offset generator's 520 uA flow through the tail's diodes, so they count with the tail. Ring and tail draw more than the 1.5 mW of the revised plan (tail-power-budget in `signoff/pending`). The loop closed at 42.59 ns with a 98.1 ps error and settled within 5 ps 251.5 ns later, at 3.25022 GHz (59.5 CPU minutes).

The plots are written by `python -m mpclk.plots` from the sign-off run's folders (build/signoff/mpclk/spec/osc, spec/lock and spec/jitter/tt).

## What is not covered yet

Supply-induced jitter, the bias's flat leg at ss and the rule deck's items on the routed logic miss their rows; these rows stand in `signoff/pending` with their best figures and attempts. The oscillator's supply sensitivity is not designed out. The duty trim is monotonic in steps under 0.25% but not centred on code 32, and code 0 does not reach 46% at tt and ff (trim-range-corners). The duty bench took 93 to 107 CPU minutes a corner in the clean-clone CI run of commit 01a6732 against the plan's 12, and has not been run with the wire loads doubled or at the crossings on the 6-bit trim and the matched detector. The logic bench's plant is the fit at tt; its preset path, logic delay and duty average are the plan's values, its trim step is the buffer's design step of 0.19% a code, and it has no pump leakage. The crossings were run for the pfd, osc, model and duty benches (note crossings), and for the pump, the divider and the spur bench at fast, hot and low supply, on the design before the noise path was scaled by three, the bias made supply independent and the buffer's first stage widened; they have not been rerun since. Not run: any layout of the analog blocks, and a layout-against-netlist check of the routed logic (the flow's make lvs fails as installed).
