* Phase buffer duty against trim code, tt

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/phbuf.sp
.include analog/divider.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.param vring=0.45 period=307.7p
.param cells=4 b2=0 b1=0 b0=0

* Supplies
Vdd vdd 0 {vdd}
Vring vring 0 {vring}

* Ring-like input
* Three inverters from a 3.25 GHz source through 50 ohm. The last two run from vring, so the buffer sees a ring node's swing and edges.
Vclock source 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rsource source drive0 50
N1 drive1 drive0 0 0 nmos_rvt l=20n nfin=2
N2 drive1 drive0 vdd vdd pmos_rvt l=20n nfin=2
N3 drive2 drive1 0 0 nmos_rvt l=20n nfin=2
N4 drive2 drive1 vring vring pmos_rvt l=20n nfin=2
N5 node drive2 0 0 nmos_rvt l=20n nfin=2
N6 node drive2 vring vring pmos_rvt l=20n nfin=2
Cnode node 0 1f

* Trim enables, active low
Vth7 th7n 0 {cells >= 7 ? 0 : vdd}
Vth6 th6n 0 {cells >= 6 ? 0 : vdd}
Vth5 th5n 0 {cells >= 5 ? 0 : vdd}
Vth4 th4n 0 {cells >= 4 ? 0 : vdd}
Vth3 th3n 0 {cells >= 3 ? 0 : vdd}
Vth2 th2n 0 {cells >= 2 ? 0 : vdd}
Vth1 th1n 0 {cells >= 1 ? 0 : vdd}
Vlsb2 lsb2n 0 {vdd*(1-b2)}
Vlsb1 lsb1n 0 {vdd*(1-b1)}
Vlsb0 lsb0n 0 {vdd*(1-b0)}

* Buffer, spine and the divider's clock input
X1 node th7n th6n th5n th4n th3n th2n th1n lsb2n lsb1n lsb0n out vdd 0 phbuf
Xtap out vdd 0 divload
Cspine out 0 25f

.options method=trap reltol=1e-3
.tran 0.5p 4.3n 0 0.5p

.control
set codes = ( 0 7 8 31 32 33 56 63 )
foreach code $codes
  * set the enables
  let c = $code
  let top = floor(c/8)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam cells = $&top
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  run

  * measure over the last two cycles, after the self-bias has settled
  meas tran tin when v(node)=0.225 rise=12
  meas tran trise when v(out)=0.35 rise=12
  meas tran tfall when v(out)=0.35 fall=12
  meas tran tnext when v(out)=0.35 rise=13
  meas tran tlast when v(out)=0.35 rise=14
  meas tran level avg v(out) from=trise to=tlast
  let delay_ps = (trise - tin)*1e12
  let duty_pct = 100*(tfall - trise)/(tnext - trise)
  let offset_pct = 100*level/0.7 - duty_pct
  echo "code $code: rise delay $&delay_ps ps, duty $&duty_pct %, mean level less duty $&offset_pct %"
  destroy all
end
.endc

.end
