* Rising-edge spacing at both trim ends

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 trim=0
.include analog/wire.sp
.include analog/solver.sp
.include analog/vcotail.sp
.include analog/delaycell.sp
.include analog/phbuf.sp
.include analog/ring.sp

* Supply and band 60, near 3.25 GHz
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.30
Vmid vmid 0 0.30
Vband6 band6 0 0
Vband5 band5 0 {vdd}
Vband4 band4 0 {vdd}
Vband3 band3 0 {vdd}
Vband2 band2 0 {vdd}
Vband1 band1 0 0
Vband0 band0 0 0

* Sink a fixed band reference
Nrefload iref_band iref_band vdd vdd pmos_lvt l=40n nfin=1
Iref iref_band 0 20u

* Every trim enable of every buffer at the same level: low gives code 63, high code 0
Vtrim trim 0 {trim}

* Tail, ring and buffers
xtail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vmid 0 vring vdd 0 vcotail     $ preset low, as in lock
xring r0 r1 r2 r3 r4 r5 r6 r7 vring 0 ring
xbuf0 r0 trim trim trim trim trim trim trim trim trim trim ph0 vdd 0 phbuf
xbuf1 r1 trim trim trim trim trim trim trim trim trim trim ph1 vdd 0 phbuf
xbuf2 r2 trim trim trim trim trim trim trim trim trim trim ph2 vdd 0 phbuf
xbuf3 r3 trim trim trim trim trim trim trim trim trim trim ph3 vdd 0 phbuf
xbuf4 r4 trim trim trim trim trim trim trim trim trim trim ph4 vdd 0 phbuf
xbuf5 r5 trim trim trim trim trim trim trim trim trim trim ph5 vdd 0 phbuf
xbuf6 r6 trim trim trim trim trim trim trim trim trim trim ph6 vdd 0 phbuf
xbuf7 r7 trim trim trim trim trim trim trim trim trim trim ph7 vdd 0 phbuf
Cspine0 ph0 0 {25f*cscale}
Cspine1 ph1 0 {25f*cscale}
Cspine2 ph2 0 {25f*cscale}
Cspine3 ph3 0 {25f*cscale}
Cspine4 ph4 0 {25f*cscale}
Cspine5 ph5 0 {25f*cscale}
Cspine6 ph6 0 {25f*cscale}
Cspine7 ph7 0 {25f*cscale}

* Lead the operating point off the ring's balance point
* The ring's spacing pattern from start-up decays slowly, so edges are read after 7.5 ns.
.nodeset v(r0)=0 v(r4)=0.4

.options method=trap
.tran 1p 9.3n 0 1p

.control
* run with every cell in (code 63), then every cell out (code 0)
foreach level 0 0.7
  alterparam trim = $level
  reset
  run
  meas tran tend find v(vring) at=9.29n
  meas tran first when v(ph0)=0.35 rise=1 td=7.5n
  meas tran last when v(ph0)=0.35 rise=5 td=7.5n
  meas tran fall0 when v(ph0)=0.35 fall=1 td=7.5n
  let period = (last - first)/4
  let f_ghz = 1e-9/period
  let duty0 = 100*((fall0 - first)/period - floor((fall0 - first)/period))
  echo "trim level $level V: f $&f_ghz GHz, ph0 duty $&duty0 %"

  * mean offset of each phase within its own ph0 cycle, so a slow drift of the period drops out
  foreach phase 1 2 3 4 5 6 7
    let total = 0
    foreach cycle 1 2 3 4
      meas tran reference when v(ph0)=0.35 rise=$cycle td=7.5n
      let following = $cycle + 1
      meas tran nextreference when v(ph0)=0.35 rise=$&following td=7.5n
      meas tran edge when v(ph$phase)=0.35 rise=1 td=reference
      let total = total + (edge - reference)/(nextreference - reference)
    end
    let error_ps = (total/4 - $phase/8)*period*1e12
    echo "  ph$phase rising edge off ideal $&error_ps ps"
  end
  destroy all
end
.endc

.end
