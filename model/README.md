# Behavioural loop

The behavioural loop closes the PLL in ngspice with a Verilog-A oscillator, an XSPICE detector and divider, a behavioural charge pump and the transistor loop filter (analog/lpf.sp). You run it with

    python -m mpclk.behave --n 13

which compiles the oscillator if needed (as `make model` does), writes the deck through the project's runner (mpclk/spice.py), runs ngspice once and prints its figures. By hand it writes its own header for `--corner` (tt by default) and reads the filter from analog/lpf.sp into the folder given by `--dir` (/tmp/run_model/behave by default). Under the sign-off tool it takes the header, netlist and folder from the environment instead. The linear model of the same loop is mpclk/loop.py.

## Parts

| part | file | model |
|---|---|---|
| oscillator | model/vco.va | f = f0 + Kvco (vctrl - vmid), with an optional vring pole (fpole). The excess phase is integrated as a current into a 1 nF node, and each output is a tanh comparator of sin(2 pi phase). Eight phases ph0 to ph7 lag by 45 degrees. |
| divider | model/loop.sp | 4-bit counter of XSPICE flops and gates, cleared at N - 1 (N = 10 to 13 from n1 n0), with fb retimed by one flop. The first fb edge comes N oscillator cycles after rst falls. |
| detector | model/loop.sp | Two XSPICE flops with a delayed reset (tri-state), and the early and late flags sampled Tw after the reference and fb edges. |
| charge pump | model/loop.sp | up and dn through bridges with 10 ps edges into a current source of Icp / rscale into vcp. |
| filter | analog/lpf.sp | The filter netlist itself, with its transistor preset switches, so the deck loads the ASAP7 models. |

The oscillator is compiled by OpenVAF to build/model/vco.osdi and loaded with `pre_osdi`. It uses only continuous-time Verilog-A plus `$abstime` and `$bound_step`.

## Deck parameters

model/loop.sp is a fragment. The deck that includes it must first give the corner's models and the .params vdd, rscale and cscale (the run's header), the lpf subcircuit, wire.sp, a reference source on node `ref`, and these parameters.

| parameter | meaning | default in mpclk.behave |
|---|---|---|
| loop_n | division ratio, 10 to 13 | 13 |
| loop_vmid | vmid and the oscillator's centre voltage (V) | 0.30 |
| loop_release | time at which preset falls and rst releases the divider and detector (s) | 20 ns |
| vco_f0, vco_kvco | free-running frequency at vmid (Hz) and fine gain (Hz/V) | N x 250 MHz x 1.01, 1.2 GHz/V |
| vco_fpole | vring pole (Hz), 0 for none | 0 |
| vco_tres | time past each ph0 edge at which a time point is placed (s) | 0.2 ps |
| cp_icp | pump current before the 1 / rscale scaling (A) | 200 uA |
| cp_tedge | pump switching edge (s) | 10 ps |
| pfd_tcq | detector clock to up or dn (s) | 25 ps |
| pfd_treset, pfd_treset_q | delay from both flops set to their reset, and reset to output (s) | 40 ps, 20 ps |
| pfd_tw | flag sampling delay Tw (s) | 40 ps |
| div_tcq | divider clock to fb (s) | 30 ps |

Up and dn overlap by pfd_treset + pfd_treset_q (60 ps by default). These timings and f0 and Kvco are placeholders until they are fitted per corner from the block benches.

## Time step

The adc_bridge that clocks the divider decides at accepted time points, so an edge can be seen up to one step late. The oscillator bounds the step with `$bound_step` so that a time point falls vco_tres after every rising and falling crossing of ph0. The divider therefore sees each edge exactly vco_tres plus the bridge's 1 ps late, a fixed offset, and its jitter is far below 0.1 ps. Elsewhere the step is bounded by 100 ps. The reference source ramps in 1 ps, so its bridge fires at the ramp's end, which is a breakpoint.

At the operating point the oscillator's phase node is held at zero, since ngspice raises neither analysis("static") nor analysis("ic") there. vctrl must also sit at vmid at that point, which the preset switches (or an .ic) provide.

## Figures

mpclk.behave releases the loop with f0 1% off the target and the first reference edge 150 ps after the first fb edge, lets it acquire for 2 us, then delays the reference by 100 ps and runs 1.5 us more. It prints these figures.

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

mpclk/loop.py gives the open-loop gain G(s) = Icp / (2 pi) Z(s) 2 pi Kvco / s / N exp(-s Td), with Z the filter's transimpedance to vctrl, Td = 2 ns (half a reference period) and the optional vring pole. Icp scales as 1 / rscale. The behavioural loop needs no explicit Td, because its detector samples once a reference period by construction.

| figure (tt, N = 12, Kvco 1.2 GHz/V) | linear model | mpclk architecture, Loop |
|---|---|---|
| bandwidth | 7.86 MHz | 7.9 MHz |
| phase margin | 66.1 degrees | 66.1 degrees |
| phase margin with a 300 MHz vring pole | 64.6 degrees | 64.6 degrees |
| worst margin over N = 10 to 13, Kvco 0.9 to 1.5 GHz/V, R and C each +-20% | 59.7 degrees | 59.7 degrees |
| the same with the vring pole | 57.5 degrees | 57.5 degrees |
| filter transimpedance at 250 MHz | 464 ohm | 464 ohm |

The worst case is N = 10, Kvco 1.5 GHz/V with R and C both 20% high. `phase_step` and `step_figures` give the linear response to a reference phase step, which the tests compare with the behavioural loop within 20%.

## Not modelled yet

The logic is not in the loop (no d_cosim), so the runs start with the band already set and the filter preset. The pump has no compliance, leakage or up and dn mismatch, and vmid is an ideal source. The parameters are not fitted from the block benches, and a run at ss or ff changes only the filter, the models and Icp through rscale.
