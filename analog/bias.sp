* Bias generator

.subckt bias en iref_band iref_cp vmid vdd vss

* Invert the enable
* Pull enb up through a resistor so that its pull-down always carries current. A plain inverter parked enb at 0 V
* and stalled transients there.
Renb vdd enb {200k*rscale}
Nenb enb en vss vss nmos_lvt l=20n nfin=1

* PTAT core
* The VGS difference of an 8:1 pair in weak inversion sits across Rptat, so the core current follows the thermal voltage.
* An amplifier holds both pmos drains at one voltage, so the mirror ratio does not move with vdd.
Ncorep1 core_n core_p vdd vdd pmos_lvt l=40n nfin=4
Ncorep2 core_b core_p vdd vdd pmos_lvt l=40n nfin=4
Ncoren1 core_n core_n vss vss nmos_slvt l=40n nfin=8
Ncoren2 core_b core_n core_s vss nmos_slvt l=40n nfin=64 $ 8:1 density ratio
Rptat core_s vss {6.25k*rscale} $ 11.6 uA at 25 C: at lower currents leakage bends the current at 125 C

* Hold core_b at core_n
Ncatail ca_t core_p vdd vdd pmos_lvt l=40n nfin=1
* Feed the tail through Rcatail as well, so that the amplifier runs while the core is still off.
Ncastart ca_r enb vdd vdd pmos_rvt l=20n nfin=1
Rcatail ca_r ca_t {100k*rscale}
Ncain1 ca_a core_n ca_t vdd pmos_slvt l=20n nfin=4
Ncain2 ca_b core_b ca_t vdd pmos_slvt l=20n nfin=4
Ncaload1 ca_a ca_a vss vss nmos_slvt l=40n nfin=2
Ncaload2 ca_b ca_a vss vss nmos_slvt l=40n nfin=2
Cca ca_b vss {100f*cscale}
Ncagain core_p ca_b vss vss nmos_slvt l=40n nfin=4
Ncadiode core_p core_p vdd vdd pmos_lvt l=40n nfin=4

* CTAT current
* Nctatref takes a copy of the core current, and the follower holds its gate-source voltage across Rctat.
Nctatpull ctat_d core_p vdd vdd pmos_lvt l=40n nfin=1
Nctatref ctat_d ctat_g vss vss nmos_slvt l=20n nfin=4 $ 0.7 uA a fin: lower or higher densities bend the sum more
Nctatfollow sum_p ctat_d ctat_g vss nmos_slvt l=20n nfin=8
Rctat ctat_g vss {28.75k*rscale} $ sets the CTAT share that flattens the sum
Cctat ctat_d vss {20f*cscale}
Nctatoff ctat_d enb vss vss nmos_rvt l=20n nfin=1

* PTAT current
* The cascode's gate on vmid_ref holds the copy's drain near 0.1 V whatever vdd does.
Nsumptatcasc sum_p vmid_ref sumptat_d vss nmos_slvt l=20n nfin=4
Nsumptat sumptat_d core_n vss vss nmos_slvt l=40n nfin=2 $ 2.5 uA at 25 C, with Rctat sets the blend

* Sum the two
* Both mirror devices sit under cascodes, so the chain current does not follow vdd.
Nsumdiode sum_c sum_p vdd vdd pmos_lvt l=100n nfin=12
Nsumcasc sum_p cas sum_c vdd pmos_lvt l=100n nfin=12 $ long, so the copy's drain moves little with sum_p
Nsumoff sum_p en vdd vdd pmos_rvt l=20n nfin=1

* Bias the cascodes
* cas sits a diode and 0.1 V below vdd, so each mirror device keeps about 0.1 V.
Ncasdiode cas_d cas_d vdd vdd pmos_lvt l=40n nfin=1
Rcas cas_d cas {50k*rscale}
Ncassink cas core_n vss vss nmos_slvt l=40n nfin=1
Ncasoff cas_d en vdd vdd pmos_rvt l=20n nfin=1

* Reference chain
Nrefcopy ref_c sum_p vdd vdd pmos_lvt l=100n nfin=96 $ 8x the sum: the chain's low resistance swamps the follower replicas' mismatch
Nrefcasc vmid_ref cas ref_c vdd pmos_lvt l=100n nfin=96 $ as Nsumcasc
Rreftop vmid_ref low_ref {2.78k*rscale} $ vmid_ref at 0.30 V
Rrefbottom low_ref vss {1.39k*rscale} $ low_ref at 0.10 V, low enough for the pass devices at ss

