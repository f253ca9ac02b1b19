Design review
=============

The plan was reviewed before design work, from the requirements and the plan alone, and a second review of the same kind followed. Each finding below comes with a concrete failing case. The table keeps the failing case, its severity, the fix that the design carries and the test or run that covers it. A case whose test is not built yet says so, and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first filter (C2 = 1.4 pF, C3 = 0.4 pF) with the 2 ns detector delay gave 47.9 degrees of phase margin at ss, N = 10, with R and C both 20% high. Kvco had no upper bound.
     - high
     - C2 = 0.7 pF and C3 = 0.2 pF. Icp is V/R from an ideal resistor, so Icp R1 stays constant. Kvco is bounded to 0.9 to 1.5 GHz/V. The worst case is then 59.7 degrees (57.5 with a 300 MHz vring pole).
     - The linear loop model (``mpclk/loop.py``, ``tests/test_loop.py``) reproduces these margins. The model bench's ``pm_deg`` at every corner is not built yet (pending).
   * - 2
     - The late flag sampled up 100 ps after the ref edge, but in lock up stays high for the reset pulse plus clock-to-output. At ss every cycle set a flag, so lock was never declared.
     - high
     - late registers (up and not dn) Tw = 40 ps after the ref edge, early registers (dn and not up) Tw after the fb edge.
     - The pfd bench at every corner, with the rows ``flag_window``, ``flag_false`` and ``flag_missed`` of ``signoff/mpclk.toml``.
   * - 3
     - The full-timing duty replay, a 30-minute transistor refit and 384 oscillator transients took CI over its time on 2 cores.
     - high
     - Short per-code runs, runs started in lock by ``.ic``, temperature only on the bands the search picks, and a CPU table near 205 CPU minutes.
     - Every command bench prints ``cpu_min``, and the CI log records the wall time.
   * - 4
     - The binary search ends on the highest code that reads slow, so the residual is one-sided and biased by the divider's start offset. At 3.25 GHz warming from -40 to 125 C needed vctrl = 0.509 V.
     - high
     - A 7-bit band code with at most 1.5% a step, vmid at 0.30 V, and the budget taken one-sided.
     - The drift bench's ``hold_margin_mv`` (row ``hold_lock``) at every corner, with bands chosen by the search's own rule.
   * - 5
     - vc_preset rose 16 ns before the first count with 58.6 pF to charge, and the first trial saw vctrl 250 mV low.
     - high
     - vc_preset rises with bias_en, and the preset path is at most 500 ohm, so the filter settles to 5 mV within 128 ns.
     - ``benches/preset_ss.sp``, a bias and filter run at ss from bias_en to the first count.
   * - 6
     - A search that ends at code 0 or 127 set cal_fail although the fine range still reached the target.
     - high
     - The loop is closed at the end codes too. cal_fail follows only a lock timeout, with at most three retries under auto_relock.
     - The logic bench (bench ``logic``, row ``logic_bench``, around the behavioural plant of ``tb/``): a 1.710 GHz target at N = 10 ends at code 0 and locks, and a 5.020 GHz target at N = 13 ends at code 127 and locks. A 5.40 GHz target sets cal_fail 256 cycles after the loop closes, retries three times under auto_relock (a 32-cycle preset and a search each) and stops. Without auto_relock it stops at once.
   * - 7
     - A practical vring capacitor filters nothing from 8 to 125 MHz, and a band mirror of ratio M adds M times the tail device's noise.
     - medium
     - The band mirror's gate is filtered below 1 MHz and its branches switch at their drains. The tail line of the jitter budget is (1 + M) 4kT gamma gm plus flicker.
     - The jitter bench (bench ``jitter``, row ``jitter``) prints the tail line at every corner as ``jitter.tail_ps`` (all noise current into vring through the measured frequency per tail current, through the loop) and ``jitter.bias_ps``, with each device's share in its log. In the sign-off run of commit 7d8013d (transistor schematic) the tail line is 3.44 ps (tt), 2.98 (ss) and 4.71 (ff) against 0.8 in the budget. In ``signoff sim`` runs with the resized buffer of the phase attempt, the 150 kohm gate-filter resistors gave 2.4, 1.6 and 3.9 ps of it, and the unfiltered fine path 2.2, 2.3 and 2.0 (note jitter-tail-noise), so the row stands in ``signoff/pending``. A 20 pF gate capacitor cut the tail line at ff to 2.4 ps but made the tail miss its preset at ss (note jitter-tail-gate-capacitor).
   * - 8
     - With weak cross-coupling, outp = outn alternating from stage to stage is a DC solution of the ring, so it can power up stuck.
     - medium
     - The ring must oscillate from any state. The keepers are two thirds of the main inverters, so the latched pattern regenerates apart.
     - ``benches/ring_start.sp`` at tt, ring, tail and bias from the latched state (starts at the top and bottom bands, 4.90 and 1.78 GHz) and from power-up. From power-up the ring starts once the tail's filters are shorted during preset (finding 10): its third rising edge comes 33.4 ns into the 40 ns run.
   * - 9
     - A trim that moves the rising edge of ph0 moves the divider's clock edge.
     - medium
     - The trim moves only the falling edge.
     - The phase bench runs ring and buffers at 3.25 GHz with every trim code at 0 and at 31 and prints the largest move of any rising-edge spacing (``phase.trim_shift_ps``): 0.039 ps at tt and 0.053 at ss with settled runs in the sign-off run of commit d91e484, and 0.008 ps at ff in a hand run (transistor schematic, note phase-bench-settling); the sign-off run of commit 7d8013d, read before the buffers settled, gave 0.14 and 0.19 ps. ``benches/trim_edges.sp`` is the earlier hand check.

Second review
-------------

These cases were found by reading the plan, without simulation. Each stands here with what the design does about it so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The band mirror's gate filter (time constant at least 159 ns) is still charging when the first band decision is taken 272 ns after reset, so the first trial reads slow with band current tens of percent low.
     - high
     - vcotail has an input preset, driven by vc_preset. While it is high, an nmos switch shorts each gate filter's resistor (Rgate and Rctatgate), and each diode settles its filter capacitor, which stays on the gate. When vc_preset falls after the last search bit, the filters take over, and the tail current moves by at most 0.021% (ff).
     - The tail bench (row ``tail_step_error``) from a disabled bias at tt, ss and ff: the current is at most 0.26% off (ss, band 0) while the first band trial counts, and its move when vc_preset falls gives at most 2.3 ps through the loop (signoff sim tailstep on commit c059141). Without the switches, ``benches/tail_start.sp`` had the tail 82% (ss) to 86% (tt) low at 210 ns.
   * - 11
     - Writing N after the search has locked leaves the ring in the wrong band. Loss of lock is flagged, but no new search starts.
     - high
     - A write that changes N must clear lock and restart the sequencer from preset and band search.
     - The logic bench locks at N = 10, then writes N = 13. The write clears locked, raises vc_preset and opens the loop on its own edge, the search starts 32 cycles later and the loop relocks at N = 13. A write of the same N leaves lock alone. In a hand run with a logic whose N write did not restart, this case failed 4 checks.
   * - 12
     - A slow trial band whose phase has slipped by whole reference cycles can read as not slow, because the late edge falls in the detector's reset and neither flag is set.
     - high
     - Each bit is decided on the last flag set during the count, not on the final sample alone.
     - The logic bench's two slip cases lead into a first trial that lags by one and by two reference periods, with late flags and no flag at the last comparison. Both keep the bit and lock. In every case each band bit is checked against the last flag fed to the logic during its count. In a hand run with the decision taken on the final sample alone, 12 checks failed, both slip cases among them.
   * - 13
     - 2 uA of pump leakage gives a static phase offset of 40 ps at tt and 48 ps at ss, so a flag is set every cycle and lock is never declared.
     - medium
     - The static phase offset in lock is limited to 20 ps over the vctrl window, fast and hot included, so pump leakage must stay under 1 uA at tt.
     - ``benches/cp_tt.sp`` prints the leakage into vcp with both switches off. It is 0.11 nA at tt, and at most 19 nA (0.36 ps of offset) in the hand runs at ss, ff and fast and hot at both supplies. The model bench fits the leakage and the up and down mismatch over the vctrl window at each corner and prints the bound of the static offset that they give (``model.offset_ps``) against the fitted flag thresholds (``model.flag_margin_ps``): 0.24 ps against flags from 32.5 ps at tt (``signoff sim`` run of the model bench at tt, schematic blocks with the fitted model).

