* Behavioural loop controls from the logic

* Reset
* rst_n rises at loop_release. The deck drives the register bus (dwe, da3 to
* da0, dw7 to dw0), gives the logic's library (logic_model) and sets fband
* from the band code on node code.
* Verilator starts every input at 0 and resets only on a falling edge of
* rst_n, so rst_n starts high and falls at 1 ns, as at power-up.
Vrstn rstn 0 pwl(0 {vdd} 1n {vdd} 1.001n 0 {loop_release} 0 {loop_release+1p} {vdd})
Arstn [rstn] [drstn] bridge_in
Ann dd_out logic_zero

* Logic
* The inputs are clk_ref, rst_n, early, late, dd_out, reg_we, reg_addr[3:0],
* reg_wdata[7:0]; the outputs band[6:0], bias_en, vc_preset, cp_en, pfd_rst,
* div_rst, div_n[1:0], locked, cal_fail.
Alogic [dref drstn dearly dlate dd_out dwe da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [lb6 lb5 lb4 lb3 lb2 lb1 lb0 lbias lpreset lcp_en lpfd_rst ldiv_rst ln1 ln0 dlocked dcal_fail] logic_model

* Logic clock to output
* The logic's outputs change logic_tcq after clk_ref, so the detector and
* divider see a reset released at a reference edge from the next edge on.
Adelay_b6 lb6 db6 logic_delay
Adelay_b5 lb5 db5 logic_delay
Adelay_b4 lb4 db4 logic_delay
Adelay_b3 lb3 db3 logic_delay
Adelay_b2 lb2 db2 logic_delay
Adelay_b1 lb1 db1 logic_delay
Adelay_b0 lb0 db0 logic_delay
Adelay_preset lpreset dpreset logic_delay
Adelay_cp_en lcp_en dcp_en logic_delay
Adelay_pfd_rst lpfd_rst dpfd_rst logic_delay
Adelay_div_rst ldiv_rst ddiv_rst logic_delay
Adelay_n1 ln1 dn1 logic_delay
Adelay_n0 ln0 dn0 logic_delay

* Band and preset as levels
Aband [db6 db5 db4 db3 db2 db1 db0 dpreset dlocked dcal_fail]
+ [band6 band5 band4 band3 band2 band1 band0 presetl lockm calfailm] level_out
Bpreset preset 0 V={vdd}*v(presetl)
Bcode code 0 V=64*v(band6)+32*v(band5)+16*v(band4)+8*v(band3)+4*v(band2)+2*v(band1)+v(band0)

.model logic_delay d_buffer(rise_delay={logic_tcq} fall_delay={logic_tcq})
.model level_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model logic_zero d_pulldown(load=0)
