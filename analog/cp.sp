* Charge pump
.subckt cp up upb dn dnb en iref_cp vcp vdd vss

* reference and bias
Nref iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4
Nnbias_src nbias iref_cp vdd vdd pmos_lvt l=40n nfin=4
Nnbias nbias nbias vss vss nmos_lvt l=40n nfin=4

* up and down current sources
Nup_src up_node iref_cp vdd vdd pmos_lvt l=40n nfin=44 $ 11 diodes: 200 uA at vcp = 0.3 V, where its drain sits below the diode's
Ndn_src dn_node vbn vss vss nmos_lvt l=40n nfin=72 $ 72 fins: 250 uA at vcp = 0.15 V with slow devices and low rscale

* steering switches
Nup_vcp vcp up_vcp_gate up_node vdd pmos_slvt l=20n nfin=32
Nup_dummy dummy up_dummy_gate up_node vdd pmos_slvt l=20n nfin=32
Ndn_vcp vcp dn_vcp_gate dn_node vss nmos_slvt l=20n nfin=48
Ndn_dummy dummy dn_dummy_gate dn_node vss nmos_slvt l=20n nfin=48

* switch drive, gated by en
Nenb_n enb en vss vss nmos_rvt l=20n nfin=1
Nenb_p enb en vdd vdd pmos_rvt l=20n nfin=1

* up to vcp when up and en (nand)
Nuv_n1 up_vcp_gate up uv_mid vss nmos_rvt l=20n nfin=3
Nuv_n2 uv_mid en vss vss nmos_rvt l=20n nfin=3
Nuv_p1 up_vcp_gate up vdd vdd pmos_rvt l=20n nfin=2
Nuv_p2 up_vcp_gate en vdd vdd pmos_rvt l=20n nfin=2

* up to dummy otherwise (nor of upb and enb)
Nud_p1 ud_mid upb vdd vdd pmos_rvt l=20n nfin=3
Nud_p2 up_dummy_gate enb ud_mid vdd pmos_rvt l=20n nfin=3
Nud_n1 up_dummy_gate upb vss vss nmos_rvt l=20n nfin=2
Nud_n2 up_dummy_gate enb vss vss nmos_rvt l=20n nfin=2

* down from vcp when dn and en (nor of dnb and enb)
Ndv_p1 dv_mid dnb vdd vdd pmos_rvt l=20n nfin=3
Ndv_p2 dn_vcp_gate enb dv_mid vdd pmos_rvt l=20n nfin=3
Ndv_n1 dn_vcp_gate dnb vss vss nmos_rvt l=20n nfin=2
Ndv_n2 dn_vcp_gate enb vss vss nmos_rvt l=20n nfin=2

* down from dummy otherwise (nand)
Ndd_n1 dn_dummy_gate dn dd_mid vss nmos_rvt l=20n nfin=3
Ndd_n2 dd_mid en vss vss nmos_rvt l=20n nfin=3
Ndd_p1 dn_dummy_gate dn vdd vdd pmos_rvt l=20n nfin=2
Ndd_p2 dn_dummy_gate en vdd vdd pmos_rvt l=20n nfin=2

* replica branch at a quarter of the current
Nrep_src rep_p iref_cp vdd vdd pmos_lvt l=40n nfin=11
Nrep_up rep_x vss rep_p vdd pmos_slvt l=20n nfin=8
Nrep_dn rep_x vdd rep_n vss nmos_slvt l=20n nfin=12
Nrep_sink rep_n vbn vss vss nmos_lvt l=40n nfin=18