* Regulate low_ref across Rcp
Ncptail cp_t core_p vdd vdd pmos_lvt l=40n nfin=4 $ 11.6 uA: at 2.9 uA, leakage gave 1.8 mV of offset at 125 C
Ncpin1 cp_a cp_x cp_t vdd pmos_slvt l=20n nfin=4
Ncpin2 cp_b low_ref cp_t vdd pmos_slvt l=20n nfin=4
Ncpload1 cp_a cp_a vss vss nmos_slvt l=40n nfin=8
Ncpload2 cp_b cp_a vss vss nmos_slvt l=40n nfin=8
Ncpgain cp_g cp_b vss vss nmos_slvt l=40n nfin=16
Ncpsource cp_g core_p vdd vdd pmos_lvt l=40n nfin=4
Ccpmiller cp_g cp_b {50f*cscale}
Ncpoff cp_g enb vss vss nmos_rvt l=20n nfin=1
Ncppass iref_cp cp_g cp_x vss nmos_slvt l=20n nfin=16
Rcp cp_x vss {5.7k*rscale} $ 17.5 uA at tt, 185 uA through the pump mirror, for 8 MHz with the scaled ring's Kvco

* Regulate low_ref across Rband
Nbdtail bd_t core_p vdd vdd pmos_lvt l=40n nfin=4 $ as Ncptail
Nbdin1 bd_a bd_x bd_t vdd pmos_slvt l=20n nfin=4
Nbdin2 bd_b low_ref bd_t vdd pmos_slvt l=20n nfin=4
Nbdload1 bd_a bd_a vss vss nmos_slvt l=40n nfin=8
Nbdload2 bd_b bd_a vss vss nmos_slvt l=40n nfin=8
Nbdgain bd_g bd_b vss vss nmos_slvt l=40n nfin=16
Nbdsource bd_g core_p vdd vdd pmos_lvt l=40n nfin=4
Cbdmiller bd_g bd_b {50f*cscale}
Nbdoff bd_g enb vss vss nmos_rvt l=20n nfin=1
Nbandflat iref_band bd_g bd_x vss nmos_slvt l=20n nfin=480 $ 1 uA a fin keeps its gate low for the amplifier
Rband bd_x vss {228*rscale} $ 437 uA flat part

* Sink the band reference: PTAT branch
* The core current is closer to PTAT than the former copy was, so its share is 26% rather than 17%, which keeps the
* band's ratios at -40 and 125 C within about 1% of the former ones.
Nbandptatcasc iref_band vmid_ref bandptat_d vss nmos_slvt l=20n nfin=160 $ keeps 0.1 V for the copy at ss with the pin near 0.21 V
Nbandptat bandptat_d core_n vss vss nmos_slvt l=40n nfin=120 $ 154 uA at 25 C

* Bias the vmid followers
Nrepsource mid_a core_p vdd vdd pmos_lvt l=40n nfin=1
Nrepn mid_a mid_a vmid_ref vss nmos_slvt l=20n nfin=4
Nrepp mid_b mid_b vmid_ref vdd pmos_slvt l=20n nfin=4
Nrepsink mid_b core_n vss vss nmos_slvt l=40n nfin=2
Nmidaoff mid_a enb vss vss nmos_rvt l=20n nfin=1
Nmidboff mid_b en vdd vdd pmos_rvt l=20n nfin=1

* Drive vmid
Noutn vdd mid_a vmid vss nmos_slvt l=20n nfin=120 $ 30x replica: about 90 uA quiescent, 200 ohm at tt
Noutp vss mid_b vmid vdd pmos_slvt l=20n nfin=120

* Wire loads
Cwenb enb vss {cwire}
Cwcore_n core_n vss {cwire}
Cwcore_p core_p vss {cwire}
Cwcore_s core_s vss {cwire}
Cwcore_b core_b vss {cwire}
Cwca_t ca_t vss {cwire}
Cwca_r ca_r vss {cwire}
Cwca_a ca_a vss {cwire}
Cwca_b ca_b vss {cwire}
Cwctat_d ctat_d vss {cwire}
Cwctat_g ctat_g vss {cwire}
Cwsum_p sum_p vss {cwire}
Cwsum_c sum_c vss {cwire}
Cwref_c ref_c vss {cwire}
Cwcas cas vss {cwire}
Cwcas_d cas_d vss {cwire}
Cwsumptat_d sumptat_d vss {cwire}
Cwbandptat_d bandptat_d vss {cwire}
Cwvmid_ref vmid_ref vss {cwire}
Cwlow_ref low_ref vss {cwire}
Cwcp_t cp_t vss {cwire}
Cwcp_a cp_a vss {cwire}
Cwcp_b cp_b vss {cwire}
Cwcp_g cp_g vss {cwire}
Cwcp_x cp_x vss {cwire}
Cwbd_t bd_t vss {cwire}
Cwbd_a bd_a vss {cwire}
Cwbd_b bd_b vss {cwire}
Cwbd_g bd_g vss {cwire}
Cwbd_x bd_x vss {cwire}
Cwmid_a mid_a vss {cwire}
Cwmid_b mid_b vss {cwire}

.ends bias
