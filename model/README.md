# Behavioural loop

The behavioural loop closes the PLL in ngspice with a Verilog-A oscillator, an XSPICE detector and divider, a behavioural charge pump and the transistor loop filter (analog/lpf.sp). It runs in two ways.

- With its controls held by sources (model/held.sp), from a preset band and vmid. You run it with `python -m mpclk.behave --n 13`, which compiles the oscillator if needed (as `make model` does), writes the deck through the project's runner (mpclk/spice.py), runs ngspice once and prints its figures. By hand it writes its own header for `--corner` (tt by default) and reads the filter from analog/lpf.sp into the folder given by `--dir` (/tmp/run_model/behave by default). Under the sign-off tool it takes the header, netlist and folder from the environment instead.
- With the logic (rtl/) in the loop through d_cosim (model/logic.sp), from reset with the band search. The model bench (mpclk/benches/model.py) runs it with parameters fitted at the corner (mpclk/fit.py).

The linear model of the same loop is mpclk/loop.py.

## Parts

| part | file | model |
|---|---|---|
| oscillator | model/vco.va | f = fband + Kvco (vctrl - vmid), with an optional vring pole (fpole). fband is an input (GHz as volts), the band's frequency at vmid. The excess phase over a carrier f0 is integrated as a current into a 1 nF node, and each output is a tanh comparator of sin(2 pi phase). Eight phases ph0 to ph7 lag by 45 degrees. The tail's gate filters are left out, since the tail current moves by at most 0.021% when the preset falls (the tail bench, row tail_step_error). |
| divider | model/loop.sp | 4-bit counter of XSPICE flops and gates, cleared at N - 1 (N = 10 to 13 from n1 n0), with fb retimed by one flop. The first fb edge comes N + div_start oscillator cycles after the reset falls. |
| detector | model/loop.sp | Two XSPICE flops with a delayed reset (tri-state), and the early and late flags sampled Tw after the reference and fb edges. The flags have no reset, as in analog/pfd.sp. |
| charge pump | model/loop.sp | up and dn, each gated by cp_en, through bridges with 10 ps edges into current sources of cp_up and cp_dn into vcp, plus a constant leakage cp_leak. |
| filter | analog/lpf.sp | The filter netlist itself, with its transistor preset switches, so the deck loads the ASAP7 models. |
| logic | rtl/ through model/mpclk_cosim.v | The logic compiled by Verilator (ngspice's vlnggen) and run in a d_cosim instance, clocked by the reference. |

The oscillator is compiled by OpenVAF to build/model/vco.osdi (or into the bench's own folder) and loaded with `pre_osdi`. It uses only continuous-time Verilog-A plus `$abstime` and `$bound_step`.

## Deck parameters

model/loop.sp is a fragment. The deck that includes it must first give the corner's models and the .params vdd, rscale and cscale (the run's header), the lpf subcircuit, wire.sp, a reference source on node `ref`, one of the control fragments and these parameters.

| parameter | meaning | held by mpclk.behave | fitted by mpclk/fit.py |
|---|---|---|---|
| loop_n | division ratio, 10 to 13 (held controls only) | 13 | |
| loop_vmid | vmid and the oscillator's centre voltage (V) | 0.30 | |
| loop_release | time at which the controls release the loop (s) | 20 ns | |
| vco_f0 | carrier frequency (Hz), the reference for the integrated phase | N x 250 MHz | |
| vco_fband | band frequency at vmid (Hz, held controls only) | N x 250 MHz x 1.01 | f0_hz of the band the search picks |
| vco_kvco | fine gain (Hz/V) | 1.2 GHz/V | kvco_hz_per_v from vmid +- 50 mV |
| vco_fpole | vring pole (Hz), 0 for none | 0 | |
| vco_tres | time past each ph0 edge at which a time point is placed (s) | 0.2 ps | |
| cp_up, cp_dn | pump currents at the corner (A) | 200 uA / rscale | at vcp = vmid |
| cp_leak | pump leakage into vcp (A) | 0 | largest magnitude over 0.15 to 0.50 V |
| cp_tedge | pump switching edge (s) | 10 ps | |
| pfd_tcq | detector clock to up or dn (s) | 25 ps | from ideal edges at its pins |
| pfd_treset, pfd_treset_q | delay from both outputs high to the clear node, and clear to output (s) | 40 ps, 20 ps | from the clear node |
| pfd_tw | flag sampling delay Tw (s) | 40 ps | mean flag threshold plus pfd_tcq |
| div_tcq | divider clock to fb (s) | 30 ps | from a 13-cycle divider run |
| div_start | extra oscillator cycles before the first fb edge | 0 | from the same run |
| logic_tcq | the logic's clock to output (s, logic controls only) | | 50 ps, not fitted |

Up and dn overlap by pfd_treset + pfd_treset_q. The model's flag sets for a phase offset beyond pfd_tw - pfd_tcq, so the fit sets pfd_tw to the measured threshold plus pfd_tcq.

### Held controls

model/held.sp ties fband to vco_fband, lets preset and the divider's and detector's resets fall together at loop_release and holds cp_en high.

### Logic controls

model/logic.sp runs the logic in a d_cosim instance. vlnggen reorders a module's ports, so model/mpclk_cosim.v wraps the logic with one 18-bit input vector (clk_ref, rst_n, early, late, dd_out, reg_we, reg_addr, reg_wdata) and one 16-bit output vector (band, bias_en, vc_preset, cp_en, pfd_rst, div_rst, div_n, locked, cal_fail). The first node of each vector in the deck is its most significant bit. Each output that drives the loop passes a d_buffer of logic_tcq, so a reset released at a reference edge takes effect from the next edge. Verilator starts every input at 0 and resets only on a falling rst_n, so rst_n starts high, falls at 1 ns and rises at loop_release. The deck that includes it gives the register bus (dwe, da3 to da0, dw7 to dw0), the `.model logic_model d_cosim simulation="..."` line with the compiled library, and the band source `Bfband fband 0 V=pwl(v(code), ...)`, a table of band frequencies at vmid in GHz by band code. bias_en, the duty trim (the logic's trim_n[79:0], left unconnected in the wrapper) and dd_out are not modelled (the bias is an ideal vmid, and dd_out is held low).