* replica amplifier, sets vbn so that rep_x sits at vcp
Nra_ntail ra_ns nbias vss vss nmos_lvt l=40n nfin=4
Nra_n1 ra_pa rep_x ra_ns vss nmos_slvt l=20n nfin=4
Nra_n2 ra_pb vcp ra_ns vss nmos_slvt l=20n nfin=4
Nra_pa ra_pa ra_pa vdd vdd pmos_lvt l=40n nfin=4
Nra_pb ra_pb ra_pb vdd vdd pmos_lvt l=40n nfin=4
Nra_pa_out vbn ra_pa vdd vdd pmos_lvt l=40n nfin=4
Nra_pb_out ra_nx ra_pb vdd vdd pmos_lvt l=40n nfin=4
Nra_nx ra_nx ra_nx vss vss nmos_lvt l=40n nfin=4
Nra_nx_out vbn ra_nx vss vss nmos_lvt l=40n nfin=4
Nra_ptail ra_ps iref_cp vdd vdd pmos_lvt l=40n nfin=4
Nra_p1 ra_na rep_x ra_ps vdd pmos_slvt l=20n nfin=4
Nra_p2 ra_nb vcp ra_ps vdd pmos_slvt l=20n nfin=4
Nra_na ra_na ra_na vss vss nmos_lvt l=40n nfin=4
Nra_nb ra_nb ra_nb vss vss nmos_lvt l=40n nfin=4
Nra_na_out vbn ra_na vss vss nmos_lvt l=40n nfin=4
Nra_nb_out ra_px ra_nb vss vss nmos_lvt l=40n nfin=4
Nra_px ra_px ra_px vdd vdd pmos_lvt l=40n nfin=4
Nra_px_out vbn ra_px vdd vdd pmos_lvt l=40n nfin=4
Cvbn vbn vss {2p*cscale}

* dummy buffer, holds dummy at vcp
Nbuf_ntail buf_ns nbias vss vss nmos_lvt l=40n nfin=8
Nbuf_n1 buf_pd vcp buf_ns vss nmos_slvt l=20n nfin=4
Nbuf_n2 dummy dummy buf_ns vss nmos_slvt l=20n nfin=4
Nbuf_pd buf_pd buf_pd vdd vdd pmos_lvt l=40n nfin=8
Nbuf_po dummy buf_pd vdd vdd pmos_lvt l=40n nfin=8
Nbuf_ptail buf_ps iref_cp vdd vdd pmos_lvt l=40n nfin=8
Nbuf_p1 buf_nd vcp buf_ps vdd pmos_slvt l=20n nfin=4
Nbuf_p2 dummy dummy buf_ps vdd pmos_slvt l=20n nfin=4
Nbuf_nd buf_nd buf_nd vss vss nmos_lvt l=40n nfin=8
Nbuf_no dummy buf_nd vss vss nmos_lvt l=40n nfin=8
Cdummy dummy vss {0.5p*cscale} $ holds dummy through the short one-sided pulses

* wire load
Cnbias nbias vss {cwire}
Cup_node up_node vss {cwire}
Cdn_node dn_node vss {cwire}
Cenb enb vss {cwire}
Cuv_mid uv_mid vss {cwire}
Cud_mid ud_mid vss {cwire}
Cdv_mid dv_mid vss {cwire}
Cdd_mid dd_mid vss {cwire}
Cup_vcp_gate up_vcp_gate vss {cwire}
Cup_dummy_gate up_dummy_gate vss {cwire}
Cdn_vcp_gate dn_vcp_gate vss {cwire}
Cdn_dummy_gate dn_dummy_gate vss {cwire}
Crep_p rep_p vss {cwire}
Crep_x rep_x vss {cwire}
Crep_n rep_n vss {cwire}
Cra_ns ra_ns vss {cwire}
Cra_pa ra_pa vss {cwire}
Cra_pb ra_pb vss {cwire}
Cra_nx ra_nx vss {cwire}
Cra_ps ra_ps vss {cwire}
Cra_na ra_na vss {cwire}
Cra_nb ra_nb vss {cwire}
Cra_px ra_px vss {cwire}
Cbuf_ns buf_ns vss {cwire}
Cbuf_pd buf_pd vss {cwire}
Cbuf_ps buf_ps vss {cwire}
Cbuf_nd buf_nd vss {cwire}
Cvbn_wire vbn vss {cwire}
Cdummy_wire dummy vss {cwire}
.ends cp
