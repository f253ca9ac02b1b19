* VCO tail current

.subckt vcotail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vref preset vring vdd vss

* band reference
Nref iref_band iref_band vdd vdd pmos_lvt l=40n nfin=4     $ 5 uA a fin at 20 uA

* Filter the mirror gate
* The pole sits near 0.5 MHz (0.8 MHz at ff), so the band mirror adds little noise.
* Alone it settles in microseconds, after the band search has decided, so preset shorts Rgate and Rctatgate
* from reset until the loop closes. The band gate sits 0.4 V below vdd and 0.3 V above vss, so the switches
* are nmos devices on preset and need no inverter. Opening them lifts the tail current by 0.03% (ss) to 0.1% (ff).
Rgate iref_band bias {150k*rscale}
Cgate bias vdd {2p*cscale}
Ngatebypass iref_band preset bias vss nmos_slvt l=20n nfin=8     $ 1.3 kohm at ss against the diode's 8.1 kohm; more fins add injection

* Each branch pairs band fins on bias with as many fine fins on fine_gate behind one drain switch.
* The fine current is then a vctrl-set fraction of the branch current and carries the band reference's coefficient.

* offset branch, 32 units
* Its band part follows a slvt gate-source voltage over Rctat instead of iref_band. That current falls as the die
* warms, which holds the low bands still, because the ring there runs near threshold and speeds up with temperature.
Noffset offset_drain ctat_gate vdd vdd pmos_lvt l=40n nfin=128     $ 32 units at the density of Nctatdiode
Nfineoffset offset_drain fine_gate vdd vdd pmos_lvt l=40n nfin=32
Noffsetsw vring vss offset_drain vdd pmos_lvt l=20n nfin=64     $ always on, matches the band switches

* band bit 6, 64 units
Nbank6 band6_drain bias vdd vdd pmos_lvt l=40n nfin=64
Nfinebank6 band6_drain fine_gate vdd vdd pmos_lvt l=40n nfin=64
Nswitch6 vring band6_off band6_drain vdd pmos_lvt l=20n nfin=128
Ninvn6 band6_off band6 vss vss nmos_lvt l=20n nfin=2
Ninvp6 band6_off band6 vdd vdd pmos_lvt l=20n nfin=2

* band bit 5, 32 units
Nbank5 band5_drain bias vdd vdd pmos_lvt l=40n nfin=32
Nfinebank5 band5_drain fine_gate vdd vdd pmos_lvt l=40n nfin=32
Nswitch5 vring band5_off band5_drain vdd pmos_lvt l=20n nfin=64
Ninvn5 band5_off band5 vss vss nmos_lvt l=20n nfin=2
Ninvp5 band5_off band5 vdd vdd pmos_lvt l=20n nfin=2

* band bit 4, 16 units
Nbank4 band4_drain bias vdd vdd pmos_lvt l=40n nfin=16
Nfinebank4 band4_drain fine_gate vdd vdd pmos_lvt l=40n nfin=16
Nswitch4 vring band4_off band4_drain vdd pmos_lvt l=20n nfin=32
Ninvn4 band4_off band4 vss vss nmos_lvt l=20n nfin=2
Ninvp4 band4_off band4 vdd vdd pmos_lvt l=20n nfin=2

* band bit 3, 8 units
Nbank3 band3_drain bias vdd vdd pmos_lvt l=40n nfin=8
Nfinebank3 band3_drain fine_gate vdd vdd pmos_lvt l=40n nfin=8
Nswitch3 vring band3_off band3_drain vdd pmos_lvt l=20n nfin=16
Ninvn3 band3_off band3 vss vss nmos_lvt l=20n nfin=2
Ninvp3 band3_off band3 vdd vdd pmos_lvt l=20n nfin=2

* band bit 2, 4 units
Nbank2 band2_drain bias vdd vdd pmos_lvt l=40n nfin=4
Nfinebank2 band2_drain fine_gate vdd vdd pmos_lvt l=40n nfin=4
Nswitch2 vring band2_off band2_drain vdd pmos_lvt l=20n nfin=8
Ninvn2 band2_off band2 vss vss nmos_lvt l=20n nfin=2
Ninvp2 band2_off band2 vdd vdd pmos_lvt l=20n nfin=2

