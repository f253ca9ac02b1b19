* Charge pump currents, matching and leakage at tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.include analog/wire.sp
.include analog/solver.sp
.include analog/cp.sp
.options klu

* supply and reference sink
* A 20 uA/rscale source into an NMOS diode stands in for the bias block's sink.
vdd vdd 0 {vdd}
iset vdd bias_gate {20u/rscale}
Nbias_diode bias_gate bias_gate 0 0 nmos_lvt l=40n nfin=4
Nbias_sink iref bias_gate 0 0 nmos_lvt l=40n nfin=4

* pump inputs, all off
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vcp vcp 0 0.3
xcp up upb dn dnb en iref vcp vdd 0 cp

.control
let supply = 0.7

* leakage with up and dn off
dc vcp 0.15 0.5 0.01
let leak = abs(i(vcp))
let ileak_max_na = vecmax(leak)*1e9
let supply_ua = -i(vdd)[15]*1e6

* up current
alter vup dc=supply
alter vupb dc=0
dc vcp 0.15 0.5 0.01
let iup = i(vcp)

* down current
alter vup dc=0
alter vupb dc=supply
alter vdn dc=supply
alter vdnb dc=0
dc vcp 0.15 0.5 0.01
let idn = -i(vcp)

* both on with en low, which must steer both to the dummy
alter ven dc=0
alter vup dc=supply
alter vupb dc=0
dc vcp 0.15 0.5 0.01
let disabled = abs(i(vcp))
let ien_low_max_na = vecmax(disabled)*1e9

* figures
let mismatch = 100*(dc3.idn/dc2.iup - 1)
let mismatch_max_pct = vecmax(abs(mismatch))
let icp_ua = dc2.iup[15]*1e6
let iup_min_ua = vecmin(dc2.iup)*1e6
let iup_max_ua = vecmax(dc2.iup)*1e6
let offset_ps = 4000*dc1.ileak_max_na*1e-9/dc2.iup[15]
let ileak_max_na = dc1.ileak_max_na
let ien_low_max_na = dc4.ien_low_max_na
let supply_ua = dc1.supply_ua
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "icp_ua = $&icp_ua"
echo "iup_min_ua = $&iup_min_ua"
echo "iup_max_ua = $&iup_max_ua"
echo "ileak_max_na = $&ileak_max_na"
echo "offset_ps = $&offset_ps"
echo "ien_low_max_na = $&ien_low_max_na"
echo "supply_ua = $&supply_ua"
.endc
.end
