* Duty detector

.subckt dutydet ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 chop clk out vdd vss

* Average each phase
* Two 20 ns sections leave far less than 0.05% ripple at 2.5 GHz and settle to 0.05% within about 220 ns.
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
* A 10 kohm source feeds a replica of one phase's ladder and mux path, so both comparator inputs see the same impedance.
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

* Mux the averages
* A tree of switches, one level for each select bit, so every node is driven by an average whatever the select.
Nquarter0n avg0 selbar0 quarter0 vss nmos_rvt l=20n nfin=2     $ 2 fins a side: a few kohm in series with 400 kohm
Nquarter0p avg0 sel0 quarter0 vdd pmos_rvt l=20n nfin=2
Nquarter1n avg1 sel0 quarter0 vss nmos_rvt l=20n nfin=2
Nquarter1p avg1 selbar0 quarter0 vdd pmos_rvt l=20n nfin=2
Nquarter2n avg2 selbar0 quarter1 vss nmos_rvt l=20n nfin=2
Nquarter2p avg2 sel0 quarter1 vdd pmos_rvt l=20n nfin=2
Nquarter3n avg3 sel0 quarter1 vss nmos_rvt l=20n nfin=2
Nquarter3p avg3 selbar0 quarter1 vdd pmos_rvt l=20n nfin=2
Nquarter4n avg4 selbar0 quarter2 vss nmos_rvt l=20n nfin=2
Nquarter4p avg4 sel0 quarter2 vdd pmos_rvt l=20n nfin=2
Nquarter5n avg5 sel0 quarter2 vss nmos_rvt l=20n nfin=2
Nquarter5p avg5 selbar0 quarter2 vdd pmos_rvt l=20n nfin=2
Nquarter6n avg6 selbar0 quarter3 vss nmos_rvt l=20n nfin=2
Nquarter6p avg6 sel0 quarter3 vdd pmos_rvt l=20n nfin=2
Nquarter7n avg7 sel0 quarter3 vss nmos_rvt l=20n nfin=2
Nquarter7p avg7 selbar0 quarter3 vdd pmos_rvt l=20n nfin=2
Nhalf0n quarter0 selbar1 half0 vss nmos_rvt l=20n nfin=2
Nhalf0p quarter0 sel1 half0 vdd pmos_rvt l=20n nfin=2
Nhalf1n quarter1 sel1 half0 vss nmos_rvt l=20n nfin=2
Nhalf1p quarter1 selbar1 half0 vdd pmos_rvt l=20n nfin=2
Nhalf2n quarter2 selbar1 half1 vss nmos_rvt l=20n nfin=2
Nhalf2p quarter2 sel1 half1 vdd pmos_rvt l=20n nfin=2
Nhalf3n quarter3 sel1 half1 vss nmos_rvt l=20n nfin=2
Nhalf3p quarter3 selbar1 half1 vdd pmos_rvt l=20n nfin=2
Nwhole0n half0 selbar2 muxed vss nmos_rvt l=20n nfin=2
Nwhole0p half0 sel2 muxed vdd pmos_rvt l=20n nfin=2
Nwhole1n half1 sel2 muxed vss nmos_rvt l=20n nfin=2
Nwhole1p half1 selbar2 muxed vdd pmos_rvt l=20n nfin=2
Cmuxed muxed vss {100f*cscale}

* Dummy mux
* Each level of the tree has one switch on and one off, so the reference's path has the mux's series switches and load.
Nrefquarteronn refavg vdd refquarter vss nmos_rvt l=20n nfin=2     $ as a selected switch
Nrefquarteronp refavg vss refquarter vdd pmos_rvt l=20n nfin=2
Nrefquarteroffn refavg vss refquarter vss nmos_rvt l=20n nfin=2     $ as the unselected switch beside it
Nrefquarteroffp refavg vdd refquarter vdd pmos_rvt l=20n nfin=2
Nrefhalfonn refquarter vdd refhalf vss nmos_rvt l=20n nfin=2     $ as a selected switch
Nrefhalfonp refquarter vss refhalf vdd pmos_rvt l=20n nfin=2
Nrefhalfoffn refquarter vss refhalf vss nmos_rvt l=20n nfin=2     $ as the unselected switch beside it
Nrefhalfoffp refquarter vdd refhalf vdd pmos_rvt l=20n nfin=2
Nrefwholeonn refhalf vdd refmuxed vss nmos_rvt l=20n nfin=2     $ as a selected switch
Nrefwholeonp refhalf vss refmuxed vdd pmos_rvt l=20n nfin=2
Nrefwholeoffn refhalf vss refmuxed vss nmos_rvt l=20n nfin=2     $ as the unselected switch beside it
Nrefwholeoffp refhalf vdd refmuxed vdd pmos_rvt l=20n nfin=2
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
Cwmuxed muxed vss {cwire}
Cwquarter0 quarter0 vss {cwire}
Cwquarter1 quarter1 vss {cwire}
Cwquarter2 quarter2 vss {cwire}
Cwquarter3 quarter3 vss {cwire}
Cwhalf0 half0 vss {cwire}
Cwhalf1 half1 vss {cwire}
Cwrefquarter refquarter vss {cwire}
Cwrefhalf refhalf vss {cwire}
Cwchopbar chopbar vss {cwire}
Cwplus plus vss {cwire}
Cwminus minus vss {cwire}
Cwpretail pretail vss {cwire}
Cwprem prem vss {cwire}
Cwprep prep vss {cwire}
Cwtail tail vss {cwire}
Cwdrainp drainp vss {cwire}
Cwdrainn drainn vss {cwire}
Cwsetp setp vss {cwire}
Cwclearp clearp vss {cwire}
Cwholdx holdx vss {cwire}
Cwholdbarx holdbarx vss {cwire}
Cwheld held vss {cwire}
Cwheldbar heldbar vss {cwire}

.ends dutydet
