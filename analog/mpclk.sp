* mpclk top

* The supplies come before the trim pins. ngspice takes a node that is the 100th or later on an instance line for a
* parameter when a parameter has its name, so a vdd port at the end of the 113 would become {vdd} inside.
.subckt mpclk ref_in clk_ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ band6 band5 band4 band3 band2 band1 band0 bias_en vc_preset cp_en pfd_rst div_rst n1 n0 vdd vss
+ t0_th7n t0_th6n t0_th5n t0_th4n t0_th3n t0_th2n t0_th1n t0_lsb2n t0_lsb1n t0_lsb0n
+ t1_th7n t1_th6n t1_th5n t1_th4n t1_th3n t1_th2n t1_th1n t1_lsb2n t1_lsb1n t1_lsb0n
+ t2_th7n t2_th6n t2_th5n t2_th4n t2_th3n t2_th2n t2_th1n t2_lsb2n t2_lsb1n t2_lsb0n
+ t3_th7n t3_th6n t3_th5n t3_th4n t3_th3n t3_th2n t3_th1n t3_lsb2n t3_lsb1n t3_lsb0n
+ t4_th7n t4_th6n t4_th5n t4_th4n t4_th3n t4_th2n t4_th1n t4_lsb2n t4_lsb1n t4_lsb0n
+ t5_th7n t5_th6n t5_th5n t5_th4n t5_th3n t5_th2n t5_th1n t5_lsb2n t5_lsb1n t5_lsb0n
+ t6_th7n t6_th6n t6_th5n t6_th4n t6_th3n t6_th2n t6_th1n t6_lsb2n t6_lsb1n t6_lsb0n
+ t7_th7n t7_th6n t7_th5n t7_th4n t7_th3n t7_th2n t7_th1n t7_lsb2n t7_lsb1n t7_lsb0n
+ dd_sel2 dd_sel1 dd_sel0 dd_chop dd_out early late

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
xbuf0 r0 t0_th7n t0_th6n t0_th5n t0_th4n t0_th3n t0_th2n t0_th1n t0_lsb2n t0_lsb1n t0_lsb0n ph0 vdd vss phbuf
xbuf1 r1 t1_th7n t1_th6n t1_th5n t1_th4n t1_th3n t1_th2n t1_th1n t1_lsb2n t1_lsb1n t1_lsb0n ph1 vdd vss phbuf
xbuf2 r2 t2_th7n t2_th6n t2_th5n t2_th4n t2_th3n t2_th2n t2_th1n t2_lsb2n t2_lsb1n t2_lsb0n ph2 vdd vss phbuf
xbuf3 r3 t3_th7n t3_th6n t3_th5n t3_th4n t3_th3n t3_th2n t3_th1n t3_lsb2n t3_lsb1n t3_lsb0n ph3 vdd vss phbuf
xbuf4 r4 t4_th7n t4_th6n t4_th5n t4_th4n t4_th3n t4_th2n t4_th1n t4_lsb2n t4_lsb1n t4_lsb0n ph4 vdd vss phbuf
xbuf5 r5 t5_th7n t5_th6n t5_th5n t5_th4n t5_th3n t5_th2n t5_th1n t5_lsb2n t5_lsb1n t5_lsb0n ph5 vdd vss phbuf
xbuf6 r6 t6_th7n t6_th6n t6_th5n t6_th4n t6_th3n t6_th2n t6_th1n t6_lsb2n t6_lsb1n t6_lsb0n ph6 vdd vss phbuf
xbuf7 r7 t7_th7n t7_th6n t7_th5n t7_th4n t7_th3n t7_th2n t7_th1n t7_lsb2n t7_lsb1n t7_lsb0n ph7 vdd vss phbuf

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
