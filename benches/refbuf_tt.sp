* Reference buffer edges and delay at tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.include analog/wire.sp
.include analog/solver.sp
.include analog/refbuf.sp
.options klu reltol=1e-4

* 50 ohm source with 30 ps edges and a 20 fF pad
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rsrc src ref_in 50
cpad ref_in 0 20f
xrefbuf ref_in ref vdd 0 refbuf

* clock load
* The detector's ref pin, four kit flip-flop clock pins and 2 fF of routing are taken as 5 fF, an estimate.
cload ref 0 5f

.control
tran 1p 13n
let half = 0.35
meas tran t_delay_rise trig v(ref_in) val=half rise=3 targ v(ref) val=half rise=3
meas tran t_delay_fall trig v(ref_in) val=half fall=3 targ v(ref) val=half fall=3
meas tran t_rise trig v(ref) val=0.07 rise=3 targ v(ref) val=0.63 rise=3
meas tran t_fall trig v(ref) val=0.63 fall=3 targ v(ref) val=0.07 fall=3
meas tran t_high trig v(ref) val=half rise=2 targ v(ref) val=half fall=2
meas tran i_supply avg i(vdd) from=5n to=13n
let delay_rise_ps = t_delay_rise*1e12
let delay_fall_ps = t_delay_fall*1e12
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let duty_pct = t_high*1e9/4*100
let supply_ua = -i_supply*1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