You build the logic's library from the repository root as the model bench does:

    ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- --top-module mpclk_cosim -Wno-fatal model/mpclk_cosim.v $(cat rtl/files.f)

which writes mpclk_cosim.so in the current folder.

## Fit

mpclk/fit.py measures these at the bench's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The runs are short so that the whole fit takes about 5 CPU minutes.

| quantity | run |
|---|---|
| band search for N = 10 to 13 | The search's own deck (mpclk.benches.common core: bias, pump off, filter preset, tail, ring, buffers and their loads), with the band stepped through slots of 0.8 ns in one transient. Three runs settle the seven bits three, two and two at a time, measuring every trial code that any N can visit next, and the search's rule (keep a trial bit that reads slow) picks the band. |
| Kvco | The picked bands in two more runs, with the filter preset to vmid + 50 mV and vmid - 50 mV through a source in series with vmid. |
| pump | DC sweeps of vcp over 0.15 to 0.50 V of the pump with the bias block: up on, dn on, both off. |
| detector | The detector with its pump and logic loads, from ideal 20 ps edges at its pins with a 1 ns period: two cycles in lock, then fb late and early by 15 to 60 ps in 5 ps steps. Each flag's threshold is the midpoint between the offsets that left it clear and set it. |
| divider | The divider from a driven 3.25 GHz clock at N = 13, released half a period before a clock edge. |
| filter | R1, C1, C2, R3 and C3 read from the lpf subcircuit of the netlist. |

The band table for the logic's runs holds every band that the search measured. The logic's own search can keep a trial bit that the fit's search dropped, because a trial up to one VCO period fast reads slow from the divider's start offset. The bench therefore reads the bands that the logic visited, measures any that the fit did not, and runs again, so the logic only ever sees measured bands.

## Model bench

`signoff sim signoff/mpclk.toml model --corner tt` fits the loop, then prints these figures.

| figure | meaning |
|---|---|
| bw_mhz | unity-gain frequency at N = 12 with the fitted Icp (mean of up and down), that N's Kvco, the netlist's filter at the corner and Td = 2 ns + pfd_tcq + div_tcq |
| pm_deg | the least phase margin over N = 10 to 13, each N with its own band's Kvco |
| peak_dev_mhz, settle_ns | the phase step of the fitted loop with held controls at N = 13, as mpclk.behave runs it |
| lock_time_us | the worse of N = 13 (the reset value) and N = 10 (written to the divide register in the third reference cycle after release), from reset release to the logic's locked output |
| lock_time13_us, lock_time10_us | each of those |
| band10 to band13, kvco10_ghz_per_v to kvco13_ghz_per_v, icp_up_ua, icp_dn_ua, leak_na, pfd_tcq_ps, pfd_tw_ps, div_tcq_ps | the fit |

