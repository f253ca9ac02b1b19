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
     - vcotail has an input preset, driven by vc_preset. While it is high, an nmos switch shorts each gate filter's resistor (Rgate and Rctatgate), so the tail follows the bias within tens of nanoseconds. When vc_preset falls after the last search bit, the filters take over, and the tail current steps by 0.03% (ss) to 0.1% (ff).
     - ``benches/tail_start.sp``, bias, tail, ring and loaded buffers from a disabled bias at tt, ss and ff. With the switches the tail settles to 1% in 79 ns (tt), 128 ns (ss) and 48 ns (ff, before the offset branch was resized) after bias_en, inside the 192 ns preset. Without them it is 82% (ss) to 86% (tt) low at 210 ns. The whole-loop benches still start the tail from its operating point.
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
     - The split at each corner is in the datasheet, from the sign-off run.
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
     - The bias bench sweeps the bias alone from -40 to 125 °C at the corner's supply and prints the flat leg's spread (row bias_flat, at most 0.3%) and the band reference's rise with temperature (row bias_tempco, 760 to 1000 ppm/°C). ptat_open is aimed at bias_tempco. The flat leg misses at ss (note bias-flat-leg-ss) and stands in ``signoff/pending``.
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

Changes after the review
------------------------

The plan builds divctl from kit flip-flops, and the first pfd used them too. The kit's SPICE netlists for ASAP7 are post-layout extractions with about 2,000 parasitic elements per flip-flop, and with them the whole-loop transient of this pre-layout design ran past its 30-minute limit. Both blocks now use a hand-written flip-flop (``analog/dffr.sp``, a master-slave flip-flop with asynchronous set and reset, the function of DFFASRHQNx1) and inline transistor gates. The divider bench shows division by 10 to 13 at 3.25 GHz at tt, and the pfd bench passes its rows at tt, ss and ff with them. The whole-loop transient now takes 40 to 60 CPU minutes on this machine, over the 30 minutes of finding 3's plan even after it stops once settled, and stands on the pending list (lock-run-time).

The loop bench's hybrid run bounds its time step with breakpoints every 8 ps around each reference edge, because steps of 8 ps or more across a detector edge collapsed the run, and a 3 ps step throughout cost three times as much.
