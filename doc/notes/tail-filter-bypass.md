# Band mirror gate filter during the band search

The band mirror's gate (Rgate, Cgate) and the offset gate (Rctatgate, Cctatgate) in vcotail are filtered near 0.5 MHz, so the mirror adds little noise to the locked loop. Each filter has a time constant of 0.3 us (0.43 us at ss). From reset, the sequencer raises bias_en and vc_preset together and starts the first band trial about 210 ns later (48 reference cycles of preset, then 4 cycles of divider reset). Without a bypass, the tail current at that point was 82 to 86% below its settled value, so every early trial would read slow and the search would pick a wrong band.

## Cause

While the bias is disabled, the band gate sits near 0.55 V and the offset gate near 0.42 V. Once the bias is enabled, both must fall to 0.26 to 0.29 V through 150 kOhm. At 210 ns the band gate had covered only half of that swing (0.44 V against 0.29 V at tt). The tail devices run near threshold, so the current follows the gate voltage exponentially. The offset gate lags further, because its reference loop copies the filtered band gate through Nctatpull.

## Fix

vcotail has a new input, preset, placed after vctrl. The top drives it from vc_preset. While preset is high, an nmos_slvt switch of 8 fins shorts Rgate, and another shorts Rctatgate, so each gate follows its diode. When preset falls after the last search bit, the filters take over again. The band gate sits about 0.4 V below vdd and 0.3 V above vss, so an nmos on preset has more drive than a pmos on its complement, and it needs no inverter.

At 8 fins a switch is 1.3 kOhm at ss (0.9 kOhm at tt). The reference diode's 1/gm is 8.1 kOhm there (5.1 kOhm at tt), and with the switch closed it sets a time constant of about 22 ns on the 2.4 pF gate capacitor. The switch adds a sixth to that, so more fins would mostly add charge injection. The switches carry no DC current, so the settled current is unchanged and only the injected charge moves the tail when preset falls (the mirror gate is pulled down, so the current rises slightly).

The benches tie preset as follows:

| bench | preset | reason |
|---|---|---|
| mpclk/benches/common.py, core() | vdd | stands for the band search with the filter preset |
| mpclk/benches/osc.py, mpclk/benches/drift.py | 0 | locked, filtered oscillator |
| benches/osc_tt.sp, benches/trim_edges.sp | 0 | locked, filtered oscillator |
| benches/ring_start.sp | the ramped supply | preset rises with bias_en from reset |
| benches/tail_start.sp | pulse | start-up from a disabled bias |

## Runs

benches/tail_start.sp holds bias, vcotail, the ring, its eight phase buffers with 25 fF spines and the divider clock dummies at band 64, with vctrl tied to vmid. It starts from the operating point with bias_en low, raises bias_en and preset at 1 ns with 30 ps edges and drops preset at 250 ns. The sequencer drops preset at 808 ns, and the earlier fall only shortens the run. The tail current is metered into vring and averaged by two 1 ns poles outside the circuit. Settling time is counted from bias_en to the last exit from a 1% band around the mean over 230 to 248 ns. The step is the mean over 255 to 265 ns against that same value. For the case without the bypass, a copy of the deck used vcotail with the two switches removed and stopped at 215 ns. Its shortfall is taken against the settled current of the run with the bypass at the same corner.

| corner | settled tail (uA) | settling to 1% (ns) | shortfall at 210 ns without the bypass | step when preset falls | ring |
|---|---|---|---|---|---|
| tt | 516.4 | 83 | -85.8% (73.1 uA) | +0.053% | 3.63 GHz |
| ss | 411.7 | 136 | -81.7% (75.5 uA) | +0.033% | 2.51 GHz |
| ff | 680.3 | 48 | not run | +0.097% | 5.43 GHz |

With the bypass, the tail settles 109 ns (tt), 56 ns (ss) and 144 ns (ff) before the 192 ns preset ends, and its error at 210 ns is below 0.03%. The ring started in every run, the two without the bypass included (third rising edge of ph0 8 to 13 ns after bias_en), and kept its frequency through the preset fall.

The table's runs used the offset branch before its resizing (ring drift note). With the resized branch (16-fin offset diode), the ss run gave 425.7 uA, settling in 128 ns, and a +0.033% step, and benches/tail_start.sp as committed gave at tt 524.1 uA, settling in 79 ns, a +0.058% step and the ring at 3.66 GHz, 8.8 ns after bias_en. In that tt run the band gate follows the reference diode throughout the preset; the time to settle is the bias block's own start (iref_band settles near 60 ns), and the current rises without overshoot.

These figures come from the transistor schematic, run by hand with ngspice in a scratch folder. The corners were tt (0.70 V, 25 C), ss (0.665 V, 125 C, rscale and cscale 1.2) and ff (0.735 V, -40 C, 0.8). The case without the bypass was run at tt and ss only. benches/ring_start.sp at tt, where preset now rises with the supply, still gave no oscillation within 20 ns in its power-up case, and 4.90 and 1.68 GHz in its latched-pattern cases as before.