Review of the sign-off runs
---------------------------

These cases were found by reading the waveforms and figures of a clean-clone sign-off run. Each was then checked by the run or bench named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The lock bench started the top by uic with vc_preset low. The transistors do not take their charges from .ic, so the start jolted the tail's filtered gates by 1.5 and 0.9 mV, which relaxed over 320 ns. The loop tracked the 1%/us drift with a -19.5 ps error and ran to 480 ns.
     - medium
     - The lock bench holds vc_preset for 30 ns as the sequencer does, places the reference from the first fb edges within the same run, and drops vc_preset, raises cp_en and releases the detector together.
     - Core deck at band 47 with vctrl held, 600 ns with vc_preset low against 200 ns with it high (note on the lock run's slow start). Lock bench at tt (``signoff sim``, transistor schematic): vctrl flat (-0.02 mV/us over the last 40 ns), error falling from 98.2 ps to 9.7 ps. ``tests/test_slots.py`` replays the closing lines.
   * - 15
     - The search's deck, the osc bench and the drift bench lacked the top's wire loads on the ring nodes and read 0.32 to 0.39% fast against the top at band 47.
     - medium
     - The three decks take the top's own wire loads from ``analog/mpclk.sp`` (``wire_loads``), and fail on a net that the top does not declare.
     - Top against core at band 47 and vmid, tt: 3.2340 GHz against 3.2347 (search reading) and 3.2344 (drift slot). ``tests/test_slots.py`` checks every ring wire in the search's deck.
   * - 16
     - The all-transistor lock run took 50 to 60 CPU minutes against the 30 that a bench may take.
     - medium
     - One transient without the probe run, closed from the preset, checked every 10 ns from 150 ns after the close and stopped once settled: 42.0 CPU minutes at tt in a ``signoff sim`` run and 40.9 in the clean-clone sign-off run of commit 4077f8e.
     - The lock bench's cpu_min at tt. The loop's own settling from band 47's 0.49% error keeps it over 30 minutes (pending, lock-run-time).
   * - 17
     - The osc bench gives Kvco of 0.44 to 0.88 GHz/V at ss and 1.05 to 2.52 at ff over all bands, outside the 0.9 to 1.5 GHz/V that finding 1's margin assumed.
     - high
     - The margin is taken at the gain of the band that the search picks for each N at each corner, with the fitted pump current and the detector and divider delays. The pump reference was trimmed from 16 to 15 fins, so Icp is 200 uA at tt and the bandwidth sits near the middle of its row.
     - The model bench at every corner (rows ``bandwidth`` and ``phase_margin``). In the sign-off run (fitted model of the transistor schematic) the picked bands have Kvco 1.07 to 1.33 GHz/V at tt, 0.90 to 1.02 at ss and 1.18 to 1.46 at ff, and the least margin is 65.4 degrees at tt, 66.8 at ss and 63.6 at ff. Bandwidth at N = 12 and tt is 8.15 MHz.
   * - 18
     - The benches under ``benches/`` and ``.spiceinit`` included the kit by an absolute path, so they broke where the kit sits elsewhere.
     - low
     - Every deck and ``.spiceinit`` include the kit through ``$PDK_ROOT``, which ngspice expands. ``make kit`` and ``.ci/run`` fail plainly when it is unset.
     - ``make decks`` with the kit behind a link elsewhere, and with ``PDK_ROOT`` unset (ngspice stops with an error).

   * - 19
     - The whole loop on transistors takes 40 to 60 CPU minutes at tt, so it cannot settle at ss and ff within a bench's 30 minutes.
     - high
     - At every corner two runs stand in for it. The hybrid run (transistor reference buffer, detector, pump, filter and bias with the fitted oscillator and XSPICE divider) is started in lock by .ic with a 100 ps phase error and must settle. Ten reference cycles of the whole top are started in lock with fb 40 ps late and must show a divide count of 13 and a pump charge and vctrl change that cut the error.
     - The loop bench at tt, ss and ff (row ``lock_corners``).

Review of the post-layout estimate and the new benches
------------------------------------------------------

These cases were found by the phase, duty, jitter and spur benches and by the runs with every wire load doubled (``-D wires=wire_doubled``, the post-layout estimate).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - With the wire loads doubled, the detector's flag window grew from 34.5 to 49.7 ps at tt and to 69.1 ps at ss, past the 60 ps row and the 50 ps test offset, and four flags were missed. The ten minimum inverters that delay the sampling edge carried 0.15 fF of wire on 0.45 fF of their own load.
     - high
     - Two 4-fin inverters into 40 fins of gate load each, then two 4-fin inverters that sharpen the edge, so the wire is a few percent of each node's load (note pfd-flag-delay-wire-load).
     - pfd bench at tt, ss and ff with 0.15 and 0.30 fF (``signoff sim``, transistor schematic): window 35.7, 44.4 and 31.3 ps, and 37.2, 47.5 and 28.2 ps doubled, with no false or missed flag.
   * - 21
     - One phase buffer's rising edge spreads by 0.64 ps one sigma under threshold mismatch, against 0.25 ps of the spacing budget, because its 2-fin first stage switches on the ring's slow slope.
     - high
     - Not fixed. A 16-fin first stage (12 fF coupling, 50 kohm bias, the rising-edge devices after it doubled, the ring's node capacitors at 27 fF) met the row at every corner, but moved the drift at ff to -2.23% and Kvco up by 7%, and was taken back (note phbuf-first-stage-mismatch).
     - The phase bench at every corner (row ``phase_spacing``, in ``signoff/pending``), ten seeds of 10 mV / sqrt(nfin) on every device of the ring, buffers and divider dummies.
   * - 22
     - The oscillator's frequency moves 2.1 to 3.4 GHz/V with the supply at fixed band and vctrl, so 10 mV of ripple at 1 MHz gives 34 to 164 ps rms of periodic jitter (jitter bench, sign-off run of commit 7d8013d). The bias's reference currents and vmid follow the supply by design.
     - high
     - The bias's references and vmid are supply independent (finding 36); a rejection stage on the tail is not in the design (finding 35).
     - The jitter bench prints ``jitter.supply_mhz_per_v`` at 1 MHz and ``jitter.supply_ps`` at every corner (finding 32); the row ``supply_jitter`` stands in ``signoff/pending``.

   * - 23
     - The duty detector's reference (500 kohm, 100 fF) and averages (400 kohm) take a net kick charge that depends on the comparator's decision, so in a 128-cycle trial the threshold moves with the previous decisions: 6.4 mV of hysteresis (0.9% duty) centred 10 mV from zero at tt, seed 3, the same in both chop states, so the chop does not cancel it.
     - high
     - Built later as a matched reference and a preamplifier (row 55). Before it: a tenfold lower source impedance for the reference and the averages' second section, or inputs isolated from the latch's kick, were proposed (note dutydet-reference-kick).
     - Hand runs of the duty bench's detector deck with one phase and chop held (tt, seed 3); the duty bench prints detector_residual_max_pct and detector_unresolved. It stood in ``signoff/pending`` (dutydet-kick) until row 55.
   * - 24
     - mpclk_dutycal formed the mean of its two chop results in a six-bit sum, so two results of 31 gave code 0 instead of 31: a phase whose duty lies low past the trim's reach got the far end of the trim.
     - medium
     - The sum is formed at seven bits and the cap at 31 stays (note dutycal-mean-wrap).
     - ``tests/test_duty.py`` runs ``mpclk_dutycal`` in Icarus (``tests/cases/duty_search_tb.sv``) against the duty bench's replay, with a case whose crossing lies past code 31 at every phase; ``mean_code(31, 31)`` is 31. The logic bench passes (0 failures of 274 checks).
   * - 25
     - The phase buffer's trim sits above 50%: code 16 gives 53 to 54% and code 0 no lower than 48.5% at any corner. The carry steps reach 0.39 to 0.53% (0.68% with doubled wires), and the step changes 1.6 times from ff to ss.
     - high
     - Replaced by the 6-bit thermometer and binary trim of row 56. The proposal here was to shift the falling edge about 13 ps earlier so code 16 gives 50%, trim bit 4's and bit 3's capacitors by about 5 and 4%, and add a sixth bit of about 0.2% at ss (note phbuf-trim-range-tt).
     - The duty bench at tt and its full mode at tt, ss, ff and doubled wires (figures from the resized buffer of the phase attempt). Listed in ``signoff/pending`` (trim-range-corners).

   * - 26
     - The loop bench's hybrid put a reference edge one period before the first fb edge. At ss it reached clk_ref at 1.548 ns, 28 ps after pfd_rst's release ends (1.52 ns). At the detector's flip-flops it came 52 ps (tt), 55 ps (ss) and 48 ps (ff) before their clear lifted, so only the clear's delay kept it out. With the reference 0 to 10 ps from fb (the spur bench's start) it lands 60 to 80 ps after the release at tt, up stays high for 4 ns and the time step collapses.
     - medium
     - Fixed. The loop and spur benches build their reference through mpclk.benches.loop.hybrid_edges, which places no edge before the one paired with the first fb edge, as the logic does when it releases pfd_rst on a reference edge. It refuses a first edge less than 1 ns after the release. The first edge now reaches clk_ref 3.93 to 3.94 ns after the clear lifts (note hybrid-first-reference-edge).
     - The loop bench at tt, ss and ff, at 0.15 and 0.30 fF, after the fix, and hand reruns to 7 ns of the hybrid decks with the detector's clear saved, before and after. The spur bench at tt gave unchanged decks and figures.

   * - 27
     - The phase and duty benches measured the phase buffer as it is before its self-bias settled. The phase bench's mismatched decks found an operating point with the ring latched (the two outputs of each stage alike, alternating from stage to stage), so the ring's start put steps of 90 to 150 mV, opposite in sign, on the even and odd buffers' inputs, which the 2 Mohm bias removes with a time constant of about 1.8 ns (tt) to 2.7 ns (ss); in seed 2 at tt the alternate spacing errors fell from 20 ps at 1.4 ns to 3.6 ps at 5.7 ns. The duty bench's code 16 reads 0.45 to 1.16% apart at the first and last slot of its trim run.
     - high
     - The phase bench holds the ring at its running level while each operating point is found, starts every deck from the nominal operating point at its trim code, runs each seed for 36 cycles, and fails a run whose spacing errors over the last 8 cycles moved by more than 0.1 ps from the 8 before (note phase-bench-settling). The duty bench was rebuilt later (row 54).
     - The phase bench prints phase.settle_move_max_ps: 0.042 and 0.075 ps at tt and ss in the sign-off run of commit d91e484 (transistor schematic), where its ff run failed at a tuning point, and 0.071 ps at ff in a hand run. Seed 6 at tt and ss and seed 2 at ff were read four cycles at a time. It stood in ``signoff/pending`` (duty-bench-settling) until row 54.

   * - 28
     - The kit's KLayout rule deck finds 111 items on the routed logic, where the detailed router reports none: 85 in the routing (62 of them M4.S.5, a parallel run under 44 nm of two M4 wires on adjacent tracks, which the platform's LEF rules do not hold) and 26 inside the kit's own cells and via definitions (TIEHIx1, DFFASRHQNx1, AO211x2).
     - medium
     - Not fixed yet: the missing rules as router constraints or blockages at M4 wire ends, and cells free of the deck's items (note flow-kit-deck-items).
     - The flow bench counts every item of the deck in ``flow.violations`` beside the router's markers, the antenna check and the slew, capacitance and fanout checks at slow and fast. Listed in ``signoff/pending`` (mpclk:spec:flow_violations).
   * - 29
     - The detector's flag window is centred at 35.7 ps at tt, not at the plan's Tw = 40 ps. A window of 40 ps at tt grows to about 50 ps at ss with the wire loads doubled, the offset at which flag_missed expects a flag.
     - low
     - Kept as designed: 35.7, 44.4 and 31.3 ps at tt, ss and ff (37.2, 47.5 and 28.2 ps with doubled wires) sit inside the 25 to 60 ps row, under the 50 ps test offset and above the up and dn skew in lock.
     - pfd bench at every corner at 0.15 and 0.30 fF, and at the four crossings of note crossings (31.3 to 44.4 ps), with no false or missed flag.

   * - 30
     - At ss and -40 °C the model bench's phase-step deck started from a false operating point: the filter's preset inverter output sat 50 mV above its input with an unphysical current from vdd, the PMOS preset switches stayed half on (about 330 ohm to vmid), and the fitted loop settled 117 ps late, so the bench stopped.
     - medium
     - model/held.sp gives the node a nodeset at its level while preset is held high (note crossings).
     - The model bench at ss and -40 °C after the mend (lock_time 1.402 us, phase margin 62.6 degrees) and at tt (figures unchanged).

Review of the revision for noise, matching and supply
------------------------------------------------------

The revision scales the noise path by three, rebuilds the tail's gate filters and the bias's references, and widens the phase buffer's first stage. It was reviewed as the plan was, and the benches that read jitter and spacing were repaired before the design changed. Figures named "signoff sim" come from ``signoff sim signoff/mpclk.toml BENCH --corner C`` on the transistor schematic with 0.15 fF wire loads, at the commit named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - The jitter bench held vring during the ring's .noise and gave every device at r0 the sensitivity of r0. vring is not quiet: kicks into it move the phase by +0.028 rad/fC, and the pmos devices carry their noise between vring and r0, where the two nearly cancel. The ring line was 2.26 ps at tt where 1.40 ps is right.
     - high
     - Each noise generator takes the difference of the kick sensitivities of the two nets its charge enters and leaves, all measured in the same deck at the same kick times, with the terminals read from the netlist. A net without a measured sensitivity stops the bench (note jitter-ring-vring-sensitivity).
     - Known-answer tests in ``tests/test_jitter.py`` (a source between two nets of unequal sensitivity in both orders, a net with none). Kicks driven from vring into r0 give the ring line a second way (1.41 against 1.40 ps, signoff sim jitter at tt on commit 48fb1dd).
   * - 32
     - The supply-induced jitter used the sensitivity at DC (2.83 GHz/V at tt) for ripple at 1 MHz, above the 0.5 MHz pole of the mirror gate filters, so it read about twice too high.
     - medium
     - The bench takes the sensitivity at 1 MHz by .ac of the tail current into a held vring times the ring's measured MHz/uA, checks it against a transient with a 1 MHz ripple (the bench fails beyond 25% apart), prints it from 1 kHz to 100 MHz, and holds the result to the project's own row ``supply_jitter`` (note jitter-supply-at-ripple).
     - On commit 48fb1dd at tt: 1438 MHz/V by .ac against 1296 MHz/V by the ripple transient. The row is printed at every corner and stands in ``signoff/pending`` (finding 35).
   * - 33
     - The phase bench gave no figure at ff: its first tuning run's operating point failed, and its secant step on vctrl was unbounded, so a retry left the control range.
     - high
     - Operating points without a guess are found with a 1 Gohm shunt and then used as nodesets for the unshunted run. The secant is bounded by the window and by a bracket, with bisection when it leaves or stalls. The runs last five measured self-bias time constants plus the two read windows, and a run fails when more than 0.02 ps is still to come (note phase-bench-ff-operating-point).
     - Known-answer tests in ``tests/test_phase.py``. signoff sim phase on commit 8a6b693: 0.977 ps (tt), 1.205 ps (ss) and 0.967 ps (ff, the worst of the ten seeds in its log; that run was stopped during its split).
   * - 34
     - The spacing budget could not be checked against the design, since the bench gave no split by source.
     - low
     - The bench repeats seeds 1 to 4 with mismatch on the ring stages only and on the buffers and divider dummies only, and prints the sigma and the worst of each.
     - On demand, ``make phase-split CORNER=C``. The datasheet gives the split at tt, ss and ff from the sign-off run of commit 12c5b6f on the buffer before the 6-bit trim, and at ss on the 6-bit buffer (commit 12fc39c); tt and ff on that buffer have not been run (row 63).
   * - 35
     - R1: with an ideal supply-independent reference the tail's output conductance still gives 0.53 GHz/V at tt and 1.35 GHz/V at ss, or 13.7 and 62 ps against 10 ps.
     - high
     - The bias's references are now supply independent (finding 36). A regulated switch level on the tail (each band switch a cascode whose gate a loop holds) met 0.3 GHz/V at every corner at k = 1, but its set point is a gate-source voltage that falls with temperature, so at k = 3 drift_low went to -3.8% (tt) to -4.3% (ss). It was taken back (note tail-supply-rejection). No rejection stage is in the design.
     - signoff sim jitter on commit 8a6b693: 0.93, 1.69 and 0.82 GHz/V at 1 MHz, 26.6, 88.4 and 13.9 ps at tt, ss and ff against 10 ps. ``supply_jitter`` stands in ``signoff/pending``.
   * - 36
     - R2: a flat leg taken from the PTAT core moves +34% and -22% over temperature, and a gate-source voltage over R -9% and +5.5%; drift_low at ss and the loop gain would follow.
     - high
     - The flat leg is a PTAT plus a CTAT current summed in a cascoded mirror and turned into two voltages over ideal resistors. iref_cp and the band's flat part are those voltages over their own resistors, so Icp R1 stays constant. The band's PTAT share is 26%, and the tail's offset branch was retuned to 65 uA for its coefficient (note bias-supply-independent).
     - benches/bias_tt.sp, bias_ss.sp and bias_ff.sp by hand: the flat part spreads 0.16, 0.29 and 0.26% from -40 to 125 C. The drift and model rows at every corner in the sign-off run.
   * - 37
     - R3: 0.30 ps a buffer gives a worst of 80 spacings near 1.46 ps at ss and 1.51 to 1.54 ps with doubled wires, against 1.5 ps.
     - medium
     - The buffer's first stage has 16 fins behind 12 fF with a 50 kohm self-bias, and its rising-edge stages are doubled. The ring is three times as large, so its own mismatch falls too.
     - signoff sim phase at ss with the wires doubled (``-D wires=wire_doubled``) on commit 8a6b693: 1.254 ps. At 0.15 fF: 1.205 ps.

Review of the benches' run time
-------------------------------

The clean-clone CI run of e122240 took 107.6 minutes and 436.7 CPU minutes, against CI's 120 minutes and a plan of about 265. Each bench was cut by the rows below, and each was timed at tt before and after, side by side on the same shared machine, because the CPU time of the same work moved by up to 38% with the machine's load. Most cuts left every check as it was. Two changed what is covered, in the plan's terms: the phase bench's split of the spacing spread by source left the sign-off run for an on-demand target run at tt only (row 42), and the loop bench's ten whole-top cycles print their edge errors (cycles_first_error_ps, cycles_last_error_ps, cycles_balance_ps) from a 3 ps step, about 103 points a cycle, under the 200 that edge timing needs; they gate no row (row 47). The osc and jitter benches' steps were brought to the rules (rows 39 and 45), and the drift bench's eighteen runs became one paused transient a temperature (row 40). Figures named "signoff sim" come from ``signoff sim signoff/mpclk.toml BENCH --corner C`` on the transistor schematic with 0.15 fF wire loads, at the commit named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 38
     - The comment in ``signoff/mpclk.toml`` and the note lock-bench-run-time said the lock bench starts first because it is listed first among the benches. The sign-off tool queues the runs in the order of the specification rows, and the order of the bench entries has no effect, so the lock run was the 22nd queued and ran alone for its last 48 minutes.
     - medium
     - The locked limits list the lock rows first. The comment and the note now say so.
     - The order of the runs in the log of the clean-clone CI run of this revision.
   * - 39
     - The osc bench ran every transient at 4 ps: 47.6 points a cycle on band 127 at tt (5.25 GHz) and 33 at ff (7.56 GHz), under the 50 that a frequency figure needs.
     - medium
     - Each run takes its step from the fastest slot it will measure: a line through the high-end readings of the run below, carried to its top band and raised by 3%, gives the step for 50 points a cycle, at most 4 ps. The bench prints the points a cycle on each run's fastest slot and repeats a run under 50 at the step from its own reading. Slots keep 0.3 ns of settling (row 50).
     - Known-answer tests in ``tests/test_osc.py``. signoff sim osc at tt on commit d98bdf6: 52.7 points a cycle on band 127 at 3.61 ps, every figure within 0.11% of the 4 ps run. At ff on commit f5fa5b1: 52.6 to 57.5 points a cycle, fmax 7.598 GHz.
   * - 40
     - The drift bench ran eighteen transients, each with its own operating point and 3 ns start (8.80 CPU minutes at tt), and at ff its 4 ps step gave 37.4 points a cycle on band 127.
     - medium
     - One paused transient a temperature in ngspice's pipe mode, with the search decided between pauses by the same rule, the same bands, targets, window levels and slots. Each slot's points a cycle are counted, and a run under 50 is repeated at a shorter step (2.75 ps at ff). 11 of 12 searches pick the same band as the old bench; the twelfth lies exactly on its threshold (note drift-bench-run-time).
     - ``tests/test_drift.py``. signoff sim drift at tt on commit 311d232 beside the old bench: 0.828 / -1.801% / 82.2 mV against 0.832 / -1.801% / 82.3 mV, 5.66 against 8.80 CPU minutes. At ff: 0.890 / -1.658% / 14.4 mV at 51 points a cycle.
   * - 41
     - The fault ptat_open reran the drift bench at three corners (23.5 CPU minutes), and the bias block had no bench or rows of its own.
     - medium
     - The bias bench sweeps the bias alone from -40 to 125 °C at the corner's supply and prints the flat leg's spread (row bias_flat, at most 0.3%) and the band reference's rise with temperature (row bias_tempco, first 760 to 1000 ppm/°C, now 830 to 1000 from what the drift rows need, row 64). ptat_open is aimed at bias_tempco. The flat leg misses at ss (note bias-flat-leg-ss) and stands in ``signoff/pending``.
     - ``tests/test_bias_bench.py``. signoff sim bias at tt, ss and ff on commit f0825b8: flat 0.166, 0.322 and 0.294%, tempco 862, 846 and 910 ppm/°C. A copy with the patch applied gave -4.0, 16.5 and 30.7 ppm/°C.
   * - 42
     - The phase bench ran the split by source (eight runs, about 6 of its 18.6 CPU minutes) at every corner, though no row reads it, and its measured runs took a fixed 2 ps step, 154 points a cycle, under the 200 that edge timing needs. A plain 1.5 ps step beat against the period by up to 0.02 ps in the eight-cycle means.
     - medium
     - The split runs on demand (``make phase-split``). The measured runs take their step from the tuned frequency at 205 3/8 points a cycle, so each eight-cycle window samples every edge at evenly spread points of the step. Each run's fewest points a cycle is checked and printed. Transients save only the nodes read (notes phase-bench-time-step and phase-bench-run-time).
     - Known-answer tests in ``tests/test_phase.py``. signoff sim phase at tt on commit f62a7a4: 0.968 ps against 0.963 ps, 15.94 against 18.62 CPU minutes side by side. ``make phase-split`` on commit b52c0c5.
   * - 43
     - The fit's band search ran three runs of speculative trials, each started 2 ns before its first slot, most of the model bench's CPU time. The logic's flag-count search reads a trial slow up to 1.0 to 2.0% fast, so cold starts visited bands that the fit had not measured and ran twice.
     - low
     - The second run holds the trials expected from a monotone estimate of the first, with both paths where an estimate lies within 0.15% of a target, and the search is replayed on measured bands only. The ring is pushed through its operating point, so the first slot starts at 1.4 ns. The model bench has both decisions of trials up to 0.3/N fast measured (notes fit-band-search-runs and model-cold-start-second-run).
     - ``tests/test_fit.py``. signoff sim model at tt on commit c762b58 beside the old bench: every figure within 0.3%, 4.96 against 6.04 CPU minutes.
   * - 44
     - The spur run settled 8 reference cycles, though the phase error lies within 0.05 ps of its final value after 4. The divider deck of the fit wrote its stop with six digits, so a run could end short of the stop it is checked against.
     - low
     - 4 settling cycles, with the groups' 1 dB check kept. The stop is written with nine digits (note spur-bench-run-time).
     - signoff sim spur at tt on commit e1e26d8: -78.030 dBc against -78.028 dBc, 3.91 against 4.47 CPU minutes side by side.
   * - 45
     - The jitter bench's kicked runs stepped at 3 ps, 102.6 points a cycle at 3.25 GHz, against 200 for a jitter figure.
     - medium
     - The bench prints its points a cycle. One run at 1.5 ps (205 points a cycle), with nothing else changed, moved every noise and sensitivity figure by less than 2% (rj +0.02%, ring +0.14%, the checked ring line +0.51%, the ripple transient's supply sensitivity -0.79%), so the kicked runs stay at 3 ps, and the note jitter-kick-step keeps both runs.
     - ``test_kick_step_keeps_the_jitter_rule_or_its_note``. signoff sim jitter at tt on commits 5f77d76 (3 ps) and 1f2b0a1 (1.5 ps).
   * - 46
     - The check of doubled kicks read 8.2% at tt and ss against its own 10%. Straight-line edge crossings scattered by about 4 fs, and the repeats at times of their own changed the time grid, so the trapezoidal rule's phase error jumped at each repeat and was read as part of the kick's shift.
     - medium
     - Kicks of 0.125 fC (the largest moves an edge 0.11 ps against a fit residual of 0.08 fs), edges read from a cubic through four samples, every kick repeated at twice the charge at the same times and compared at the repeat's own phase. The 10% limit stands (note jitter-kick-linearity).
     - ``test_fine_crossings_beat_straight_lines_on_coarse_samples``. signoff sim jitter on commit 5f77d76 at tt: 2.12%; on commit c0521c1 at ss: 0.48%. rj at tt 2.0747 ps against 2.0745 ps before.
   * - 47
     - The loop bench's hybrid ran a fixed 84 reference cycles (340 ns) while its step settled in 130 to 250 ns, and its operating point failed its first Newton attempt before gmin stepping found it. A pause-and-check stop rule collapsed the time step at the first resume, with gear and with trap (note loop-hybrid-resume).
     - low
     - The hybrid runs 1.3 times the linear model's settling plus the ten cycles the step response reads, at most 84 cycles, and the bench fails when the measured settling plus ten cycles does not fit in the run (1.3 because agree_settle already fails a hybrid 1.25 times slower than the model). Its operating point starts from the top's point and the detector's levels from a 1 ns reset run. The probe and ten whole-top cycles run on KLU, with the same time points, and print their points a ph0 cycle, checked against 50 (note loop-bench-run-time).
     - ``test_hybrid_cycles_cover_the_allowance_and_the_final_cycles``, ``test_a_run_cut_before_the_settling_is_refused``, ``test_detector_reset_guides_every_free_node_at_its_last_level``. signoff sim loop at tt on commit bd77df9: peak 3.41% and settle 11.68% against 3.26% and 12.44% before. settle_err_pct is the difference of two close settling times: the hybrid's settling moved 1.6 ns (0.8%) because its balance is fitted from fewer cycles of the shorter run, and cutting the old run by hand to 239 ns gave the same shift.
   * - 48
     - The lock row states a start 100 ps from lock, but the first compared error is 126.1 ps: the preset's fall, with the pump and detector released on the same fb edge, lengthens that fb period by about 26 ps.
     - medium
     - Not fixed yet. A bench that keeps the detector in reset for one more fb period and aims the reference from the first period after the kick gave 99.99 ps, but no whole run of it finished on the shared machine, so it was not kept (note lock-bench-first-error). The row lock-first-error stands in ``signoff/pending``.
     - A hand run of that version to 80 ns at tt with a 5 ps step. The clean-clone CI run of e122240 for today's figure.
   * - 49
     - The loop bench's reset run of the detector, which gives the hybrid's operating point its guides, used the trapezoidal rule at 5 ps under uic and lost its step at ff. The bench started without the guides, but its log carried ngspice's words, so the sign-off tool voided the ff run in the clean-clone CI run of c65f4d5, and lock_corners, agree_peak and agree_settle had no value at ff.
     - high
     - The reset run uses gear at a 1 ps step, and the bench fails if it fails. Its end levels lie within 6.4 mV (tt) and 3.6 mV (ss) of the trapezoidal run's (note loop-detector-reset-ff).
     - signoff sim loop on commit 4d38ba1: lock_ok 1 at every corner, peak 2.96, 17.32 and 7.18%, settle 10.89, 9.60 and 1.40% at tt, ss and ff. At ff the guided operating point still fails and the run starts by uic, as before.
   * - 50
     - With the osc bench's slots cut to 0.2 ns of settling, the clean-clone CI run of c65f4d5 read band 0 at ss 2.2% low (1.1948 against 1.221 GHz), so range_low read optimistic and band_overlap fell from 76.1 to 66.7%. The settling had been measured on a band step at tt, and band 0 is the first slot of the first run, after the ring's start.
     - medium
     - The slots settle 0.3 ns again (note osc-bench-step-rule).
     - signoff sim osc at ss on commit d83a3f5: fmin 1.2207 GHz and band_overlap 76.09%, as before the cut.

Review of the duty bench, the detector and the trim
----------------------------------------------------

The duty row missed at 4.10% (tt) and 4.93% (ss) and gave no figure at ff. The review found that most of that figure came from the bench, and that under it lay a real miss of about 2% from the detector's kick and a trim that sat above 50%. The bench was rebuilt first, then the detector and the trim, then the logic's 6-bit search. Figures named "signoff sim" come from ``signoff sim signoff/mpclk.toml BENCH --corner C`` on the transistor schematic with 0.15 fF wire loads, at the commit named; "the CI run" is the clean-clone CI run of commit 7f5ebb7, whose duty, lock and loop benches failed for the causes of rows 58 to 60, and "the final CI run" is the clean-clone CI run of commit 01a6732. Its duty bench ran to its end at tt, ss and ff, and its lock bench was stopped by its time-out (row 68).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 51
     - The duty bench's detector run stepped the sixteen (phase, chop) combinations every 4 ns cycle on a ramp of 0.9 mV a cycle, so each threshold rested on two or three decisions a direction, 14.4 mV (2% of duty) apart. A combination whose few decisions agreed was set to plus or minus infinity although its threshold lay inside the sweep, and the sweep spanned +-14 mV while the trim's levels span about -5 to +54 mV at tt.
     - high
     - Each threshold is resolved to 1 mV by bisection over +-40 mV, approached from below and from above, with two confirming decisions two resolutions either side of each flip, in one ngspice run in pipe mode a detector (``mpclk.benches.dutydet.thresholds``). The trim's levels are a separate matter for the replay, which reads them from the measured tables (note duty-bench-held-bisection).
     - ``tests/test_dutydet.py``: a fake comparator with a known flip and hysteresis in both directions and both orders, a flip outside the span, decisions that are not monotonic and an inverted comparator, each of which must fail. The final CI run resolved all 16 thresholds of each of the ten seeds at tt, ss and ff, each from both sides with up and down at most 0.25 mV apart.
   * - 52
     - A phase the bench could not resolve was replayed as code 31 in one chop state and 0 in the other, so code 16, and that made-up code went into the confirming run and into err_max_pct. Code 16 gives 53.5 to 54.2%, so 4.09% was essentially the reset code's error.
     - high
     - The bench resolves or fails: a threshold outside the span, a code the tables did not measure, a settling or halves check that fails, or a run that stops ends the bench with an error, and nothing is replaced by a default.
     - ``tests/test_duty.py``: test_calibrate_cancels_an_offset_and_refuses_unmeasured_codes, test_compose_refuses_a_falling_or_missing_table, test_settling_check_refuses_a_drift, test_read_slots_reads_known_duties_and_fails_on_missing_waves.
   * - 53
     - Toggling select and chop every cycle averaged the detector's decision-dependent kick: the bench saw about 1 mV of hysteresis where a held 128-cycle trial saw 6.4 mV, so its figure was optimistic.
     - high
     - Select and chop are held for each decision, and each decision starts with the hold latch at the previous decision of the side it is approached from. On the rebuilt detector (row 55) one clock edge is enough: held 0.5 mV above and below the flip for 64 cycles at tt, the comparator's input difference moved 0.2 uV over 48 cycles, the same way in both runs (note dutydet-matched-reference).
     - The detector's own bench, rows ``dutydet_offset`` and ``dutydet_hysteresis`` at tt, ss and ff over the ten seeds (the CI run: offset after the chop at most 0.189, 0.155 and 0.183 mV, hysteresis 0.025 mV at tt, ss and ff). The duty bench prints detector_hysteresis_max_mv for its own seeds at 1 mV resolution.
   * - 54
     - The trim table started 12 cycles after power-up and read slots of 1 + 3 cycles against the 2 Mohm self-bias, so code 16 drifted 0.45 to 1.16% within one run. Only six codes were measured and the codes the search visits were interpolated, and the confirming run lasted 2 + 5 cycles.
     - high
     - A 10 ns warm-up at the mid code (30 ns before the run-time cuts), whose last eight cycles must agree within 0.1%, gives each seed's first run its starting point, and every later run starts from the one before. A slot is 2 settling cycles and a 3-cycle window, and a run fails if the mid code moves 0.1% from its first to its last slot or a slot's two halves differ by 0.05%. Every code's duty and mean level is composed from the measured thermometer cells (codes 0, 8, ..., 56, 63) and the measured least significant units of each segment that the searches can visit. The confirming run settles 3 cycles and reads 5.
     - ``tests/test_duty.py``: test_compose_rebuilds_a_known_table, test_segments_cover_every_code_the_searches_visit, test_slot_halves_read_a_known_drift, test_settling_check_refuses_a_drift. In the final CI run the mid code moved at most 0.012% (tt), 0.001% (ss) and 0.027% (ff) between the first and last slot of a run, and a slot's halves differed by at most 0.015%, 0.003% and 0.039%, against 0.1% and 0.05%.
   * - 55
     - The detector's reference (1 Mohm divider) and the averages took a net kick charge that depended on the decision (6.4 mV of hysteresis at tt, seed 3, which the chop does not cancel, row 23), and at ff and at ss -40 C its operating point did not solve, because the NAND3 select decoders left nodes between two off devices.
     - high
     - The reference comes from a 10 kohm divider through a replica of the averaging ladder and of the mux path, so both inputs see the same source impedance and switches. A continuous preamplifier (gain near 5) sits ahead of the latch, so the latch's kick lands on low-impedance nodes. The averages are muxed through a tree of switches, one level a select bit (notes dutydet-matched-reference and dutydet-operating-point-cold).
     - signoff sim dutydet on commit eca8a07: offset after the chop at most 0.189, 0.155 and 0.183 mV and hysteresis at most 0.025 mV (the bisection's granularity) at tt, ss and ff, and 0.189 mV at ss -40 C, against 1 and 0.5 mV. The CI run: 0.189, 0.155 and 0.183 mV and 0.025 mV at tt, ss and ff.
   * - 56
     - The 5-bit trim sat above 50% (code 16 gave 53 to 54%), its carry steps reached 0.39 to 0.53%, and its output stage's weak rvt pull-up put the mean level, which the detector reads, 0.36% (tt) to 0.74% (ss) of duty below duty x vdd.
     - high
     - Six bits in offset binary: seven equal thermometer cells of 8 units and binary cells of 4, 2 and 1 units, decoded in the logic and driven active low, so a cell is a switch and a clear device. A unit is three slvt switch fins into 1.35 fF. The falling path was made faster to move the range down, and the output pull-up is 60 slvt fins, so both output edges have the same shape. The trim is not centred: at tt code 32 gives 52.55%, and code 0 reaches 46.55% (tt) and 47.14% (ff) against the plan's 46%, because each further lever loaded the rising path (note phbuf-trim-6bit; trim-range-corners in ``signoff/pending``).
     - signoff sim trim_range on commit ddb24d5: monotonic at every corner, steps at most 0.211%, mean level within 0.038% of duty x vdd; signoff sim phase: 1.072 ps (tt) and 1.337 ps (ss), trim_shift_ps at most 0.003 ps. The final CI run over the ten seeds: code 0 at most 46.80, 45.28 and 47.34%, code 63 at least 57.85, 55.11 and 55.38%, steps at most 0.235, 0.204 and 0.228%, and every phase within 0.242, 0.219 and 0.201% of 50% after trim, at tt, ss and ff.
   * - 57
     - The logic's confirmation of the mean steps the code down when both chop states read above 50%. With a comparator offset smaller than the distance from the crossing to the code above it, both searches end on the code below, the mean is the code above, and the confirmation moves it to the code below even when that one is farther.
     - low
     - Kept: the final code stays one of the two codes next to the crossing whenever both chop crossings lie inside the range, so the error stays within one step (note duty-trim-confirm). Near either end a chop state that saturates at code 0 or 63 cancels only part of the offset.
     - ``tests/cases/duty_search_tb.sv`` (14 cases in Icarus, cases 1 and 8) against the duty bench's replay in ``tests/test_duty.py``; the logic bench, 0 failures of 407 checks (signoff sim logic on commit a088de0).
   * - 58
     - At 1.5 ps (205 points a cycle) the duty bench takes about 50 CPU minutes a corner at tt and ss and about 70 at ff. A 2 ps step, tried to shorten it, stopped the bench at ff in the clean-clone CI run of commit 7f5ebb7: the one-cycle halves of a settled slot read 0.053% apart against the 0.05% check, and the 4 ps warm-up's two 4-cycle windows read 0.105% apart at tt against its 0.1% check.
     - medium
     - The slots step at 1.5 ps again, the warm-up at the same step, and measure.window_duty reads each crossing from a cubic through four samples (the jitter bench's refinement, now in measure). The bench stays over its run-time line (duty-run-time in ``signoff/pending``).
     - The table deck of seed 5 at ff rerun by hand: largest halves gap 0.045% at 2 ps and 0.026% at 1.5 ps, both with cubic crossings (0.053% with straight lines at 2 ps). The warm deck at tt for 60 ns at 4 ps: window gaps up to 0.13%, repeating every 25 ns; at 2 ps within 0.015% from 10 ns on. In the final CI run the duty bench took 99.2, 93.3 and 106.8 CPU minutes at tt, ss and ff with its seeds two at a time, which starved the lock bench and was taken back (row 68).
   * - 59
     - With the 6-bit trim the top has 113 pins and vdd was the 112th. ngspice takes a node at the 100th place or later of an instance line for a parameter of the same name, so every device of the top sat on a node {vdd} with no source: in the clean-clone CI run of commit 7f5ebb7 the lock bench's whole loop and the loop bench's ten whole-top cycles had no edge at any corner.
     - high
     - The top lists vdd and vss after n1 and n0, ahead of the trim pins (note top-port-count).
     - A toy deck with one resistor in a subcircuit: 0.7 mA with 98 pins ahead of vdd, none with 99 to 101. signoff sim loop at tt and ss on commit 9765965: lock_ok 1, peak 2.28 and 16.11%, settle 11.73 and 14.36%. The final CI run: loop lock_ok 1 at tt, ss and ff, peak 2.28, 16.11 and 6.46%, settle 11.73, 14.36 and 2.45%. The final CI run's lock bench was stopped by its time-out before it printed a figure (row 68).
   * - 60
     - The loop bench's ten whole-top cycles at ff stopped on the first reference edge with the time step collapsed at 3 ps, with the 6-bit phase buffers in the top.
     - medium
     - The run is repeated at 1.5 ps when the time step collapses, and the log says so without ngspice's words.
     - signoff sim loop at ff on commit ce4a4e2: the 3 ps run stopped and the 1.5 ps run went through; lock_ok 1, peak 6.46% and settle 2.45% (7.18 and 1.40% on commit 4d38ba1), 21.2 CPU minutes.

Review of the run-time cuts
---------------------------

The run-time cuts of rows 38 to 50 were read diff by diff against the benches' notes and a clean-clone CI run of commit 52ed87e. The rows below repair what that reading found: a history that the drift bench's sequenced run carries from slot to slot, edge figures printed at a step under the rule, coverage that the texts claimed and the runs did not give, and a window set from measurements instead of from the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 61
     - The drift bench's one paused transient a temperature reads bands 18 to 20 0.03 to 0.04% fast against separate runs at every temperature, and the 2.50 GHz search at 125 °C with the start bias lands on band 18 instead of 19, on its threshold. What one slot leaves to the next is not traced to a node, and drift_low at ss has 0.05 points of margin.
     - medium
     - Not made yet. The first candidates are the tail's filtered mirror gates (6.8 and 6 kohm with the diodes' 1/gm into 60 pF, about 0.4 us, not bypassed because the deck holds the preset low) and vref.
     - Not run to its end: the comparison of every slot of the sequenced runs at tt, ss and ff with a fresh run of the same slot, within 0.01% (drift-sequenced-history in ``signoff/pending``). Row 40 and the note's sentence that what the bench measures is unchanged stand until it is made.
   * - 62
     - The loop bench's ten whole-top cycles print cycles_first_error_ps, cycles_last_error_ps and cycles_balance_ps, edge timings read at 103 points a cycle against the 200 that edge timing needs.
     - low
     - The ten cycles stay at 3 ps, since 1.5 ps took 18.1 CPU minutes against 10.8, and the log prints each edge figure with the difference between the two steps at tt beside it (loop.STEP_ERROR). The last error moves by more than its own size, so the note reads the three as a check of the correction's sign and not as timings (note loop-bench-time-step). They gate no row.
     - ``test_edge_figures_carry_the_step_error_or_the_fine_step``. The ten-cycle deck of a loop bench run at tt on commit ce4a4e2 at 3 ps and, by hand, at 1.5 ps: first error 41.65 against 38.52 ps, last error 2.26 against -5.07 ps, balance 2.57 against 2.83 ps, charge 6.914 against 6.317 fC.
   * - 63
     - Row 34 said that the split of the spacing spread by source at each corner is in the datasheet from the sign-off run, while since row 42 the split runs on demand at tt only.
     - low
     - ``make phase-split`` takes a corner (CORNER=tt, ss or ff, each in a run folder of its own). Row 34 says what the datasheet holds.
     - The split at ss on commit 12fc39c: sigma 0.126 ps with the ring stages varied only and 0.331 ps with the buffers and divider dummies only (seeds 1 to 4), worst 0.31 and 0.71 ps; every device varied 1.337 ps, as in the CI run. The run at ff was started and had not ended; tt on the 6-bit buffer has not been run (phase-split-corners in ``signoff/pending``).
   * - 64
     - bias_tempco held 760 to 1000 ppm/°C, the measured 846 to 910 with about 10% either way, a guard against change and not a limit from the design. A band reference between 760 and 825 ppm/°C passed the row while band 127 at ss fell below -2% at 125 °C.
     - medium
     - The window comes from what the drift rows need. With iref_band from an ideal flat source, the ring and tail drift by D0 (down to -4.5% at 125 °C, up to +4.1% at -40 °C), and a rise of a ppm/°C adds S r, r = +95 to 99 °C x a at 125 °C and -66 to 70 °C x a at -40 °C, S = 0.12 to 0.44 from band 0 to 127. drift_high and drift_low hold +-2% at every band and corner for a from 826 (ss, band 127 at 125 °C) to 1072 ppm/°C (ff, band 16 at -40 °C). The row is now 830 to 1000, its top kept so that the gate is not eased. No single rise holds the plan's +-1% (best +-1.76% at 961 ppm/°C), which needs a coefficient that changes along the bands (note bias-tempco-window).
     - 38 flat-source runs of the drift bench's circuit at tt, ss and ff on commit ce4a4e2, whose prediction at the measured rise matches signoff sim drift at the three corners within 0.04%. signoff sim bias at tt, ss and ff on commit 1089a69: 862.05, 845.77 and 909.70 ppm/°C against 830 to 1000. The copy with tests/faults/ptat_open.patch: -3.98, 16.50 and 30.67 ppm/°C, missed.
   * - 65
     - Rows 43 to 46 compared their cuts at tt only.
     - low
     - The ss and ff figures of the nearest recorded runs before and after the cuts, whose model, spur, jitter and fit code equal that of e122240 and 52ed87e (those two runs' folders were not kept): the clean-clone CI runs of f64d489 and c65f4d5. lock_time 1.434 and 1.43 us (ss), 1.198 and 1.20 us (ff); phase_margin 67.11 and 67.1 (ss), 63.71 and 63.7 (ff); ref_spur -83.34 and -83.3 dBc (ss), -75.84 and -76.1 dBc (ff); rj 2.132 and 2.13 ps (ss), 2.042 and 2.04 ps (ff); supply_jitter 88.36 and 88.7 ps (ss), 13.85 and 13.9 ps (ff). Two figures move by more than their printed resolution: ref_spur at ff by 0.26 dB lower, and supply_jitter at ss by 0.34 ps (0.4%) higher. At tt the same pair of runs moved the supply figure from 26.58 to 26.59 ps.
     - The figures above are read from the README, the datasheet and the notes of those commits. The jitter bench of commits e122240 and 52ed87e side by side at ss, which would trace the supply figure's move, was started but not finished in this work (jitter-cut-ss in ``signoff/pending``). The spur moved at ff only, and at ss by less than its resolution.
   * - 66
     - The pending row fit-band-slot-settling (codes 64, 80, 96 and 112 of the fit's first run up to 0.18% low) was removed by commit dbffa1c with no run to show those codes settled, while the fit's first run still steps through the top three bits' trials.
     - low
     - The row is restored with its figure until a run shows those codes within 0.05% of a settled run of each.
     - Not run yet (fit-band-slot-settling in ``signoff/pending``).
   * - 67
     - The note lock-bench-run-time said that the plan allows the lock 30 CPU minutes, where its line is 35, and the run-time section above opened with "each bench was cut without weakening a check", while rows 42 and 47 changed coverage or step.
     - low
     - The note gives 35 CPU minutes, and the section's opening says which cuts changed coverage or step, in the plan's terms. The README's run-time table and its text are to come from a whole clean-clone CI run of the final design.
     - Not yet: the clean-clone CI run of commit 01a6732 lost its lock figures to the time-out of row 68, so the README's run-time table still comes from the run of commit c65f4d5 (readme-run-time in ``signoff/pending``).
   * - 68
     - In the final CI run the lock bench's whole-loop transient was stopped at the bench's time-out of 90 minutes (30 times the patience of 3) after 64 CPU minutes, so lock_typical and power had no value. The 6-bit phase buffers make every bench that runs them dearer, and the duty bench's seeds two at a time put about ten runs on the 8 cores.
     - high
     - The duty bench runs its seeds one at a time again, so each bench holds the one core that the sign-off tool gives it. A lock time-out of 40 minutes was tried and taken back before any run used it, since it only moved the cost (note lock-bench-time-out). The lock's and the duty bench's CPU time stay over their lines (lock-run-time and duty-run-time in ``signoff/pending``).
     - Not run whole on that commit (414f712): its clean-clone CI run ended about two minutes in, when the machine was restarted, and CI stopped the submission's run at its 120 minutes. Row 69 replaces the serial seeds with background workers, and the lock's figures come from the CI run of row 69's commits (README).

CI inside its 120 minutes
-------------------------

The clean-clone CI run of commit 01a6732 took about 150 minutes on 8 cores, and the CI run of the submission after commit 414f712 was stopped at its 120. The specification's benches printed about 740 CPU minutes, and the faults ran for 32 minutes after them. Three things set that time: the duty bench's corners, each about 100 CPU minutes on one core from the 24th minute (ss and ff start when the phase runs end), the planted SDC fault, which ran the whole flow after every other run had ended, and the benches' CPU time in all. The rows below cut the first and part of the third; the cut of the second and the detector's cut were taken back after the clean-clone CI run of commit 0b0d1ab, which took 84.5 minutes with them (README). No check, seed or corner was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 69
     - A serial duty corner held its core for about 100 minutes, and seeds two at a time at the bench's priority starved the lock (row 68).
     - high
     - The seeds run in four workers. The first keeps the bench's priority and the other three run at nice 19 until every seed has started, so they take only cores that no other run wants, then every worker and its ngspice run goes back to the bench's priority. The warm-up stops at 10 ns instead of 30 (note duty-bench-held-bisection).
     - ``tests/test_duty.py``: test_run_seeds_keeps_seed_order_and_sums_stages, test_start_worker_lowers_every_worker_but_the_first, test_run_seeds_raises_the_first_failure, test_restore_priority_reaches_a_worker_and_its_child. signoff sim duty at tt on commit af5a758's bench: err_max 0.253% against 0.242% in the CI run of 01a6732 (seed 5 ph4 one trim code lower, a step of 0.2%), the other figures within 0.002 points, 83.6 CPU minutes, 48 minutes of wall time beside four other benches. The warm decks of that CI run cut to 10 ns at ss and ff: last windows within 0.0001% and 0.014%.
   * - 70
     - The planted SDC fault ran the whole flow at a 4 ps clock for 48.5 CPU minutes, 32 minutes after the specification's runs had ended.
     - high
     - Tried and taken back: the flow bench read clk_ref's period after synthesis and stopped unless it was 4000 ps. The sign-off tool counts a bench that stops as giving no value, not as flow_setup going from pass to fail, so the fault was no longer caught. The fault runs the whole flow again; the router now runs four threads, which gave the same figures, so that the fault's route is shorter on the otherwise idle machine (note flow-run-time).
     - The clean-clone CI run of commit 0b0d1ab: "fail sdc_period_ns: no item of spec:flow_setup went from pass to fail", the faults took 273 s. bash flow/run.sh on the tree of commit 414f712 with four router threads: setup 1.6622 ns, hold 0.0196 ns, 173 violations, as with two. The faults have not been run whole since the period reading was taken out.
   * - 71
     - The duty detector's bench took 11 to 13 CPU minutes a corner: each of about 1,800 decisions waited 1 ns before its clock edge and 0.86 ns after the comparator had settled, and found its operating point from zero (258 of its 667 Newton iterations).
     - low
     - Tried and taken back: each decision run for 0.46 ns with 10 ps breakpoints from 60 ps after the edge, its operating point started from the nodesets of the last one found. At tt it read every flip as before in 6.23 CPU minutes against 11.29, but at ss it stopped at its first time point (note dutydet-bench-run-time). The decisions run as before.
     - The clean-clone CI run of commit 0b0d1ab: the dutydet bench at ss and the duty bench's detector step at ss stopped on seed 1, ph0, chop 0 ("Timestep too small; initial timepoint"), which failed both benches at ss; tt and ff ran through (offset 0.189 and 0.183 mV, hysteresis 0.025 mV). After the revert (commit 164f8e1), signoff sim dutydet at ss: offset 0.1547 mV, hysteresis 0.025 mV, and signoff sim duty at ss: err_max 0.2187%, both as in the CI run of commit 01a6732.
   * - 72
     - The osc bench took 20.65, 18.32 and 29.75 CPU minutes at tt, ss and ff in the final CI run, against 8. Every slot settled 0.3 ns, the time ss needs, and the slot after the step of vctrl ran twice. Band 0 at ss, the first slot after the ring's start, read 1.21897 GHz at 1.8 ns against 1.23806 GHz settled, so fmin at ss read 1.54% low, and the largest band step (3.88%) and least overlap (75.23%) at ss came from that slot.
     - medium
     - Each slot settles as long as the band step ahead of it needs at its corner, measured on the largest steps inside a run: 0.15 ns at tt, 0.3 ns at ss and 0.1 ns at ff (0.3 ns at any other corner), and 1.1 ns once after the step of vctrl. The first reading of each run begins at 3 ns. The span, the steps and the step rule are unchanged (note osc-bench-run-time).
     - ``tests/test_osc.py``. signoff sim osc on commit 04b531b at tt: every figure within 0.1% of the final CI run, 217,278 Newton iterations against 255,576. At ss: fmin 1.23811 GHz, least overlap 83.51%, largest band step 2.29%, every other reading within 0.016%. On commit df8c268 at ff: every figure within 0.03%, 276,495 iterations against 358,489. The bench stays over its line (osc-run-time in ``signoff/pending``).
   * - 73
     - The phase bench took 23.0, 24.2 and 24.7 CPU minutes at tt, ss and ff in the final CI run, against 8. The ten seed runs are 59% of its Newton iterations at tt, and each ran its settling (6 of 22 cycles at tt, 9 of 25 at ss) at the 205-point step that only its two measured windows need.
     - medium
     - Each seed run settles at the band search's 4 ps step, and its last 18 cycles run at the spacing step from every node's voltage at the end of the settling. The trim ends, nominal, tuning and band search runs are unchanged (note phase-bench-run-time).
     - signoff sim phase at tt, ss and ff on commit 1e1ea13: every figure within 0.35% of the final CI run (spacing_err_max_ps 1.07123, 1.33661 and 0.986276), and the trim shift, largest settling move, nominal error and time constant unchanged. Seed 1 takes 14,969 against 16,515 Newton iterations at tt and 14,281 against 16,825 at ss (hand runs with rusage). ``tests/test_phase.py``. make phase-split has not been run since. The bench stays over its line (phase-run-time in ``signoff/pending``).
   * - 74
     - The loop bench took 26.6, 27.7 and 36.8 CPU minutes at tt, ss and ff in the final CI run, against 9. The ten whole-top cycles and their probe take over half of it at the 3 ps step, and the hybrid ran about 50 ns past its first settled reference cycle.
     - medium
     - Tried and not kept: the hybrid stopped at the first reference cycle whose record settles, read from its raw file as it runs (18% fewer time points at tt, the same record up to the stop). peak_err_pct moved from 2.28 to 2.02%, because the model's peak moves with a 0.018 ps change of the step it is given (note loop-bench-run-time).
     - signoff sim loop at tt and ff on commit 414f712 with that change (not committed): every ten-cycle figure identical, every other figure within 2% except peak_err_pct at tt (2.28 to 2.02%) and settle_err_pct at ff (2.45 to 2.51%). The bench stays over its line (loop-run-time in ``signoff/pending``).
   * - 75
     - The jitter bench took 17.51, 17.78 and 20.35 CPU minutes at tt, ss and ff in the final CI run, against 8. Its kicks were two periods and a twentieth apart, and its detector run swept 22 cycles of flag offsets, though the bench reads only the detector's delays in lock.
     - medium
     - Kicks one and a half periods and a twentieth apart, on the same twenty phases, with the kick fit's slow parts kept within the spacing (4075 time points a kicked run at tt, against 5095). One period apart moved the ring line by 5.4% at ff, where the slow part is as long as the spacing, and was not kept. The detector deck runs its two cycles at zero offset only (1287 time points against 11731) and still checks that no flag is set in lock (note jitter-bench-run-time).
     - ``tests/test_jitter.py``: test_kick_shifts_at_the_bench_spacing, test_kick_phases_cover_the_cycle_at_the_bench_spacing, test_detector_in_lock_reads_two_cycles, test_detector_in_lock_refuses_a_flag. signoff sim jitter on commit 6eff6c8: rj 2.0737, 2.1335 and 2.0431 ps at tt, ss and ff, against 2.0762, 2.1360 and 2.0355; the ring line moved -0.68, -0.56 and +1.90%, every supply figure unchanged; the doubled kicks' linearity 0.40, 0.40 and 6.62% (5.24% at ff before) against the bench's 10%. 9.93, 8.82 and 11.71 CPU minutes. The bench stays over its line (jitter-run-time in ``signoff/pending``).

   * - 76
     - When vc_preset fell, the band and offset capacitors joined their gates at replica voltages, stepping the tail 2.25% at ss.
     - high
     - Capacitors stay on their gates, settled by stronger diodes (note tail-preset-step).
     - Row ``tail_step_error``.

Changes after the review
------------------------

The plan builds divctl from kit flip-flops, and the first pfd used them too. The kit's SPICE netlists for ASAP7 are post-layout extractions with about 2,000 parasitic elements per flip-flop, and with them the whole-loop transient of this pre-layout design ran past its 30-minute limit. Both blocks now use a hand-written flip-flop (``analog/dffr.sp``, a master-slave flip-flop with asynchronous set and reset, the function of DFFASRHQNx1) and inline transistor gates. The divider bench shows division by 10 to 13 at 3.25 GHz at tt, and the pfd bench passes its rows at tt, ss and ff with them. The whole-loop transient now takes 40 to 60 CPU minutes on this machine, over the 30 minutes of finding 3's plan even after it stops once settled, and stands on the pending list (lock-run-time).

The loop bench's hybrid run bounds its time step with breakpoints every 8 ps around each reference edge, because steps of 8 ps or more across a detector edge collapsed the run, and a 3 ps step throughout cost three times as much.
