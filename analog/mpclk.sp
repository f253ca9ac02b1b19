* mpclk top

.subckt mpclk ref_in clk_ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ band6 band5 band4 band3 band2 band1 band0 bias_en vc_preset cp_en pfd_rst div_rst n1 n0
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0
+ t4_4 t4_3 t4_2 t4_1 t4_0 t5_4 t5_3 t5_2 t5_1 t5_0 t6_4 t6_3 t6_2 t6_1 t6_0 t7_4 t7_3 t7_2 t7_1 t7_0
+ dd_sel2 dd_sel1 dd_sel0 dd_chop dd_out early late vdd vss

* reference and detector
xref ref_in clk_ref vdd vss refbuf
xpfd clk_ref fb pfd_rst up upb dn dnb early late vdd vss pfd

* pump, filter and bias
xcp up upb dn dnb cp_en iref_cp vcp vdd vss cp
xlpf vcp vctrl vmid vc_preset vdd vss lpf
xbias bias_en iref_band iref_cp vmid vdd vss bias

* oscillator
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid vc_preset vring vdd vss vcotail
xring r0 r1 r2 r3 r4 r5 r6 r7 vring vss ring

* phase buffers
xbuf0 r0 t0_4 t0_3 t0_2 t0_1 t0_0 ph0 vdd vss phbuf
xbuf1 r1 t1_4 t1_3 t1_2 t1_1 t1_0 ph1 vdd vss phbuf
xbuf2 r2 t2_4 t2_3 t2_2 t2_1 t2_0 ph2 vdd vss phbuf
xbuf3 r3 t3_4 t3_3 t3_2 t3_1 t3_0 ph3 vdd vss phbuf
xbuf4 r4 t4_4 t4_3 t4_2 t4_1 t4_0 ph4 vdd vss phbuf
xbuf5 r5 t5_4 t5_3 t5_2 t5_1 t5_0 ph5 vdd vss phbuf
xbuf6 r6 t6_4 t6_3 t6_2 t6_1 t6_0 ph6 vdd vss phbuf
xbuf7 r7 t7_4 t7_3 t7_2 t7_1 t7_0 ph7 vdd vss phbuf

* divider on ph0, with an equal dummy on every other phase
xdiv ph0 n1 n0 div_rst fb vdd vss divider
xdivdummy1 ph1 vdd vss divload
xdivdummy2 ph2 vdd vss divload
xdivdummy3 ph3 vdd vss divload
xdivdummy4 ph4 vdd vss divload
xdivdummy5 ph5 vdd vss divload
xdivdummy6 ph6 vdd vss divload
xdivdummy7 ph7 vdd vss divload

* duty detector
xdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dd_sel2 dd_sel1 dd_sel0 dd_chop clk_ref dd_out vdd vss dutydet

* local nets
Cw_fb fb vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_iref_cp iref_cp vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_iref_band iref_band vss {cwire}
Cw_vring vring vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
.ends mpclk
