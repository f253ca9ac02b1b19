* Filter preset at ss
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/bias.sp
.include analog/lpf.sp
.temp 125
.param vdd=0.665 rscale=1.2 cscale=1.2

* Supply
Vdd vdd 0 {vdd}

* Raise bias_en and vc_preset together at 2 ns
Vstart start 0 pwl(0 0 2n 0 2.03n {vdd})
Renable start bias_en 100
Rpreset start vc_preset 100
Cenable bias_en 0 {cwire}
Cpreset vc_preset 0 {cwire}

* Blocks
xbias bias_en iref_band iref_cp vmid vdd 0 bias
xlpf vcp vctrl vmid vc_preset vdd 0 lpf

* Stand-in reference loads
* Each diode repeats the reference diode of the pump or of the tail, which the bias sinks from.
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4
Nbanddiode iref_band iref_band vdd vdd pmos_lvt l=40n nfin=120

* Start the filter empty
.ic v(vcp)=0 v(vctrl)=0 v(xlpf.vc1)=0

.options method=trap

.control
tran 10p 300n

* Settle to 5 mV of vmid's final value
meas tran vmid_end find v(vmid) at=300n
let vctrl_err = abs(v(vctrl) - vmid_end)
let vcp_err = abs(v(vcp) - vmid_end)
let vc1_err = abs(v(xlpf.vc1) - vmid_end)
meas tran vctrl_at when vctrl_err=5m cross=last
meas tran vcp_at when vcp_err=5m cross=last
meas tran vc1_at when vc1_err=5m cross=last
let preset_vctrl_ns = (vctrl_at - 2n) * 1e9
let preset_vcp_ns = (vcp_at - 2n) * 1e9
let preset_vc1_ns = (vc1_at - 2n) * 1e9
let worst = max(vctrl_at, max(vcp_at, vc1_at))
let preset_ns = (worst - 2n) * 1e9
print vmid_end preset_vctrl_ns preset_vcp_ns preset_vc1_ns preset_ns
.endc
.end
