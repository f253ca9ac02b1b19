* Divider at 3.25 GHz, N = 10 to 13

* Run from a folder whose .spiceinit adds the repository root to sourcepath.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/dffr.sp
.include analog/prescaler.sp
.include analog/divctl.sp
.include analog/divider.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1

* Start from power-up with reset held, because the operating point of the
* TSPC and flip-flop nodes does not converge at every corner.

* supplies
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock source and a driver of 6 fins
Vsrc src 0 pulse(0 {vdd} 0 20p 20p 133.85p 307.69p)
Ndrive1_n clkb src 0 0 nmos_rvt l=20n nfin=6
Ndrive1_p clkb src vdd vdd pmos_rvt l=20n nfin=6
Ndrive2_n clkd clkb 0 0 nmos_rvt l=20n nfin=6
Ndrive2_p clkd clkb vdd vdd pmos_rvt l=20n nfin=6
Vsense clkd clk 0

* reset and ratio, one 20 ns segment for each N (65 clock cycles)
Vrst rstsrc 0 pwl(0 {vdd} 2.1n {vdd} 2.13n 0 19.97n 0 20n {vdd} 22.1n {vdd} 22.13n 0
+ 39.97n 0 40n {vdd} 42.1n {vdd} 42.13n 0 59.97n 0 60n {vdd} 62.1n {vdd} 62.13n 0)
Vn1 n1src 0 pwl(0 0 40.5n 0 40.53n {vdd})
Vn0 n0src 0 pwl(0 0 20.5n 0 20.53n {vdd} 40.5n {vdd} 40.53n 0 60.5n 0 60.53n {vdd})
Nrst1_n rstb rstsrc 0 0 nmos_rvt l=20n nfin=3
Nrst1_p rstb rstsrc vdd vdd pmos_rvt l=20n nfin=3
Nrst2_n rst rstb 0 0 nmos_rvt l=20n nfin=3
Nrst2_p rst rstb vdd vdd pmos_rvt l=20n nfin=3
Nn11_n n1b n1src 0 0 nmos_rvt l=20n nfin=3
Nn11_p n1b n1src vdd vdd pmos_rvt l=20n nfin=3
Nn12_n n1 n1b 0 0 nmos_rvt l=20n nfin=3
Nn12_p n1 n1b vdd vdd pmos_rvt l=20n nfin=3
Nn01_n n0b n0src 0 0 nmos_rvt l=20n nfin=3
Nn01_p n0b n0src vdd vdd pmos_rvt l=20n nfin=3
Nn02_n n0 n0b 0 0 nmos_rvt l=20n nfin=3
Nn02_p n0 n0b vdd vdd pmos_rvt l=20n nfin=3

* divider and the detector's fb input inverter
Xdivider clk n1 n0 rst fb vdiv 0 divider
Nload_n fb_n fb 0 0 nmos_rvt l=20n nfin=3
Nload_p fb_n fb vdd vdd pmos_rvt l=20n nfin=3
Cfb_n fb_n 0 {cwire}

.tran 1p 80n uic
.save v(clk) v(rst) v(fb) v(xdivider.count) v(xdivider.mc) i(vdiv) i(vsense)

* fb period for each N, from the second to the fifth edge
* At N = 12 and 13 only four edges fit in a segment, so those take the second to the fourth.
.meas tran a10 when v(fb)={vdd/2} rise=2 td=2n
.meas tran b10 when v(fb)={vdd/2} rise=5 td=2n
.meas tran a11 when v(fb)={vdd/2} rise=2 td=22n
.meas tran b11 when v(fb)={vdd/2} rise=5 td=22n
.meas tran a12 when v(fb)={vdd/2} rise=2 td=42n
.meas tran b12 when v(fb)={vdd/2} rise=4 td=42n
.meas tran a13 when v(fb)={vdd/2} rise=2 td=62n
.meas tran b13 when v(fb)={vdd/2} rise=4 td=62n
.meas tran period10_ps param='(b10-a10)/3*1e12'
.meas tran period11_ps param='(b11-a11)/3*1e12'
.meas tran period12_ps param='(b12-a12)/2*1e12'
.meas tran period13_ps param='(b13-a13)/2*1e12'
.meas tran ratio10 param='(b10-a10)/3/307.69p'
.meas tran ratio11 param='(b11-a11)/3/307.69p'
.meas tran ratio12 param='(b12-a12)/2/307.69p'
.meas tran ratio13 param='(b13-a13)/2/307.69p'

* delay from reset release to the first fb edge
.meas tran r10 when v(rst)={vdd/2} fall=1 td=2n
.meas tran r11 when v(rst)={vdd/2} fall=1 td=22n
.meas tran r12 when v(rst)={vdd/2} fall=1 td=42n
.meas tran r13 when v(rst)={vdd/2} fall=1 td=62n
.meas tran f10 when v(fb)={vdd/2} rise=1 td=2n
.meas tran f11 when v(fb)={vdd/2} rise=1 td=22n
.meas tran f12 when v(fb)={vdd/2} rise=1 td=42n
.meas tran f13 when v(fb)={vdd/2} rise=1 td=62n
.meas tran start10_ps param='(f10-r10)*1e12'
.meas tran start11_ps param='(f11-r11)*1e12'
.meas tran start12_ps param='(f12-r12)*1e12'
.meas tran start13_ps param='(f13-r13)*1e12'
.meas tran extra10_ps param='(f10-r10-10*307.69p)*1e12'
.meas tran extra11_ps param='(f11-r11-11*307.69p)*1e12'
.meas tran extra12_ps param='(f12-r12-12*307.69p)*1e12'
.meas tran extra13_ps param='(f13-r13-13*307.69p)*1e12'

* first clock edge after release, and its latency to fb
.meas tran c13 when v(clk)={vdd/2} rise=1 td=62.1n
.meas tran latency13_ps param='(f13-c13-13*307.69p)*1e12'

* divider power at N = 13, over two fb periods
.meas tran idiv avg i(vdiv) from=66n to=73.99994n
.meas tran power_uw param='-idiv*vdd*1e6'

* charge into clk over one rising edge, as a capacitance
.meas tran qrise integ i(vsense) from=75.9n to=76.1n
.meas tran cin_ff param='qrise/vdd*1e15'

.meas tran vend find v(clk) at=79.99n
.end
