* VCO tail current

.subckt vcotail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vref preset vring vdd vss

* band reference
* The reference runs at 600 uA, so that its diode alone settles the band capacitor within the first preset. The
* banks keep its density of 5 uA a fin.
Nref iref_band iref_band vdd vdd pmos_lvt l=40n nfin=120     $ 5 uA a fin at 600 uA

* Invert the preset
Npresetn preset_b preset vss vss nmos_lvt l=20n nfin=8     $ drives the two dummy switches
Npresetp preset_b preset vdd vdd pmos_lvt l=20n nfin=8

* Filter the mirror gate
* Rgate with the diode's 1/gm (7 kohm at tt, 8.4 kohm at ss) into Cgate puts the pole near 0.4 MHz, so the band
* mirror and the bias add little noise above it. The resistor is small and the capacitor is large.
* The capacitor never leaves the gate. While preset is high, Ngatebypass shorts Rgate and the diode holds the
* capacitor at the diode's own voltage, so the current does not step when preset falls. Ngatedummy takes back the
* charge that the bypass leaves on the gate as it opens. The gate sits 0.4 V below vdd and 0.3 V above vss, so both
* switches are nmos devices.
Rgate iref_band bias {6.8k*rscale}
Ngatebypass iref_band preset bias vss nmos_slvt l=20n nfin=240     $ under the 120-fin diode's 1/gm at ss
Ngatedummy bias preset_b bias vss nmos_slvt l=20n nfin=120     $ half of Ngatebypass, whose channel charge splits two ways
Cgate bias vdd {60p*cscale}

* Each branch pairs band fins on bias with as many fine fins on fine_gate behind one drain switch.
* The fine current is then a vctrl-set fraction of the branch current and carries the band reference's coefficient.

* offset branch, 32 units
* Its band part follows a slvt gate-source voltage over Rctat instead of iref_band. That current falls as the die
* warms, which holds the low bands still, because the ring there runs near threshold and speeds up with temperature.
Noffset offset_drain ctat_gate vdd vdd pmos_lvt l=40n nfin=384     $ 32 units at the density of Nctatdiode
Nfineoffset offset_drain fine_gate vdd vdd pmos_lvt l=40n nfin=96
Noffsetsw vring vss offset_drain vdd pmos_lvt l=20n nfin=192     $ always on, matches the band switches

* band bit 6, 64 units
Nbank6 band6_drain bias vdd vdd pmos_lvt l=40n nfin=192     $ 3 fins a unit, at the density of Nref
Nfinebank6 band6_drain fine_gate vdd vdd pmos_lvt l=40n nfin=192     $ 3 fins a unit on the 84-fin fine diode
Nswitch6 vring band6_off band6_drain vdd pmos_lvt l=20n nfin=384
Ninvn6 band6_off band6 vss vss nmos_lvt l=20n nfin=6     $ drives the tripled switch gate
Ninvp6 band6_off band6 vdd vdd pmos_lvt l=20n nfin=6

* band bit 5, 32 units
Nbank5 band5_drain bias vdd vdd pmos_lvt l=40n nfin=96
Nfinebank5 band5_drain fine_gate vdd vdd pmos_lvt l=40n nfin=96
Nswitch5 vring band5_off band5_drain vdd pmos_lvt l=20n nfin=192
Ninvn5 band5_off band5 vss vss nmos_lvt l=20n nfin=6
Ninvp5 band5_off band5 vdd vdd pmos_lvt l=20n nfin=6

* band bit 4, 16 units
Nbank4 band4_drain bias vdd vdd pmos_lvt l=40n nfin=48
Nfinebank4 band4_drain fine_gate vdd vdd pmos_lvt l=40n nfin=48
Nswitch4 vring band4_off band4_drain vdd pmos_lvt l=20n nfin=96
Ninvn4 band4_off band4 vss vss nmos_lvt l=20n nfin=6
Ninvp4 band4_off band4 vdd vdd pmos_lvt l=20n nfin=6

* band bit 3, 8 units
Nbank3 band3_drain bias vdd vdd pmos_lvt l=40n nfin=24
Nfinebank3 band3_drain fine_gate vdd vdd pmos_lvt l=40n nfin=24
Nswitch3 vring band3_off band3_drain vdd pmos_lvt l=20n nfin=48
Ninvn3 band3_off band3 vss vss nmos_lvt l=20n nfin=6
Ninvp3 band3_off band3 vdd vdd pmos_lvt l=20n nfin=6

