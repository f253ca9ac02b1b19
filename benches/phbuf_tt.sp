* Phase buffer duty against trim code, tt

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/phbuf.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.param vring=0.45 period=307.7p
.param b4=0 b3=0 b2=0 b1=0 b0=0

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

* Trim code
Vtrim4 trim4 0 {vdd*b4}
Vtrim3 trim3 0 {vdd*b3}
Vtrim2 trim2 0 {vdd*b2}
Vtrim1 trim1 0 {vdd*b1}
Vtrim0 trim0 0 {vdd*b0}

* Buffer and spine
X1 node trim4 trim3 trim2 trim1 trim0 out vdd 0 phbuf
Cspine out 0 25f

.tran 0.5p 6n

.control
set codes = ( 0 8 15 16 24 31 )
foreach code $codes
  * set the trim bits
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*bit4
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  run

  * measure after 11 settling cycles
  meas tran tin when v(node)=0.225 rise=12
  meas tran trise when v(out)=0.35 rise=12
  meas tran tfall when v(out)=0.35 fall=12
  meas tran tnext when v(out)=0.35 rise=13
  meas tran tend when v(out)=0.35 fall=17
  let delay_ps = (trise - tin)*1e12
  let duty_pct = 100*(tfall - trise)/(tnext - trise)
  echo "code $code: rise delay $&delay_ps ps, duty $&duty_pct %"
  destroy all
end
.endc

.end
