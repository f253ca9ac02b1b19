* Duty detector

.subckt dutydet ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 chop clk out vdd vss

* Average each phase
* Two 20 ns sections leave far less than 0.05% ripple at 2.5 GHz and settle within 200 ns.
Rfirst0 ph0 mid0 {200k*rscale}
Cfirst0 mid0 vss {100f*cscale}
Rsecond0 mid0 avg0 {200k*rscale}
Csecond0 avg0 vss {100f*cscale}
Rfirst1 ph1 mid1 {200k*rscale}
Cfirst1 mid1 vss {100f*cscale}
Rsecond1 mid1 avg1 {200k*rscale}
Csecond1 avg1 vss {100f*cscale}
Rfirst2 ph2 mid2 {200k*rscale}
Cfirst2 mid2 vss {100f*cscale}
Rsecond2 mid2 avg2 {200k*rscale}
Csecond2 avg2 vss {100f*cscale}
Rfirst3 ph3 mid3 {200k*rscale}
Cfirst3 mid3 vss {100f*cscale}
Rsecond3 mid3 avg3 {200k*rscale}
Csecond3 avg3 vss {100f*cscale}
Rfirst4 ph4 mid4 {200k*rscale}
Cfirst4 mid4 vss {100f*cscale}
Rsecond4 mid4 avg4 {200k*rscale}
Csecond4 avg4 vss {100f*cscale}
Rfirst5 ph5 mid5 {200k*rscale}
Cfirst5 mid5 vss {100f*cscale}
Rsecond5 mid5 avg5 {200k*rscale}
Csecond5 avg5 vss {100f*cscale}
Rfirst6 ph6 mid6 {200k*rscale}
Cfirst6 mid6 vss {100f*cscale}
Rsecond6 mid6 avg6 {200k*rscale}
Csecond6 avg6 vss {100f*cscale}
Rfirst7 ph7 mid7 {200k*rscale}
Cfirst7 mid7 vss {100f*cscale}
Rsecond7 mid7 avg7 {200k*rscale}
Csecond7 avg7 vss {100f*cscale}

* Half-supply reference
* A 10 kohm source feeds a replica of one phase's ladder and mux switch, so both comparator inputs see the same impedance.
Rupper vdd refdiv {20k*rscale}     $ 20 kohm each: 10 kohm source, 17.5 uA
Rlower refdiv vss {20k*rscale}
Rreffirst refdiv refmid {190k*rscale}     $ 190 kohm: with the divider's 10 kohm, the 200 kohm of a phase's first section
Creffirst refmid vss {100f*cscale}
Rrefsecond refmid refavg {200k*rscale}
Crefsecond refavg vss {100f*cscale}

* Invert the selects
Nselbar0n selbar0 sel0 vss vss nmos_rvt l=20n nfin=1
Nselbar0p selbar0 sel0 vdd vdd pmos_rvt l=20n nfin=1
Nselbar1n selbar1 sel1 vss vss nmos_rvt l=20n nfin=1
Nselbar1p selbar1 sel1 vdd vdd pmos_rvt l=20n nfin=1
Nselbar2n selbar2 sel2 vss vss nmos_rvt l=20n nfin=1
Nselbar2p selbar2 sel2 vdd vdd pmos_rvt l=20n nfin=1

