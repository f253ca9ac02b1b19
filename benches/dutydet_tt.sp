* Duty detector decisions, settling, ripple and power, tt

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/dutydet.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.param period=307.7p edge=20p duty=0.51 chopped=0 start=0.357 clocked=1

* Supplies
Vdd vdd 0 {vdd}

* Phases through 50 ohm
* ph0 carries the duty under test and the other seven sit at 50%. With equal edges the average is exactly duty times vdd.
Vphase source 0 pulse(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
Rphase source ph0 50
Vrest rest 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Rrest1 rest ph1 50
Rrest2 rest ph2 50
Rrest3 rest ph3 50
Rrest4 rest ph4 50
Rrest5 rest ph5 50
Rrest6 rest ph6 50
Rrest7 rest ph7 50

* Reference clock and controls
Vclock clock 0 pulse(0 {vdd*clocked} 1n 30p 30p 1.97n 4n)
Rclock clock clk 50
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vchop chop 0 {vdd*chopped}

X1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 chop clk out vdd 0 dutydet

* Averages start settled
.ic v(x1.mid0)={start} v(x1.avg0)={start}
+ v(x1.mid1)=0.35 v(x1.avg1)=0.35 v(x1.mid2)=0.35 v(x1.avg2)=0.35 v(x1.mid3)=0.35 v(x1.avg3)=0.35
+ v(x1.mid4)=0.35 v(x1.avg4)=0.35 v(x1.mid5)=0.35 v(x1.avg5)=0.35 v(x1.mid6)=0.35 v(x1.avg6)=0.35
+ v(x1.mid7)=0.35 v(x1.avg7)=0.35 v(x1.muxed)={start}
+ v(x1.refdiv)=0.35 v(x1.refmid)=0.35 v(x1.refavg)=0.35 v(x1.refmuxed)=0.35

* Hold latch in a definite state
* Its operating point is otherwise the metastable one, from which the transient stops at the first edge.
.ic v(x1.held)=0 v(x1.heldbar)=0.7

.tran 1p 13n

.control
* decisions at three clock edges
foreach chopstate 0 1
  foreach d 0.49 0.495 0.505 0.51
    alterparam chopped = $chopstate
    alterparam duty = $d
    let v0 = 0.7*$d
    alterparam start = $&v0
    reset
    run
    meas tran decision find v(out) at=12.9n
    meas tran supply avg i(vdd) from=5n to=9n
    let power_uw = -supply*0.7*1e6
    meas tran average find v(x1.avg0) at=12.9n
    let mv = (average - v(x1.refmuxed)[length(time)-1])*1000
    echo "chop $chopstate duty $d: out $&decision V, average minus reference $&mv mV, supply power $&power_uw uW"
    destroy all
  end
end

* settling from 50% to 51% and ripple at 2.5 GHz
* The clock is held low: the comparator's kick is measured by mpclk.benches.dutydet's cycle count check.
alterparam chopped = 0
alterparam duty = 0.51
alterparam start = 0.35
alterparam period = 400p
alterparam clocked = 0
reset
tran 5p 300n
meas tran final avg v(x1.avg0) from=280n to=300n
let band = 0.0005*0.7
let low = final - band
meas tran settle when v(x1.avg0)=low rise=1
meas tran ripple pp v(x1.avg0) from=290n to=300n
let settle_ns = settle*1e9
let ripple_pct = 100*ripple/0.7
echo "settling to 0.05% duty: $&settle_ns ns, ripple on the average $&ripple_pct % of duty"
.endc

.end
