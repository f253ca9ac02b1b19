* Bias currents and start-up at tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include analog/wire.sp
.include analog/bias.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1

* Supply
Vdd vdd 0 {vdd}

* Raise bias_en at 2 ns
Vstart start 0 pwl(0 0 2n 0 2.03n {vdd})
Renable start bias_en 100
Cenable bias_en 0 {cwire}

* Bias with stand-in reference loads
* Each diode repeats the reference diode of the pump or of the tail, which the bias sinks from.
xbias bias_en iref_band iref_cp vmid vdd 0 bias
Vmeter_cp cp_diode iref_cp 0
Vmeter_band band_diode iref_band 0
Ncpdiode cp_diode cp_diode vdd vdd pmos_lvt l=40n nfin=4
Nbanddiode band_diode band_diode vdd vdd pmos_lvt l=40n nfin=12

* Load vmid with a test current
Iload vmid 0 0
Cload vmid 0 {1p*cscale}

.options method=trap
.tran 1p 150n 0 1p

.control

* Sweep temperature with the bias enabled
alter Vstart pwl = [ 0 0.7 1n 0.7 ]
foreach celsius -40 25 125
  option temp=$celsius
  op
  let iref_cp_ua = i(vmeter_cp) * 1e6
  let iref_band_ua = i(vmeter_band) * 1e6
  let iref_ptat_ua = @n.xbias.nbandptat[ids] * 1e6
  let vmid_v = v(vmid)
  let power_mw = -i(vdd) * 0.7e3 - (iref_cp_ua + iref_band_ua) * 0.7e-3
  echo "temp $celsius C"
  print iref_cp_ua iref_band_ua iref_ptat_ua vmid_v power_mw
end

* Find vmid's source resistance from a 100 uA step
option temp=25
dc Iload 0 100u 100u
let vmid_source_ohm = (v(vmid)[0] - v(vmid)[1]) / 100u
print vmid_source_ohm

* Start up from en at 2 ns
alter Vstart pwl = [ 0 0 2n 0 2.03n 0.7 ]
tran 1p 150n 0 1p
meas tran icp_end find i(vmeter_cp) at=150n
meas tran iband_end find i(vmeter_band) at=150n
meas tran vmid_end find v(vmid) at=150n
let icp_err = abs(i(vmeter_cp) / icp_end - 1)
let iband_err = abs(i(vmeter_band) / iband_end - 1)
let vmid_err = abs(v(vmid) - vmid_end)
meas tran icp_at when icp_err=0.01 cross=last
meas tran iband_at when iband_err=0.01 cross=last
meas tran vmid_at when vmid_err=5m cross=last
let start_icp_ns = (icp_at - 2n) * 1e9
let start_iband_ns = (iband_at - 2n) * 1e9
let start_vmid_ns = (vmid_at - 2n) * 1e9
print start_icp_ns start_iband_ns start_vmid_ns
.endc
.end