* Decode and mux the averages
Ndec0a pick0b selbar2 dec0x vss nmos_rvt l=20n nfin=1
Ndec0b dec0x selbar1 dec0y vss nmos_rvt l=20n nfin=1
Ndec0c dec0y selbar0 vss vss nmos_rvt l=20n nfin=1
Ndec0p0 pick0b selbar2 vdd vdd pmos_rvt l=20n nfin=1
Ndec0p1 pick0b selbar1 vdd vdd pmos_rvt l=20n nfin=1
Ndec0p2 pick0b selbar0 vdd vdd pmos_rvt l=20n nfin=1
Npick0n pick0 pick0b vss vss nmos_rvt l=20n nfin=1
Npick0p pick0 pick0b vdd vdd pmos_rvt l=20n nfin=1
Nmux0n avg0 pick0 muxed vss nmos_rvt l=20n nfin=2
Nmux0p avg0 pick0b muxed vdd pmos_rvt l=20n nfin=2
Ndec1a pick1b selbar2 dec1x vss nmos_rvt l=20n nfin=1
Ndec1b dec1x selbar1 dec1y vss nmos_rvt l=20n nfin=1
Ndec1c dec1y sel0 vss vss nmos_rvt l=20n nfin=1
Ndec1p0 pick1b selbar2 vdd vdd pmos_rvt l=20n nfin=1
Ndec1p1 pick1b selbar1 vdd vdd pmos_rvt l=20n nfin=1
Ndec1p2 pick1b sel0 vdd vdd pmos_rvt l=20n nfin=1
Npick1n pick1 pick1b vss vss nmos_rvt l=20n nfin=1
Npick1p pick1 pick1b vdd vdd pmos_rvt l=20n nfin=1
Nmux1n avg1 pick1 muxed vss nmos_rvt l=20n nfin=2
Nmux1p avg1 pick1b muxed vdd pmos_rvt l=20n nfin=2
Ndec2a pick2b selbar2 dec2x vss nmos_rvt l=20n nfin=1
Ndec2b dec2x sel1 dec2y vss nmos_rvt l=20n nfin=1
Ndec2c dec2y selbar0 vss vss nmos_rvt l=20n nfin=1
Ndec2p0 pick2b selbar2 vdd vdd pmos_rvt l=20n nfin=1
Ndec2p1 pick2b sel1 vdd vdd pmos_rvt l=20n nfin=1
Ndec2p2 pick2b selbar0 vdd vdd pmos_rvt l=20n nfin=1
Npick2n pick2 pick2b vss vss nmos_rvt l=20n nfin=1
Npick2p pick2 pick2b vdd vdd pmos_rvt l=20n nfin=1
Nmux2n avg2 pick2 muxed vss nmos_rvt l=20n nfin=2
Nmux2p avg2 pick2b muxed vdd pmos_rvt l=20n nfin=2
Ndec3a pick3b selbar2 dec3x vss nmos_rvt l=20n nfin=1
Ndec3b dec3x sel1 dec3y vss nmos_rvt l=20n nfin=1
Ndec3c dec3y sel0 vss vss nmos_rvt l=20n nfin=1
Ndec3p0 pick3b selbar2 vdd vdd pmos_rvt l=20n nfin=1
Ndec3p1 pick3b sel1 vdd vdd pmos_rvt l=20n nfin=1
Ndec3p2 pick3b sel0 vdd vdd pmos_rvt l=20n nfin=1
Npick3n pick3 pick3b vss vss nmos_rvt l=20n nfin=1
Npick3p pick3 pick3b vdd vdd pmos_rvt l=20n nfin=1
Nmux3n avg3 pick3 muxed vss nmos_rvt l=20n nfin=2
Nmux3p avg3 pick3b muxed vdd pmos_rvt l=20n nfin=2
Ndec4a pick4b sel2 dec4x vss nmos_rvt l=20n nfin=1
Ndec4b dec4x selbar1 dec4y vss nmos_rvt l=20n nfin=1
Ndec4c dec4y selbar0 vss vss nmos_rvt l=20n nfin=1
Ndec4p0 pick4b sel2 vdd vdd pmos_rvt l=20n nfin=1
Ndec4p1 pick4b selbar1 vdd vdd pmos_rvt l=20n nfin=1
Ndec4p2 pick4b selbar0 vdd vdd pmos_rvt l=20n nfin=1
Npick4n pick4 pick4b vss vss nmos_rvt l=20n nfin=1
Npick4p pick4 pick4b vdd vdd pmos_rvt l=20n nfin=1
Nmux4n avg4 pick4 muxed vss nmos_rvt l=20n nfin=2
Nmux4p avg4 pick4b muxed vdd pmos_rvt l=20n nfin=2
Ndec5a pick5b sel2 dec5x vss nmos_rvt l=20n nfin=1
Ndec5b dec5x selbar1 dec5y vss nmos_rvt l=20n nfin=1
Ndec5c dec5y sel0 vss vss nmos_rvt l=20n nfin=1
Ndec5p0 pick5b sel2 vdd vdd pmos_rvt l=20n nfin=1
Ndec5p1 pick5b selbar1 vdd vdd pmos_rvt l=20n nfin=1
Ndec5p2 pick5b sel0 vdd vdd pmos_rvt l=20n nfin=1
Npick5n pick5 pick5b vss vss nmos_rvt l=20n nfin=1
Npick5p pick5 pick5b vdd vdd pmos_rvt l=20n nfin=1
Nmux5n avg5 pick5 muxed vss nmos_rvt l=20n nfin=2
Nmux5p avg5 pick5b muxed vdd pmos_rvt l=20n nfin=2
Ndec6a pick6b sel2 dec6x vss nmos_rvt l=20n nfin=1
Ndec6b dec6x sel1 dec6y vss nmos_rvt l=20n nfin=1
Ndec6c dec6y selbar0 vss vss nmos_rvt l=20n nfin=1
Ndec6p0 pick6b sel2 vdd vdd pmos_rvt l=20n nfin=1
Ndec6p1 pick6b sel1 vdd vdd pmos_rvt l=20n nfin=1
Ndec6p2 pick6b selbar0 vdd vdd pmos_rvt l=20n nfin=1
Npick6n pick6 pick6b vss vss nmos_rvt l=20n nfin=1
Npick6p pick6 pick6b vdd vdd pmos_rvt l=20n nfin=1
Nmux6n avg6 pick6 muxed vss nmos_rvt l=20n nfin=2
Nmux6p avg6 pick6b muxed vdd pmos_rvt l=20n nfin=2
Ndec7a pick7b sel2 dec7x vss nmos_rvt l=20n nfin=1
Ndec7b dec7x sel1 dec7y vss nmos_rvt l=20n nfin=1
Ndec7c dec7y sel0 vss vss nmos_rvt l=20n nfin=1
Ndec7p0 pick7b sel2 vdd vdd pmos_rvt l=20n nfin=1
Ndec7p1 pick7b sel1 vdd vdd pmos_rvt l=20n nfin=1
Ndec7p2 pick7b sel0 vdd vdd pmos_rvt l=20n nfin=1
Npick7n pick7 pick7b vss vss nmos_rvt l=20n nfin=1
Npick7p pick7 pick7b vdd vdd pmos_rvt l=20n nfin=1
Nmux7n avg7 pick7 muxed vss nmos_rvt l=20n nfin=2
Nmux7p avg7 pick7b muxed vdd pmos_rvt l=20n nfin=2
Cmuxed muxed vss {100f*cscale}

