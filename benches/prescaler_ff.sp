* Prescaler at the fast corner, 1.5 to 5 GHz

* Run from a folder whose .spiceinit adds the repository root to sourcepath.
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/prescaler.sp
.include analog/dffr.sp
.include analog/divctl.sp
.temp -40
.param vdd=0.735 rscale=0.8 cscale=0.8

* Start from power-up with reset held, because the operating point of the
* TSPC and flip-flop nodes does not converge at every corner.

Vdd vdd 0 {vdd}
Vlow low 0 0

* release reset after 1 ns
Vrst rstsrc 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
Nrst1_n rstb rstsrc 0 0 nmos_rvt l=20n nfin=3
Nrst1_p rstb rstsrc vdd vdd pmos_rvt l=20n nfin=3
Nrst2_n rst rstb 0 0 nmos_rvt l=20n nfin=3
Nrst2_p rst rstb vdd vdd pmos_rvt l=20n nfin=3

* 1.5 GHz source and a driver of 6 fins
Vsrc1p5 src1p5 0 pulse(0 {vdd} 0 20p 20p 313.33p 666.67p)
Ndrive1p5a_n clkb1p5 src1p5 0 0 nmos_rvt l=20n nfin=6
Ndrive1p5a_p clkb1p5 src1p5 vdd vdd pmos_rvt l=20n nfin=6
Ndrive1p5b_n clk1p5 clkb1p5 0 0 nmos_rvt l=20n nfin=6
Ndrive1p5b_p clk1p5 clkb1p5 vdd vdd pmos_rvt l=20n nfin=6

* divide by 2, loaded by the counter
Xprescaler1p5_div2 clk1p5 low out1p5_div2 rst vdd 0 prescaler
Xload1p5_div2 out1p5_div2 low low rst mcfree1p5_div2 fbfree1p5_div2 vdd 0 divctl

* divide by 3, loaded by the counter
Xprescaler1p5_div3 clk1p5 vdd out1p5_div3 rst vdd 0 prescaler
Xload1p5_div3 out1p5_div3 low low rst mcfree1p5_div3 fbfree1p5_div3 vdd 0 divctl

* 3.25 GHz source and a driver of 6 fins
Vsrc3p25 src3p25 0 pulse(0 {vdd} 0 20p 20p 133.85p 307.69p)
Ndrive3p25a_n clkb3p25 src3p25 0 0 nmos_rvt l=20n nfin=6
Ndrive3p25a_p clkb3p25 src3p25 vdd vdd pmos_rvt l=20n nfin=6
Ndrive3p25b_n clk3p25 clkb3p25 0 0 nmos_rvt l=20n nfin=6
Ndrive3p25b_p clk3p25 clkb3p25 vdd vdd pmos_rvt l=20n nfin=6

* divide by 2, loaded by the counter
Xprescaler3p25_div2 clk3p25 low out3p25_div2 rst vdd 0 prescaler
Xload3p25_div2 out3p25_div2 low low rst mcfree3p25_div2 fbfree3p25_div2 vdd 0 divctl

* divide by 3, loaded by the counter
Xprescaler3p25_div3 clk3p25 vdd out3p25_div3 rst vdd 0 prescaler
Xload3p25_div3 out3p25_div3 low low rst mcfree3p25_div3 fbfree3p25_div3 vdd 0 divctl

* 5 GHz source and a driver of 6 fins
Vsrc5 src5 0 pulse(0 {vdd} 0 20p 20p 80.00p 200.00p)
Ndrive5a_n clkb5 src5 0 0 nmos_rvt l=20n nfin=6
Ndrive5a_p clkb5 src5 vdd vdd pmos_rvt l=20n nfin=6
Ndrive5b_n clk5 clkb5 0 0 nmos_rvt l=20n nfin=6
Ndrive5b_p clk5 clkb5 vdd vdd pmos_rvt l=20n nfin=6

* divide by 2, loaded by the counter
Xprescaler5_div2 clk5 low out5_div2 rst vdd 0 prescaler
Xload5_div2 out5_div2 low low rst mcfree5_div2 fbfree5_div2 vdd 0 divctl

* divide by 3, loaded by the counter
Xprescaler5_div3 clk5 vdd out5_div3 rst vdd 0 prescaler
Xload5_div3 out5_div3 low low rst mcfree5_div3 fbfree5_div3 vdd 0 divctl

.tran 1p 10.5n uic

* division ratio over three output periods, and the output swing
.meas tran a1p5_div2 when v(out1p5_div2)={vdd/2} rise=1 td=1.5n
.meas tran b1p5_div2 when v(out1p5_div2)={vdd/2} rise=4 td=1.5n
.meas tran ratio1p5_div2 param='(b1p5_div2-a1p5_div2)/3*1.5e+09'
.meas tran high1p5_div2 max v(out1p5_div2) from=2n to=10.5n
.meas tran low1p5_div2 min v(out1p5_div2) from=2n to=10.5n
.meas tran a1p5_div3 when v(out1p5_div3)={vdd/2} rise=1 td=1.5n
.meas tran b1p5_div3 when v(out1p5_div3)={vdd/2} rise=4 td=1.5n
.meas tran ratio1p5_div3 param='(b1p5_div3-a1p5_div3)/3*1.5e+09'
.meas tran high1p5_div3 max v(out1p5_div3) from=2n to=10.5n
.meas tran low1p5_div3 min v(out1p5_div3) from=2n to=10.5n
.meas tran a3p25_div2 when v(out3p25_div2)={vdd/2} rise=1 td=1.5n
.meas tran b3p25_div2 when v(out3p25_div2)={vdd/2} rise=4 td=1.5n
.meas tran ratio3p25_div2 param='(b3p25_div2-a3p25_div2)/3*3.25e+09'
.meas tran high3p25_div2 max v(out3p25_div2) from=2n to=10.5n
.meas tran low3p25_div2 min v(out3p25_div2) from=2n to=10.5n
.meas tran a3p25_div3 when v(out3p25_div3)={vdd/2} rise=1 td=1.5n
.meas tran b3p25_div3 when v(out3p25_div3)={vdd/2} rise=4 td=1.5n
.meas tran ratio3p25_div3 param='(b3p25_div3-a3p25_div3)/3*3.25e+09'
.meas tran high3p25_div3 max v(out3p25_div3) from=2n to=10.5n
.meas tran low3p25_div3 min v(out3p25_div3) from=2n to=10.5n
.meas tran a5_div2 when v(out5_div2)={vdd/2} rise=1 td=1.5n
.meas tran b5_div2 when v(out5_div2)={vdd/2} rise=4 td=1.5n
.meas tran ratio5_div2 param='(b5_div2-a5_div2)/3*5e+09'
.meas tran high5_div2 max v(out5_div2) from=2n to=10.5n
.meas tran low5_div2 min v(out5_div2) from=2n to=10.5n
.meas tran a5_div3 when v(out5_div3)={vdd/2} rise=1 td=1.5n
.meas tran b5_div3 when v(out5_div3)={vdd/2} rise=4 td=1.5n
.meas tran ratio5_div3 param='(b5_div3-a5_div3)/3*5e+09'
.meas tran high5_div3 max v(out5_div3) from=2n to=10.5n
.meas tran low5_div3 min v(out5_div3) from=2n to=10.5n

.meas tran vend find v(rst) at=10.49n
.end