Each cold start ends when locked rises, or 3 us after release. Past lock the logic runs its duty calibration, which the model does not hold, and a cold start at ff once stuck there (see the note on the cold start stuck after lock). The bench prints DESIGN and the shortfall when a margin is under the specification's 55 degrees. It exits non-zero when a run fails, a measurement can't be made, the logic raises cal_fail or does not lock within 3 us, locked is set with fb off 250 MHz, or the oscillator ends away from N x 250 MHz (a write of N that missed its register).

## Time step

The adc_bridge that clocks the divider decides at accepted time points, so an edge can be seen up to one step late. The oscillator bounds the step with `$bound_step` so that a time point falls vco_tres after every rising and falling crossing of ph0. The divider therefore sees each edge exactly vco_tres plus the bridge's 1 ps late, a fixed offset, and its jitter is far below 0.1 ps. Elsewhere the step is bounded by 100 ps. The reference source ramps in 1 ps, so its bridge fires at the ramp's end, which is a breakpoint.

At the operating point the oscillator's phase node is held at zero, since ngspice raises neither analysis("static") nor analysis("ic") there. vctrl must also sit at vmid at that point, which loop.sp's .ic lines provide.

## Figures of mpclk.behave

mpclk.behave releases the loop with f0 1% off the target (or a given fitted f0) and the first reference edge 150 ps after the first fb edge, lets it acquire for 2 us, then delays the reference by 100 ps and runs 1.5 us more. It prints these figures.

| figure | meaning |
|---|---|
| lock | 1 when, over the last 50 reference cycles before the phase step, every fb edge is within 5 ps of its reference edge and the mean VCO frequency is N x 250 MHz within 0.1% |
| initial_error_ps | fb edge minus reference edge at the first cycle |
| flags_in_lock | cycles of those 50 in which early or late is set |
| acquire_ns | from release until the phase error stays within 5 ps |
| relock | the lock test over the last 50 cycles of the run |
| peak_dev_mhz | largest deviation of the VCO frequency after the step, measured as N over each fb interval, so averaged over one reference period (signed) |
| settle_ns | from the step until the phase error stays within 5 ps |
| cpu_min | CPU time of the run, ngspice included |

The script exits non-zero when ngspice fails, when the transient stops early, when a measurement cannot be made, or when the loop does not lock or does not settle after the step.

## Linear model

mpclk/loop.py gives the open-loop gain G(s) = Icp / (2 pi) Z(s) 2 pi Kvco / s / N exp(-s Td), with Z the filter's transimpedance to vctrl, Td = 2 ns (half a reference period) and the optional vring pole. A Loop's icp is the nominal current, scaled as 1 / rscale; `at_corner` builds one from a current measured at the corner. The behavioural loop needs no explicit Td, because its detector samples once a reference period by construction.

| figure (tt, N = 12, Kvco 1.2 GHz/V, plan values) | linear model | mpclk architecture, Loop |
|---|---|---|
| bandwidth | 7.86 MHz | 7.9 MHz |
| phase margin | 66.1 degrees | 66.1 degrees |
| phase margin with a 300 MHz vring pole | 64.6 degrees | 64.6 degrees |
| worst margin over N = 10 to 13, Kvco 0.9 to 1.5 GHz/V, R and C each +-20% | 59.7 degrees | 59.7 degrees |
| the same with the vring pole | 57.5 degrees | 57.5 degrees |
| filter transimpedance at 250 MHz | 464 ohm | 464 ohm |

The worst case is N = 10, Kvco 1.5 GHz/V with R and C both 20% high. `phase_step` and `step_figures` give the linear response to a reference phase step, which the tests compare with the behavioural loop within 20%.

## Not modelled

The pump has no compliance and its currents are those at vmid. vmid is an ideal source, and the tail's gate filter and its bypass during preset are not modelled, so a band change is instant. The oscillator's gain is that of the band the fit's search picked, also on a neighbouring band that the logic may keep instead.
