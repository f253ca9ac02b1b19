* Ring start from the latched pattern and from power-up

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.include analog/wire.sp
.include analog/solver.sp
.include analog/bias.sp
.include analog/vcotail.sp
.include analog/delaycell.sp
.include analog/phbuf.sp
.include analog/ring.sp

* oscillator with its bias and buffers
.subckt oscillator r0 r1 r2 r3 r4 r5 r6 r7 supply band6 band5 band4 band3 band2 band1 band0 vctrl vss
xbias supply iref_band iref_cp vmid supply vss bias
Ncpdiode iref_cp iref_cp supply supply pmos_lvt l=40n nfin=4
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid supply vring supply vss vcotail     $ preset with bias_en, as from reset
xring r0 r1 r2 r3 r4 r5 r6 r7 vring vss ring
xbuf0 r0 supply supply supply vss vss vss vss supply supply supply ph0 supply vss phbuf
xbuf1 r1 supply supply supply vss vss vss vss supply supply supply ph1 supply vss phbuf
xbuf2 r2 supply supply supply vss vss vss vss supply supply supply ph2 supply vss phbuf
xbuf3 r3 supply supply supply vss vss vss vss supply supply supply ph3 supply vss phbuf
xbuf4 r4 supply supply supply vss vss vss vss supply supply supply ph4 supply vss phbuf
xbuf5 r5 supply supply supply vss vss vss vss supply supply supply ph5 supply vss phbuf
xbuf6 r6 supply supply supply vss vss vss vss supply supply supply ph6 supply vss phbuf
xbuf7 r7 supply supply supply vss vss vss vss supply supply supply ph7 supply vss phbuf
Cspine0 ph0 vss {25f*cscale}
Cspine1 ph1 vss {25f*cscale}
Cspine2 ph2 vss {25f*cscale}
Cspine3 ph3 vss {25f*cscale}
Cspine4 ph4 vss {25f*cscale}
Cspine5 ph5 vss {25f*cscale}
Cspine6 ph6 vss {25f*cscale}
Cspine7 ph7 vss {25f*cscale}
Cwiref_band iref_band vss {cwire}
Cwiref_cp iref_cp vss {cwire}
Cwvmid vmid vss {cwire}
Cwvring vring vss {cwire}
Cwph0 ph0 vss {cwire}
Cwph1 ph1 vss {cwire}
Cwph2 ph2 vss {cwire}
Cwph3 ph3 vss {cwire}
Cwph4 ph4 vss {cwire}
Cwph5 ph5 vss {cwire}
Cwph6 ph6 vss {cwire}
Cwph7 ph7 vss {cwire}
.ends oscillator

* supplies and controls
Vdd vdd 0 {vdd}
Vramp ramp 0 pwl(0 0 2n {vdd})
Vctrl vctrl 0 0.30
Vhigh high 0 {vdd}
Vrampctrl rampctrl 0 pwl(0 0 2n 0.30)

* latched pattern at the top band
xtop a0 a1 a2 a3 a4 a5 a6 a7 vdd high high high high high high high vctrl 0 oscillator

* latched pattern at the bottom band
xbottom b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 0 0 0 0 0 0 vctrl 0 oscillator

* power-up at band 64, supply and control ramped from zero
* preset rises with the supply, so the tail's gate filters are shorted and the ring starts within tens of ns.
xpower c0 c1 c2 c3 c4 c5 c6 c7 ramp ramp 0 0 0 0 0 0 rampctrl 0 oscillator

* Hold outp = outn in every stage, alternating stage to stage
* The operating point is solved with these held, so each tail starts settled in the stuck state.
.ic v(a0)=0.45 v(a4)=0.45 v(a5)=0 v(a1)=0 v(a2)=0.45 v(a6)=0.45 v(a7)=0 v(a3)=0
.ic v(b0)=0.35 v(b4)=0.35 v(b5)=0 v(b1)=0 v(b2)=0.35 v(b6)=0.35 v(b7)=0 v(b3)=0

.options method=trap
.tran 4p 40n 0 4p

* Measure the frequency late in the run
.meas tran top_start when v(a0)=0.15 rise=3
.meas tran top_t1 when v(a0)=0.15 rise=1 td=16n
.meas tran top_t2 when v(a0)=0.15 rise=11 td=16n
.meas tran top_ghz param='10/(top_t2-top_t1)/1e9'
.meas tran bottom_start when v(b0)=0.15 rise=3
.meas tran bottom_t1 when v(b0)=0.15 rise=1 td=16n
.meas tran bottom_t2 when v(b0)=0.15 rise=5 td=16n
.meas tran bottom_ghz param='4/(bottom_t2-bottom_t1)/1e9'
.meas tran power_start when v(c0)=0.15 rise=3
.meas tran power_t1 when v(c0)=0.15 rise=1 td=36n
.meas tran power_t2 when v(c0)=0.15 rise=3 td=36n
.meas tran power_ghz param='2/(power_t2-power_t1)/1e9'
.meas tran end_time find v(vdd) at=40n

.end
