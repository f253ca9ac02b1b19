* Tail current from bias enable at tt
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
.include analog/divider.sp

* Supply
Vdd vdd 0 {vdd}

* Raise bias_en and preset at 1 ns, drop preset at 250 ns
* The sequencer drops preset at 808 ns. The earlier fall keeps the run short and still follows the settling.
Venable enable_source 0 pwl(0 0 1n 0 1.03n {vdd})
Vpreset preset_source 0 pwl(0 0 1n 0 1.03n {vdd} 250n {vdd} 250.03n 0)
Renable enable_source bias_en 100
Rpreset preset_source preset 100
Cenable bias_en 0 {cwire}
Cpreset preset 0 {cwire}

* Bias, with the pump's reference diode as its load
xbias bias_en iref_band iref_cp vmid vdd 0 bias
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4

* Tail at band 64, vctrl at vmid, current metered into the ring
xtail vdd 0 0 0 0 0 0 iref_band vmid vmid preset tail vdd 0 vcotail
Vmeter tail vring 0

* Ring, phase buffers at mid-scale trim, spines and divider dummies
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring
xbuf0 r0 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph0 vdd 0 phbuf
xbuf1 r1 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph1 vdd 0 phbuf
xbuf2 r2 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph2 vdd 0 phbuf
xbuf3 r3 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph3 vdd 0 phbuf
xbuf4 r4 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph4 vdd 0 phbuf
xbuf5 r5 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph5 vdd 0 phbuf
xbuf6 r6 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph6 vdd 0 phbuf
xbuf7 r7 vdd vdd vdd 0 0 0 0 vdd vdd vdd ph7 vdd 0 phbuf
Cspine0 ph0 0 {25f*cscale}
Cspine1 ph1 0 {25f*cscale}
Cspine2 ph2 0 {25f*cscale}
Cspine3 ph3 0 {25f*cscale}
Cspine4 ph4 0 {25f*cscale}
Cspine5 ph5 0 {25f*cscale}
Cspine6 ph6 0 {25f*cscale}
Cspine7 ph7 0 {25f*cscale}
xdivload0 ph0 vdd 0 divload
xdivload1 ph1 vdd 0 divload
xdivload2 ph2 vdd 0 divload
xdivload3 ph3 vdd 0 divload
xdivload4 ph4 vdd 0 divload
xdivload5 ph5 vdd 0 divload
xdivload6 ph6 vdd 0 divload
xdivload7 ph7 vdd 0 divload

* Wire loads
Cwiref_band iref_band 0 {cwire}
Cwiref_cp iref_cp 0 {cwire}
Cwvmid vmid 0 {cwire}
Cwtail tail 0 {cwire}
Cwvring vring 0 {cwire}

* Average the metered current
* A bench-side copy of the meter's current into two 1 ns RC poles removes the ring's ripple and lags the
* envelope by about 2 ns. It draws nothing from the circuit.
Fcopy 0 tail_copy Vmeter 1
Rcopy tail_copy 0 1k
Ccopy tail_copy 0 1p
Ebuffer tail_buffer 0 tail_copy 0 1
Raverage tail_buffer tail_average 1k
Caverage tail_average 0 1p

* Start from a disabled bias, led off the ring's balance point
.nodeset v(r0)=0 v(r4)=0.1 v(xbias.enb)=0.7 v(xbias.core_n)=0.2 v(xbias.core_b)=0.2

.options method=trap
.save i(vmeter) v(tail_average) v(r0) v(r4) v(ph0) v(xtail.bias) v(iref_band) v(xtail.ctat_gate) v(xtail.ctat_m) v(vmid)

.control
tran 2p 290n 0 2p

* Tail current in mA, averaged
let itail = v(tail_average)
meas tran settled avg itail from=230n to=248n
meas tran after avg itail from=280n to=290n

* Settle to 1% of the value before preset falls
let error = abs(itail / settled - 1)
meas tran settle_at when error=0.01 cross=last from=1.5n to=248n
let settle_ns = (settle_at - 1n) * 1e9
let late_ns = settle_ns - 192
print settle_ns late_ns

* Shortfall when the first band trial starts
meas tran first_trial find itail at=210n
let itail_210_ua = first_trial * 1e3
let shortfall_210_pct = (first_trial / settled - 1) * 100
print itail_210_ua shortfall_210_pct

* Step when preset falls
meas tran step_peak max itail from=250n to=270n
meas tran step_dip min itail from=250n to=270n
meas tran just_after avg itail from=255n to=265n
let step_after_pct = (just_after / settled - 1) * 100
let step_peak_pct = (step_peak / settled - 1) * 100
let step_dip_pct = (step_dip / settled - 1) * 100
let step_end_pct = (after / settled - 1) * 100
let itail_settled_ua = settled * 1e3
print itail_settled_ua step_after_pct step_peak_pct step_dip_pct step_end_pct

* Ring running before and after preset falls
meas tran ring_low min v(r0) from=230n to=248n
meas tran ring_high max v(r0) from=230n to=248n
meas tran ring_t1 when v(ph0)=0.35 rise=1 td=230n
meas tran ring_t2 when v(ph0)=0.35 rise=11 td=230n
let ring_swing_v = ring_high - ring_low
let ring_ghz = 10 / (ring_t2 - ring_t1) / 1e9
meas tran late_t1 when v(ph0)=0.35 rise=1 td=278n
meas tran late_t2 when v(ph0)=0.35 rise=11 td=278n
let late_ring_ghz = 10 / (late_t2 - late_t1) / 1e9
meas tran start_at when v(ph0)=0.35 rise=3
let ring_start_ns = (start_at - 1n) * 1e9
print ring_swing_v ring_ghz late_ring_ghz ring_start_ns
.endc
.end
