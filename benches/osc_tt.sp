* Oscillator at a fixed band over temperature

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.include analog/wire.sp
.include analog/solver.sp
.include analog/vcotail.sp
.include analog/delaycell.sp
.include analog/phbuf.sp
.include analog/ring.sp

* supply and controls at band 56, vctrl at vmid
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.30
Vmid vmid 0 0.30
Vband6 band6 0 0
Vband5 band5 0 {vdd}
Vband4 band4 0 {vdd}
Vband3 band3 0 {vdd}
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* Sink a fixed band reference
* This deck holds iref_band at 20 uA at every temperature, so it shows the ring and tail drift alone.
Nrefload iref_band iref_band vdd vdd pmos_lvt l=40n nfin=1
Iref iref_band 0 20u

* tail, ring and buffers
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid 0 vring vdd 0 vcotail     $ preset low, as in lock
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

* Lead the operating point off the ring's balance point
.nodeset v(r0)=0 v(r4)=0.4

.options method=trap
.tran 4p 5n 0 4p

* ring supply and current
.meas tran vring_avg avg v(vring) from=3n to=5n
.meas tran supply_ma avg i(vdd) from=3n to=5n
.meas tran end_time find v(vring) at=5n

* Measure the frequency at both ends of the temperature range
.control
foreach temperature 25 -40 125
  option temp = $temperature
  run
  meas tran t1 when v(r0)=0.2 rise=1 td=3n
  meas tran t2 when v(r0)=0.2 rise=5 td=3n
  let f_ghz = 4 / (t2 - t1) / 1e9
  echo temperature $temperature f_ghz $&f_ghz
end
.endc

.end