* Dummy mux
* One switch held on and seven held off give the reference the mux node's load and leakage.
Nrefmuxn refavg vdd refmuxed vss nmos_rvt l=20n nfin=2     $ as a mux switch
Nrefmuxp refavg vss refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn1 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp1 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn2 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp2 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn3 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp3 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn4 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp4 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn5 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp5 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn6 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp6 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Nrefoffn7 refavg vss refmuxed vss nmos_rvt l=20n nfin=2     $ as an unselected mux switch
Nrefoffp7 refavg vdd refmuxed vdd pmos_rvt l=20n nfin=2
Crefmuxed refmuxed vss {100f*cscale}

* Swap the inputs
* chop high puts the reference on the positive input, so out high then means a duty below 50%.
Nchopbarn chopbar chop vss vss nmos_rvt l=20n nfin=1
Nchopbarp chopbar chop vdd vdd pmos_rvt l=20n nfin=1
Nstraightpn muxed chopbar plus vss nmos_rvt l=20n nfin=2
Nstraightpp muxed chop plus vdd pmos_rvt l=20n nfin=2
Nstraightnn refmuxed chopbar minus vss nmos_rvt l=20n nfin=2
Nstraightnp refmuxed chop minus vdd pmos_rvt l=20n nfin=2
Ncrosspn refmuxed chop plus vss nmos_rvt l=20n nfin=2
Ncrosspp refmuxed chopbar plus vdd pmos_rvt l=20n nfin=2
Ncrossnn muxed chop minus vss nmos_rvt l=20n nfin=2
Ncrossnp muxed chopbar minus vdd pmos_rvt l=20n nfin=2

* Preamplifier
* It runs continuously, so its inputs see no clocked charge, and the latch's kick lands on its low-impedance outputs.
Npreplus prem plus pretail vss nmos_slvt l=20n nfin=8     $ 8 fins: gain near 5 at 10 uA a side
Npreminus prep minus pretail vss nmos_slvt l=20n nfin=8
Rpretail pretail vss {5k*rscale}     $ 5 kohm: about 20 uA from the inputs' common level
Rloadm vdd prem {20k*rscale}     $ 20 kohm: outputs near 0.43 V for the latch's input pair
Rloadp vdd prep {20k*rscale}

* Clocked comparator
Ntail tail clk vss vss nmos_rvt l=20n nfin=8
Ninplus drainp prep tail vss nmos_slvt l=20n nfin=4     $ 4 fins: its offset is divided by the preamplifier's gain and chopped
Ninminus drainn prem tail vss nmos_slvt l=20n nfin=4
Nlatchn1 decn decp drainp vss nmos_rvt l=20n nfin=4
Nlatchn2 decp decn drainn vss nmos_rvt l=20n nfin=4
Nlatchp1 decn decp vdd vdd pmos_rvt l=20n nfin=4
Nlatchp2 decp decn vdd vdd pmos_rvt l=20n nfin=4
Nresetn decn clk vdd vdd pmos_rvt l=20n nfin=2
Nresetp decp clk vdd vdd pmos_rvt l=20n nfin=2
Nresetdp drainp clk vdd vdd pmos_rvt l=20n nfin=2
Nresetdn drainn clk vdd vdd pmos_rvt l=20n nfin=2

