* VCO tail current

.subckt vcotail band6 band5 band4 band3 band2 band1 band0 iref_band vctrl vring vdd vss

* band reference
Nref iref_band iref_band vdd vdd pmos_lvt l=40n nfin=5     $ 4 uA a fin at 20 uA

* Filter the mirror gate
* The pole sits near 0.5 MHz (0.8 MHz at ff), so the band mirror adds little noise.
* It settles in microseconds, so a bench starts from the operating point.
Rgate iref_band bias {150k*rscale}
Cgate bias vdd {2p*cscale}

* offset branch, 32 units
Noffset offset_drain bias vdd vdd pmos_lvt l=40n nfin=96
Noffsetsw vring vss offset_drain vdd pmos_lvt l=20n nfin=96     $ always on, matches the band switches

* band bit 6, 64 units
Nbank6 band6_drain bias vdd vdd pmos_lvt l=40n nfin=192
Nswitch6 vring band6_off band6_drain vdd pmos_lvt l=20n nfin=192
Ninvn6 band6_off band6 vss vss nmos_lvt l=20n nfin=2
Ninvp6 band6_off band6 vdd vdd pmos_lvt l=20n nfin=2

* band bit 5, 32 units
Nbank5 band5_drain bias vdd vdd pmos_lvt l=40n nfin=96
Nswitch5 vring band5_off band5_drain vdd pmos_lvt l=20n nfin=96
Ninvn5 band5_off band5 vss vss nmos_lvt l=20n nfin=2
Ninvp5 band5_off band5 vdd vdd pmos_lvt l=20n nfin=2

* band bit 4, 16 units
Nbank4 band4_drain bias vdd vdd pmos_lvt l=40n nfin=48
Nswitch4 vring band4_off band4_drain vdd pmos_lvt l=20n nfin=48
Ninvn4 band4_off band4 vss vss nmos_lvt l=20n nfin=2
Ninvp4 band4_off band4 vdd vdd pmos_lvt l=20n nfin=2

* band bit 3, 8 units
Nbank3 band3_drain bias vdd vdd pmos_lvt l=40n nfin=24
Nswitch3 vring band3_off band3_drain vdd pmos_lvt l=20n nfin=24
Ninvn3 band3_off band3 vss vss nmos_lvt l=20n nfin=2
Ninvp3 band3_off band3 vdd vdd pmos_lvt l=20n nfin=2

* band bit 2, 4 units
Nbank2 band2_drain bias vdd vdd pmos_lvt l=40n nfin=12
Nswitch2 vring band2_off band2_drain vdd pmos_lvt l=20n nfin=12
Ninvn2 band2_off band2 vss vss nmos_lvt l=20n nfin=2
Ninvp2 band2_off band2 vdd vdd pmos_lvt l=20n nfin=2

* band bit 1, 2 units
Nbank1 band1_drain bias vdd vdd pmos_lvt l=40n nfin=6
Nswitch1 vring band1_off band1_drain vdd pmos_lvt l=20n nfin=6
Ninvn1 band1_off band1 vss vss nmos_lvt l=20n nfin=2
Ninvp1 band1_off band1 vdd vdd pmos_lvt l=20n nfin=2

* band bit 0, 1 units
Nbank0 band0_drain bias vdd vdd pmos_lvt l=40n nfin=3
Nswitch0 vring band0_off band0_drain vdd pmos_lvt l=20n nfin=3
Ninvn0 band0_off band0 vss vss nmos_lvt l=20n nfin=2
Ninvp0 band0_off band0 vdd vdd pmos_lvt l=20n nfin=2

* fine path
Nfine fine_gate vctrl fine_source vss nmos_slvt l=20n nfin=8
Rfine fine_source vss {4k*rscale}
Nfinediode fine_gate fine_gate vdd vdd pmos_lvt l=40n nfin=4
Nfinecopy vring fine_gate vdd vdd pmos_lvt l=40n nfin=32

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
Cwfine_gate fine_gate vss {cwire}
Cwfine_source fine_source vss {cwire}

.ends vcotail
