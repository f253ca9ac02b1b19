* Behavioural loop controls held by sources

* Band, preset and resets
* The band is fixed at vco_fband, and preset and both resets fall together at loop_release.
Vfband fband 0 {vco_fband*1e-9}
Vpreset preset 0 pwl(0 {vdd} {loop_release} {vdd} {loop_release+1p} 0)
* Start the filter's preset inverter low, as preset is high: at ss and -40 C the first point
* otherwise settles with presetb 50 mV above preset and the preset switches half on
.nodeset v(xlpf.presetb)=0
Vrst rst 0 pwl(0 {vdd} {loop_release} {vdd} {loop_release+1p} 0)
Vn1 n1 0 {vdd*floor((loop_n-10)/2)}
Vn0 n0 0 {vdd*(loop_n-10-2*floor((loop_n-10)/2))}
Arst [rst rst n1 n0] [ddiv_rst dpfd_rst dn1 dn0] bridge_in
Acpen dcp_en logic_one
