* Phase buffer

.subckt phbuf in trim4 trim3 trim2 trim1 trim0 out vdd vss

* Couple the ring node in
* The first inverter biases itself through Rbias, so the ring's common mode drops out.
Ccouple in gate {12f*cscale}     $ keeps the coupled swing into the 16-fin gate
Rbias gate first {50k*rscale}     $ self-bias settles in about 2 ns
Nfirstn first gate vss vss nmos_slvt l=20n nfin=16     $ 16 fins: rising-edge spread 0.21 ps one sigma
Nfirstp first gate vdd vdd pmos_slvt l=20n nfin=16
Cfirst first vss {2f*cscale}     $ slows the edge enough for 4 ps time steps at ff

* Rising edge path
* The low-threshold pull-down keeps the trip below the first stage's bias, so the DC point is not metastable.
Nfastn fast first vss vss nmos_slvt l=20n nfin=8     $ doubled with the first stage
Nfastp fast first vdd vdd pmos_rvt l=20n nfin=12

* Falling edge path
* Split after the fast inverter so that the trim loads never reach the first stage through its Miller capacitance.
Nsplitn split fast vss vss nmos_rvt l=20n nfin=2
Nsplitp split fast vdd vdd pmos_rvt l=20n nfin=2
Nslown slow split vss vss nmos_slvt l=20n nfin=3
Nslowp slow split vdd vdd pmos_slvt l=20n nfin=6      $ must finish its rise within the high time at ss

* Trim loads
* One unit is a one-fin switch, a one-fin clear device and 0.22 fF. Bit k merges 2^k units into one cell.
* Its capacitor also carries the wire load of the merged units, so the weights stay binary.
Nbar0n bar0 trim0 vss vss nmos_rvt l=20n nfin=1
Nbar0p bar0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Nbar1n bar1 trim1 vss vss nmos_rvt l=20n nfin=1
Nbar1p bar1 trim1 vdd vdd pmos_rvt l=20n nfin=1
Nbar2n bar2 trim2 vss vss nmos_rvt l=20n nfin=1
Nbar2p bar2 trim2 vdd vdd pmos_rvt l=20n nfin=1
Nbar3n bar3 trim3 vss vss nmos_rvt l=20n nfin=1
Nbar3p bar3 trim3 vdd vdd pmos_rvt l=20n nfin=1
Nbar4n bar4 trim4 vss vss nmos_rvt l=20n nfin=1
Nbar4p bar4 trim4 vdd vdd pmos_rvt l=20n nfin=1
Nswitch0 slow bar0 load0 vdd pmos_rvt l=20n nfin=1     $ one fin a unit
Nclear0 load0 bar0 vss vss nmos_rvt l=20n nfin=1
Cload0 load0 vss {1*0.22f*cscale}
Nswitch1 slow bar1 load1 vdd pmos_rvt l=20n nfin=2
Nclear1 load1 bar1 vss vss nmos_rvt l=20n nfin=2
Cload1 load1 vss {2*0.22f*cscale + 1*cwire}
Nswitch2 slow bar2 load2 vdd pmos_rvt l=20n nfin=4
Nclear2 load2 bar2 vss vss nmos_rvt l=20n nfin=4
Cload2 load2 vss {4*0.22f*cscale + 3*cwire}
Nswitch3 slow bar3 load3 vdd pmos_rvt l=20n nfin=8
Nclear3 load3 bar3 vss vss nmos_rvt l=20n nfin=8
Cload3 load3 vss {8*0.22f*cscale + 7*cwire}
Nswitch4 slow bar4 load4 vdd pmos_rvt l=20n nfin=16
Nclear4 load4 bar4 vss vss nmos_rvt l=20n nfin=16
Cload4 load4 vss {16*0.22f*cscale + 15*cwire}

* Merge the edges
* The output rises with the fast path and falls with the slow one. The fast input's device sits next to the output in the stack so that the trim never loads the rising edge.
Nmergen1 merge fast vss vss nmos_rvt l=20n nfin=6     $ rising-edge devices doubled
Nmergen2 merge slow vss vss nmos_rvt l=20n nfin=1
Nmergep1 stack slow vdd vdd pmos_slvt l=20n nfin=12
Nmergep2 merge fast stack vdd pmos_slvt l=20n nfin=12

* Drive the spine
* Stages are skewed toward the falling edge of out, so that mid code gives about 50% duty.
Ndrive1n drive1 merge vss vss nmos_slvt l=20n nfin=16
Ndrive1p drive1 merge vdd vdd pmos_rvt l=20n nfin=16
Ndrive2n drive2 drive1 vss vss nmos_rvt l=20n nfin=16
Ndrive2p drive2 drive1 vdd vdd pmos_slvt l=20n nfin=20
Noutn out drive2 vss vss nmos_slvt l=20n nfin=48      $ 25 fF spine and the divider's clock
Noutp out drive2 vdd vdd pmos_rvt l=20n nfin=40

* Wire loads
Cwgate gate vss {cwire}
Cwfirst first vss {cwire}
Cwfast fast vss {cwire}
Cwsplit split vss {cwire}
Cwslow slow vss {cwire}
Cwstack stack vss {cwire}
Cwmerge merge vss {cwire}
Cwdrive1 drive1 vss {cwire}
Cwdrive2 drive2 vss {cwire}
Cwbar0 bar0 vss {cwire}
Cwbar1 bar1 vss {cwire}
Cwbar2 bar2 vss {cwire}
Cwbar3 bar3 vss {cwire}
Cwbar4 bar4 vss {cwire}
Cwload0 load0 vss {cwire}
Cwload1 load1 vss {cwire}
Cwload2 load2 vss {cwire}
Cwload3 load3 vss {cwire}
Cwload4 load4 vss {cwire}

.ends phbuf