* Hold the decision
* decn falls when plus is above minus. Inverters give both sides the same load whatever the held state, so the latch adds no offset.
Nsetn setp decn vss vss nmos_rvt l=20n nfin=2
Nsetp setp decn vdd vdd pmos_rvt l=20n nfin=2
Nclearn clearp decp vss vss nmos_rvt l=20n nfin=2
Nclearp clearp decp vdd vdd pmos_rvt l=20n nfin=2
Nholdna held clearp vss vss nmos_rvt l=20n nfin=2
Nholdnb held heldbar vss vss nmos_rvt l=20n nfin=2
Nholdpa holdx clearp vdd vdd pmos_rvt l=20n nfin=4
Nholdpb held heldbar holdx vdd pmos_rvt l=20n nfin=4
Nholdbarna heldbar setp vss vss nmos_rvt l=20n nfin=2
Nholdbarnb heldbar held vss vss nmos_rvt l=20n nfin=2
Nholdbarpa holdbarx setp vdd vdd pmos_rvt l=20n nfin=4
Nholdbarpb heldbar held holdbarx vdd pmos_rvt l=20n nfin=4
Noutn out heldbar vss vss nmos_rvt l=20n nfin=2
Noutp out heldbar vdd vdd pmos_rvt l=20n nfin=2

* Wire loads
Cwmid0 mid0 vss {cwire}
Cwmid1 mid1 vss {cwire}
Cwmid2 mid2 vss {cwire}
Cwmid3 mid3 vss {cwire}
Cwmid4 mid4 vss {cwire}
Cwmid5 mid5 vss {cwire}
Cwmid6 mid6 vss {cwire}
Cwmid7 mid7 vss {cwire}
Cwavg0 avg0 vss {cwire}
Cwavg1 avg1 vss {cwire}
Cwavg2 avg2 vss {cwire}
Cwavg3 avg3 vss {cwire}
Cwavg4 avg4 vss {cwire}
Cwavg5 avg5 vss {cwire}
Cwavg6 avg6 vss {cwire}
Cwavg7 avg7 vss {cwire}
Cwrefdiv refdiv vss {cwire}
Cwrefmid refmid vss {cwire}
Cwrefavg refavg vss {cwire}
Cwrefmuxed refmuxed vss {cwire}
Cwselbar0 selbar0 vss {cwire}
Cwselbar1 selbar1 vss {cwire}
Cwselbar2 selbar2 vss {cwire}
Cwpick0b pick0b vss {cwire}
Cwpick0 pick0 vss {cwire}
Cwdec0x dec0x vss {cwire}
Cwdec0y dec0y vss {cwire}
Cwpick1b pick1b vss {cwire}
Cwpick1 pick1 vss {cwire}
Cwdec1x dec1x vss {cwire}
Cwdec1y dec1y vss {cwire}
Cwpick2b pick2b vss {cwire}
Cwpick2 pick2 vss {cwire}
Cwdec2x dec2x vss {cwire}
Cwdec2y dec2y vss {cwire}
Cwpick3b pick3b vss {cwire}
Cwpick3 pick3 vss {cwire}
Cwdec3x dec3x vss {cwire}
Cwdec3y dec3y vss {cwire}
Cwpick4b pick4b vss {cwire}
Cwpick4 pick4 vss {cwire}
Cwdec4x dec4x vss {cwire}
Cwdec4y dec4y vss {cwire}
Cwpick5b pick5b vss {cwire}
Cwpick5 pick5 vss {cwire}
Cwdec5x dec5x vss {cwire}
Cwdec5y dec5y vss {cwire}
Cwpick6b pick6b vss {cwire}
Cwpick6 pick6 vss {cwire}
Cwdec6x dec6x vss {cwire}
Cwdec6y dec6y vss {cwire}
Cwpick7b pick7b vss {cwire}
Cwpick7 pick7 vss {cwire}
Cwdec7x dec7x vss {cwire}
Cwdec7y dec7y vss {cwire}
Cwmuxed muxed vss {cwire}
Cwchopbar chopbar vss {cwire}
Cwplus plus vss {cwire}
Cwminus minus vss {cwire}
Cwpretail pretail vss {cwire}
Cwprem prem vss {cwire}
Cwprep prep vss {cwire}
Cwtail tail vss {cwire}
Cwdrainp drainp vss {cwire}
Cwdrainn drainn vss {cwire}
Cwdecn decn vss {cwire}
Cwdecp decp vss {cwire}
Cwsetp setp vss {cwire}
Cwclearp clearp vss {cwire}
Cwholdx holdx vss {cwire}
Cwholdbarx holdbarx vss {cwire}
Cwheld held vss {cwire}
Cwheldbar heldbar vss {cwire}

.ends dutydet
