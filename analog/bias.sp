* Bias generator

.subckt bias en iref_band iref_cp vmid vdd vss

* Invert the enable
* Pull enb up through a resistor so that its pull-down always carries current. A plain inverter parked enb at 0 V
* and stalled transients there.
Renb vdd enb {200k*rscale}
Nenb enb en vss vss nmos_lvt l=20n nfin=1

* PTAT core
* The VGS difference of an 8:1 pair in weak inversion sits across Rptat, so the core current follows the thermal voltage.
Ncorep1 core_n core_p vdd vdd pmos_lvt l=40n nfin=4
Ncorep2 core_p core_p vdd vdd pmos_lvt l=40n nfin=4
Ncoren1 core_n core_n vss vss nmos_slvt l=20n nfin=8
Ncoren2 core_p core_n core_s vss nmos_slvt l=20n nfin=64 $ 8:1 density ratio
Rptat core_s vss {25k*rscale}

* Start the core
* The pull-up draws about 2 uA while enabled; Nsense holds kick low once the core runs.
Nstartsw start_top enb vdd vdd pmos_rvt l=20n nfin=1
Rstart start_top kick {400k*rscale}
Nsense kick core_n vss vss nmos_slvt l=20n nfin=16
Nkick core_p kick vss vss nmos_rvt l=20n nfin=2

* Hold the core off
Ncoreoffp core_p en vdd vdd pmos_rvt l=20n nfin=2
Ncoreoffn core_n enb vss vss nmos_rvt l=20n nfin=2
Nkickoff kick enb vss vss nmos_rvt l=20n nfin=1

* Divide the supply for vmid
* vmid_ref is 3/7 of vdd (0.30 V at 0.70 V), so vmid and the flat current track the supply.
Ndivp div_top enb vdd vdd pmos_lvt l=20n nfin=8
Rdivtop div_top vmid_ref {8k*rscale}
Rdivbottom vmid_ref div_bottom {6k*rscale}
Ndivn div_bottom en vss vss nmos_lvt l=20n nfin=8

* Regulate vmid_ref across Rflat
Notatail ota_t core_n vss vss nmos_slvt l=20n nfin=16
Notain1 ota_d flat_x ota_t vss nmos_slvt l=20n nfin=8
Notain2 ota_o vmid_ref ota_t vss nmos_slvt l=20n nfin=8
Notald1 ota_d ota_d vdd vdd pmos_lvt l=40n nfin=4
Notald2 ota_o ota_d vdd vdd pmos_lvt l=40n nfin=4
Cota ota_o vdd {50f*cscale}
Notaoff ota_o en vdd vdd pmos_rvt l=20n nfin=1
Nflatpass flat_x ota_o vdd vdd pmos_lvt l=40n nfin=8
Rflat flat_x vss {30.9k*rscale} $ 10 uA, which the band reference and the pump reference (Ncp) copy

* Copy the flat current
Nflatcopy flat_n ota_o vdd vdd pmos_lvt l=40n nfin=8
Nflatdiode flat_n flat_n vss vss nmos_slvt l=40n nfin=8

* Sink the pump reference
Ncp iref_cp flat_n vss vss nmos_slvt l=40n nfin=15 $ 15:8 from the 1:2 ratio, because the pump mirror gains 5.6% and Icp should be 200 uA at tt

* Sink the band reference: flat part
Nbandflat iref_band flat_n vss vss nmos_slvt l=40n nfin=39 $ 48.9 uA

* Sink the band reference: PTAT branch
Nbandptat iref_band core_n vss vss nmos_slvt l=20n nfin=27 $ 10.2 uA at 25 C, sets the blend's coefficient

* Bias the vmid followers
Nrepsource mid_a core_p vdd vdd pmos_lvt l=40n nfin=8
Nrepn mid_a mid_a vmid_ref vss nmos_slvt l=20n nfin=4
Nrepp mid_b mid_b vmid_ref vdd pmos_slvt l=20n nfin=4
Nrepsink mid_b core_n vss vss nmos_slvt l=20n nfin=16
Nmidaoff mid_a enb vss vss nmos_rvt l=20n nfin=1
Nmidboff mid_b en vdd vdd pmos_rvt l=20n nfin=1

* Drive vmid
Noutn vdd mid_a vmid vss nmos_slvt l=20n nfin=120 $ 30x replica: about 160 uA quiescent, 130 ohm
Noutp vss mid_b vmid vdd pmos_slvt l=20n nfin=120

* Wire loads
Cwenb enb vss {cwire}
Cwcore_n core_n vss {cwire}
Cwcore_p core_p vss {cwire}
Cwcore_s core_s vss {cwire}
Cwstart_top start_top vss {cwire}
Cwkick kick vss {cwire}
Cwdiv_top div_top vss {cwire}
Cwvmid_ref vmid_ref vss {cwire}
Cwdiv_bottom div_bottom vss {cwire}
Cwota_t ota_t vss {cwire}
Cwota_d ota_d vss {cwire}
Cwota_o ota_o vss {cwire}
Cwflat_x flat_x vss {cwire}
Cwflat_n flat_n vss {cwire}
Cwmid_a mid_a vss {cwire}
Cwmid_b mid_b vss {cwire}

.ends bias