* band bit 1, 2 units
Nbank1 band1_drain bias vdd vdd pmos_lvt l=40n nfin=2
Nfinebank1 band1_drain fine_gate vdd vdd pmos_lvt l=40n nfin=2
Nswitch1 vring band1_off band1_drain vdd pmos_lvt l=20n nfin=4
Ninvn1 band1_off band1 vss vss nmos_lvt l=20n nfin=2
Ninvp1 band1_off band1 vdd vdd pmos_lvt l=20n nfin=2

* band bit 0, 1 unit
Nbank0 band0_drain bias vdd vdd pmos_lvt l=40n nfin=1
Nfinebank0 band0_drain fine_gate vdd vdd pmos_lvt l=40n nfin=1
Nswitch0 vring band0_off band0_drain vdd pmos_lvt l=20n nfin=2
Ninvn0 band0_off band0 vss vss nmos_lvt l=20n nfin=2
Ninvp0 band0_off band0 vdd vdd pmos_lvt l=20n nfin=2

* Copy a gate-source voltage onto Rctat
* Keep Nctatdiode at a low density. With 4 fins its 0.42 V at ss and -40 C left the follower under 20 mV, and the
* offset lost its rise at the cold end.
Nctatpull ctat_d bias vdd vdd pmos_lvt l=40n nfin=4     $ 18 uA, so Nctatref runs at 2 uA a fin
Nctatref ctat_d ctat_g vss vss nmos_slvt l=20n nfin=9     $ 0.22 V at 25 C, +6.6% at -40 C, -10.8% at 125 C
Nctatfollow ctat_m ctat_d ctat_g vss nmos_slvt l=20n nfin=8
Rctat ctat_g vss {10.8k*rscale}     $ 20 uA at 25 C, sets the offset
Nctatdiode ctat_m ctat_m vdd vdd pmos_lvt l=40n nfin=16     $ 1.3 uA a fin: 90 mV left for the follower at ss and -40 C
Cctat ctat_d vss {20f*cscale}

* Filter the offset gate as the band gate is filtered
Rctatgate ctat_m ctat_gate {150k*rscale}
Cctatgate ctat_gate vdd {2p*cscale}
Nctatbypass ctat_m preset ctat_gate vss nmos_slvt l=20n nfin=8     $ as Ngatebypass, under the diode's 1/gm at ss

* Copy the band reference for the steering tails
Nsteercopy steer_n bias vdd vdd pmos_lvt l=40n nfin=2
Nsteerdiode steer_n steer_n vss vss nmos_slvt l=40n nfin=4

* Steer the fine reference with vctrl
* Each side has its own 5 uA tail and Rdegen joins the sources, so the resistor carries only the difference and
* costs no headroom at vmid. The vctrl side feeds fine_gate, which carries half the tail current at vmid.
Ntailctrl ctrl_s steer_n vss vss nmos_slvt l=40n nfin=2
Ntailref ref_s steer_n vss vss nmos_slvt l=40n nfin=2
Npairctrl fine_gate vctrl ctrl_s vss nmos_slvt l=20n nfin=4
Npairref vdd vref ref_s vss nmos_slvt l=20n nfin=4
Rdegen ctrl_s ref_s {40k*rscale}     $ steers the whole tail over about 0.2 V either side of vmid
Nfinediode fine_gate fine_gate vdd vdd pmos_lvt l=40n nfin=7     $ fine fin at 1.4 uA full scale, 0.29 of a band unit

* wire loads
Cwbias bias vss {cwire}
Cwoffset_drain offset_drain vss {cwire}
Cwband6_drain band6_drain vss {cwire}
Cwband5_drain band5_drain vss {cwire}
Cwband4_drain band4_drain vss {cwire}
Cwband3_drain band3_drain vss {cwire}
Cwband2_drain band2_drain vss {cwire}
Cwband1_drain band1_drain vss {cwire}
Cwband0_drain band0_drain vss {cwire}
Cwband6_off band6_off vss {cwire}
Cwband5_off band5_off vss {cwire}
Cwband4_off band4_off vss {cwire}
Cwband3_off band3_off vss {cwire}
Cwband2_off band2_off vss {cwire}
Cwband1_off band1_off vss {cwire}
Cwband0_off band0_off vss {cwire}
Cwctat_d ctat_d vss {cwire}
Cwctat_g ctat_g vss {cwire}
Cwctat_m ctat_m vss {cwire}
Cwctat_gate ctat_gate vss {cwire}
Cwsteer_n steer_n vss {cwire}
Cwctrl_s ctrl_s vss {cwire}
Cwref_s ref_s vss {cwire}
Cwfine_gate fine_gate vss {cwire}

.ends vcotail
