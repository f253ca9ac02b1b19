* Bias over temperature and supply at tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.include analog/wire.sp
.include analog/solver.sp
.include analog/bias.sp

* Supply with a small signal for the sensitivities
Vdd vdd 0 dc {vdd} ac 1

* Raise bias_en at 2 ns
Vstart start 0 pwl(0 0 2n 0 2.03n {vdd})
Renable start bias_en 100
Cenable bias_en 0 {cwire}

* Bias with stand-in reference loads
* The pump's input diode and the tail's 120-fin band diode, which the bias sinks from.
xbias bias_en iref_band iref_cp vmid vdd 0 bias
Vmeter_cp cp_diode iref_cp 0
Vmeter_band band_diode iref_band 0
Ncpdiode cp_diode cp_diode vdd vdd pmos_lvt l=40n nfin=4
Nbanddiode band_diode band_diode vdd vdd pmos_lvt l=40n nfin=120

* Load vmid with a test current
Iload vmid 0 0
Cload vmid 0 {1p*cscale}

* Guide the operating point to the running core
* The start-up transient below shows that the core reaches this state by itself.
.nodeset v(xbias.core_p)={vdd-0.3} v(xbias.core_n)=0.2 v(xbias.core_b)=0.2
.options method=trap rshunt=1e12

.control
let vnom = 0.7

* Sweep temperature at three supplies with the bias enabled
* Indices 0, 13 and 33 of the 5 C steps are -40, 25 and 125 C.
alter Vstart pwl = [ 0 0.7 1n 0.7 ]
foreach supply 0.665 0.7 0.735
  alter Vdd dc = $supply
  alter Vstart pwl = [ 0 $supply 1n $supply ]
  save all @n.xbias.nbandptat[ids] @n.xbias.nsumdiode[ids]
  dc temp -40 125 5
  let band = i(vmeter_band) * 1e6
  let cp = i(vmeter_cp) * 1e6
  let ptat = @n.xbias.nbandptat[ids] * 1e6
  let flat = band - ptat
  let leg = -@n.xbias.nsumdiode[ids] * 1e6
  let mid = v(vmid)
  let leg_spread_pct = (vecmax(leg) - vecmin(leg)) / (vecmax(leg) + vecmin(leg)) * 100
  let flat_spread_pct = (vecmax(flat) - vecmin(flat)) / (vecmax(flat) + vecmin(flat)) * 100
  let cp_spread_pct = (vecmax(cp) - vecmin(cp)) / (vecmax(cp) + vecmin(cp)) * 100
  let mid_min = vecmin(mid)
  let mid_max = vecmax(mid)
  echo "vdd $supply"
  let at_band = band[0]
  let at_flat = flat[0]
  let at_ptat = ptat[0]
  let at_cp = cp[0]
  let at_leg = leg[0]
  let at_mid = mid[0]
  let at_pin = v(iref_band)[0]
  echo "temp -40: band $&at_band flat $&at_flat ptat $&at_ptat cp $&at_cp leg $&at_leg uA, vmid $&at_mid V, iref_band pin $&at_pin V"
  let at_band = band[13]
  let at_flat = flat[13]
  let at_ptat = ptat[13]
  let at_cp = cp[13]
  let at_leg = leg[13]
  let at_mid = mid[13]
  let at_pin = v(iref_band)[13]
  echo "temp 25: band $&at_band flat $&at_flat ptat $&at_ptat cp $&at_cp leg $&at_leg uA, vmid $&at_mid V, iref_band pin $&at_pin V"
  let at_band = band[33]
  let at_flat = flat[33]
  let at_ptat = ptat[33]
  let at_cp = cp[33]
  let at_leg = leg[33]
  let at_mid = mid[33]
  let at_pin = v(iref_band)[33]
  echo "temp 125: band $&at_band flat $&at_flat ptat $&at_ptat cp $&at_cp leg $&at_leg uA, vmid $&at_mid V, iref_band pin $&at_pin V"
  echo "spread: leg $&leg_spread_pct % flat $&flat_spread_pct % cp $&cp_spread_pct % vmid $&mid_min to $&mid_max V"
end
alter Vdd dc = 0.7
alter Vstart pwl = [ 0 0.7 1n 0.7 ]

* Supply sensitivity at 25 C
option temp=25
op
let band0 = i(vmeter_band)
let cp0 = i(vmeter_cp)
let mid0 = v(vmid)
set band0 = "$&band0"
set cp0 = "$&cp0"
let supply_ua = -i(vdd) * 1e6
let power_mw = (-i(vdd) - band0 - cp0) * 0.7 * 1e3
echo "operating point: band $&band0 cp $&cp0 vmid $&mid0 supply $&supply_ua uA, power without the reference loads $&power_mw mW"
ac lin 1 1 1
let band_dc_pct_v = mag(i(vmeter_band)) / $band0 * 100
let cp_dc_pct_v = mag(i(vmeter_cp)) / $cp0 * 100
let mid_dc_mv_v = mag(v(vmid)) * 1e3
echo "sensitivity to vdd, dc: band $&band_dc_pct_v %/V cp $&cp_dc_pct_v %/V vmid $&mid_dc_mv_v mV/V"
ac lin 1 1meg 1meg
let band_1m_pct_v = mag(i(vmeter_band)) / $band0 * 100
let cp_1m_pct_v = mag(i(vmeter_cp)) / $cp0 * 100
let mid_1m_mv_v = mag(v(vmid)) * 1e3
echo "sensitivity to vdd, 1 MHz: band $&band_1m_pct_v %/V cp $&cp_1m_pct_v %/V vmid $&mid_1m_mv_v mV/V"

* Output noise of vmid
noise v(vmid) Vdd lin 2 1meg 10meg
setplot previous
let vmid_nv_1m = onoise_spectrum[0] * 1e9
let vmid_nv_10m = onoise_spectrum[1] * 1e9
echo "vmid noise: $&vmid_nv_1m nV/rtHz at 1 MHz, $&vmid_nv_10m nV/rtHz at 10 MHz"

* Find vmid's source resistance from a 100 uA step
dc Iload 0 100u 100u
let vmid_source_ohm = (v(vmid)[0] - v(vmid)[1]) / 100u
echo "vmid source resistance $&vmid_source_ohm ohm"

* Hold the bias off
alter Vstart pwl = [ 0 0 1n 0 ]
op
let off_supply_ua = -i(vdd) * 1e6
echo "disabled: vmid $&v(vmid) V, supply $&off_supply_ua uA"

* Start up from en at 2 ns, at the corner's temperature and cold
alter Vstart pwl = [ 0 0 2n 0 2.03n 0.7 ]
foreach celsius 25 -40
  option temp=$celsius
  tran 1p 150n 0 10p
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
  echo "start-up at $celsius C: iref_cp $&start_icp_ns ns, iref_band $&start_iband_ns ns, vmid $&start_vmid_ns ns"
end
.endc
.end
