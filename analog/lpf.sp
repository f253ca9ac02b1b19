* Loop filter

.subckt lpf vcp vctrl vmid preset vdd vss

* Filter
R1 vcp vc1 {2.5k*rscale}
C1 vc1 vss {47p*cscale}
C2 vcp vss {0.7p*cscale}
R3 vcp vctrl {4k*rscale}
C3 vctrl vss {0.2p*cscale}

* Invert the preset
Npresetbn presetb preset vss vss nmos_rvt l=20n nfin=4
Npresetbp presetb preset vdd vdd pmos_rvt l=20n nfin=4

* Preset switches
* C1 gets its own wide gate because R1 would otherwise slow its preset to R1 C1.
Nc1n vc1 preset vmid vss nmos_slvt l=20n nfin=96 $ about 80 ohm at ss
Nc1p vc1 presetb vmid vdd pmos_slvt l=20n nfin=96
Nvcpn vcp preset vmid vss nmos_slvt l=20n nfin=8
Nvcpp vcp presetb vmid vdd pmos_slvt l=20n nfin=8
Nvctrln vctrl preset vmid vss nmos_slvt l=20n nfin=4
Nvctrlp vctrl presetb vmid vdd pmos_slvt l=20n nfin=4

* Wire loads
Cwvc1 vc1 vss {cwire}
Cwpresetb presetb vss {cwire}

.ends lpf
