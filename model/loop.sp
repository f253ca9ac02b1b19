* Behavioural loop

* Supplies
Vdd vdd 0 {vdd}
Vmid vmid 0 {loop_vmid}
Vstart start 0 {vdd*div_start}
Astart [start] [dstart] bridge_in

* Reference input
* The reference ramps in 1 ps, so the bridge sees each edge at the ramp's
* end, a breakpoint, rather than at whichever step falls inside a slow edge.
Aref [ref] [dref] bridge_in

* Oscillator
Nvco vctrl fband ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 vco_model
Aclk [ph0] [dclk] bridge_in

* Divider counter
* A 4-bit counter clears at N - 1, and fb follows the terminal count by one
* VCO cycle, so the first fb edge comes N cycles after rst falls. With
* div_start = 1 the reset sets the counter to 15 instead, one cycle more.
Aclear [ddiv_rst dstartb] dclear div_and
Aset [ddiv_rst dstart] dset div_and
Astartb dstart dstartb div_inv
Acnt0 dd0 dclk dset dclear q0 NULL div_flop
Acnt1 dd1 dclk dset dclear q1 NULL div_flop
Acnt2 dd2 dclk dset dclear q2 NULL div_flop
Acnt3 dd3 dclk dset dclear q3 NULL div_flop
Aq01 [q0 q1] q01 div_and
Aq012 [q0 q1 q2] q012 div_and
At1 [q1 q0] s1 div_xor
At2 [q2 q01] s2 div_xor
At3 [q3 q012] s3 div_xor
Ankeep tc keep div_inv
Ad0 [tc q0] dd0 div_nor
Ad1 [keep s1] dd1 div_and
Ad2 [keep s2] dd2 div_and
Ad3 [keep s3] dd3 div_and

* Terminal count at 9 + n1 n0
Ab0 dn0 b0 div_inv
Ab1 [dn1 dn0] b1 div_xor
Ab2 [dn1 dn0] b2 div_and
Ae0 [q0 b0] e0 div_xnor
Ae1 [q1 b1] e1 div_xnor
Ae2 [q2 b2] e2 div_xnor
Atc [e0 e1 e2 q3] tc div_and
Afb tc dclk NULL ddiv_rst dfb NULL fb_flop

* Detector
Aup one dref NULL pfdreset dup dupb pfd_flop
Adn one dfb NULL pfdreset ddn ddnb pfd_flop
Aboth [dup ddn] both pfd_resetgate
Apfdrst [both dpfd_rst] pfdreset div_or
Aone one logic_one

* Early and late flags
Alate_clk dref reflate flag_delay
Aearly_clk dfb fblate flag_delay
Alate_d [dup ddnb] lated div_and
Aearly_d [ddn dupb] earlyd div_and
Alate lated reflate NULL NULL dlate NULL div_flop
Aearly earlyd fblate NULL NULL dearly NULL div_flop

* Charge pump
* cp_en low steers both currents away from vcp.
Aupen [dup dcp_en] dupen div_and
Adnen [ddn dcp_en] ddnen div_and
Apump [dupen ddnen] [upa dna] pump_switch
Bpump 0 vcp I={cp_up}*v(upa)-{cp_dn}*v(dna)+{cp_leak}

* Loop filter
Xlpf vcp vctrl vmid preset vdd 0 lpf

* Probes for the detector's inputs and flags
Aprobe [dref dfb dlate dearly] [refm fbm latem earlym] probe_out

* Start at vmid
* The operating point needs vctrl at vmid, and preset may be low there.
.ic v(vctrl)={loop_vmid} v(vcp)={loop_vmid} v(xlpf.vc1)={loop_vmid}

* Models
* Each bridge, gate and flop has its delay set, because XSPICE defaults to
* 1 ns. A flop's delay is clk_delay plus rise_delay (or fall_delay), and the
* detector's reset path counts its or gate, so up and dn overlap by
* pfd_treset + pfd_treset_q.
.model vco_model vco f0={vco_f0} kvco={vco_kvco} vmid={loop_vmid} fpole={vco_fpole}
+ vdd={vdd} tres={vco_tres}
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={cp_tedge} t_fall={cp_tedge})
.model probe_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
.model logic_one d_pullup(load=0)
.model pfd_flop d_dff(clk_delay={pfd_tcq-1p} set_delay=1p reset_delay={pfd_treset_q-1p}
+ rise_delay=1p fall_delay=1p ic=0)
.model pfd_resetgate d_and(rise_delay={pfd_treset-1p} fall_delay={pfd_treset-1p})
.model flag_delay d_buffer(rise_delay={pfd_tw} fall_delay={pfd_tw})
.model div_flop d_dff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p ic=0)
.model fb_flop d_dff(clk_delay={div_tcq-1p} set_delay=1p reset_delay=4p
+ rise_delay=1p fall_delay=1p ic=0)
.model div_and d_and(rise_delay=1p fall_delay=1p)
.model div_or d_or(rise_delay=1p fall_delay=1p)
.model div_nor d_nor(rise_delay=1p fall_delay=1p)
.model div_xor d_xor(rise_delay=1p fall_delay=1p)
.model div_xnor d_xnor(rise_delay=1p fall_delay=1p)
.model div_inv d_inverter(rise_delay=1p fall_delay=1p)