* band bit 2, 4 units
Nbank2 band2_drain bias vdd vdd pmos_lvt l=40n nfin=12
Nfinebank2 band2_drain fine_gate vdd vdd pmos_lvt l=40n nfin=12
Nswitch2 vring band2_off band2_drain vdd pmos_lvt l=20n nfin=24
Ninvn2 band2_off band2 vss vss nmos_lvt l=20n nfin=6
Ninvp2 band2_off band2 vdd vdd pmos_lvt l=20n nfin=6

* band bit 1, 2 units
Nbank1 band1_drain bias vdd vdd pmos_lvt l=40n nfin=6
Nfinebank1 band1_drain fine_gate vdd vdd pmos_lvt l=40n nfin=6
Nswitch1 vring band1_off band1_drain vdd pmos_lvt l=20n nfin=12
Ninvn1 band1_off band1 vss vss nmos_lvt l=20n nfin=6
Ninvp1 band1_off band1 vdd vdd pmos_lvt l=20n nfin=6

* band bit 0, 1 unit
Nbank0 band0_drain bias vdd vdd pmos_lvt l=40n nfin=3
Nfinebank0 band0_drain fine_gate vdd vdd pmos_lvt l=40n nfin=3
Nswitch0 vring band0_off band0_drain vdd pmos_lvt l=20n nfin=6
Ninvn0 band0_off band0 vss vss nmos_lvt l=20n nfin=6
Ninvp0 band0_off band0 vdd vdd pmos_lvt l=20n nfin=6

* Copy a gate-source voltage onto Rctat
* Keep Nctatdiode at a low density. At four times this density the follower kept under 20 mV at ss and -40 C, and
* the offset lost its rise at the cold end. The follower, Rctat and the diode carry as much current as the 32 offset
* units, so that the diode alone settles the offset capacitor within the first preset.
Nctatpull ctat_d bias vdd vdd pmos_lvt l=40n nfin=12     $ 54 uA, so Nctatref runs at 2 uA a fin
Nctatref ctat_d ctat_g vss vss nmos_slvt l=20n nfin=27     $ 0.22 V at 25 C, +6.6% at -40 C, -10.8% at 125 C
Nctatfollow ctat_m ctat_d ctat_g vss nmos_slvt l=20n nfin=192
Rctat ctat_g vss {412.5*rscale}     $ 520 uA at 25 C, sets the offset
Nctatdiode ctat_m ctat_m vdd vdd pmos_lvt l=40n nfin=384     $ 1.35 uA a fin: 90 mV left for the follower at ss and -40 C
Cctat ctat_d vss {60f*cscale}

* Filter the offset gate as the band gate is filtered
Rctatgate ctat_m ctat_gate {6k*rscale}     $ 6.1 kohm with the diode at tt, 7.4 kohm at ss
Nctatbypass ctat_m preset ctat_gate vss nmos_slvt l=20n nfin=192     $ as Ngatebypass, under the diode's 1/gm at ss
Nctatdummy ctat_gate preset_b ctat_gate vss nmos_slvt l=20n nfin=96     $ as Ngatedummy
Cctatgate ctat_gate vdd {60p*cscale}

* Copy the band reference for the steering tails
Nsteercopy steer_n bias vdd vdd pmos_lvt l=40n nfin=12     $ 60 uA, twelve times the first tail's
Nsteerdiode steer_n steer_n vss vss nmos_slvt l=40n nfin=12

* Steer the fine reference with vctrl
* Each side has its own 60 uA tail and Rdegen joins the sources, so the resistor carries only the difference and
* costs no headroom at vmid. The vctrl side feeds fine_gate, which carries half the tail current at vmid.
* The pair runs at four times the current the fine mirror needs, and the fine diode is four times as wide, so its
* noise current falls against the signal while fine_gate and Kvco stay.
Ntailctrl ctrl_s steer_n vss vss nmos_slvt l=40n nfin=12     $ 1 to 1 with Nsteerdiode
Ntailref ref_s steer_n vss vss nmos_slvt l=40n nfin=12
Npairctrl fine_gate vctrl ctrl_s vss nmos_slvt l=20n nfin=48     $ 1.25 uA a fin, as the smaller pair
Npairref vdd vref ref_s vss nmos_slvt l=20n nfin=48
Rdegen ctrl_s ref_s {3.33k*rscale}     $ steers the whole tail over about 0.2 V either side of vmid
Nfinediode fine_gate fine_gate vdd vdd pmos_lvt l=40n nfin=84     $ 7 fins x3 x4: the fine fins stay at 1.4 uA full scale

* wire loads
Cwbias bias vss {cwire}
Cwpreset_b preset_b vss {cwire}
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
