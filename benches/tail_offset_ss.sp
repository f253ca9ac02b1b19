* Tail offset headroom at ss
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.include analog/wire.sp
.include analog/solver.sp
.include analog/bias.sp
.include analog/vcotail.sp
.temp 25
.param vdd=0.665 rscale=1.2 cscale=1.2

* Supply and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias en iref_band iref_cp vmid vdd 0 bias
Ncpdiode iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4
Cwiref_cp iref_cp 0 {cwire}
Cwiref_band iref_band 0 {cwire}

* Tail at band 0 with vctrl at the 25 C vmid
* vring is held where the ring sits at band 0, so the offset branch carries nearly all of the current.
Vctrl vctrl 0 0.2861
Vband band 0 0
xtail band band band band band band band iref_band vctrl vmid 0 vring vdd 0 vcotail     $ preset low, as in lock
Vring vring 0 0.27

.control

* Sweep temperature
foreach celsius -40 25 125
  option temp=$celsius
  op
  let offset_ua = -@n.xtail.noffset[ids] * 1e6
  let pull_ua = -@n.xtail.nctatpull[ids] * 1e6
  let follower_vds_mv = (v(xtail.ctat_m) - v(xtail.ctat_g)) * 1e3
  let pull_vds_mv = (v(vdd) - v(xtail.ctat_d)) * 1e3
  echo temperature $celsius
  print offset_ua pull_ua follower_vds_mv pull_vds_mv
end

.endc

.end
