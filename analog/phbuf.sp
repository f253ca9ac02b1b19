* Phase buffer

.subckt phbuf in th7n th6n th5n th4n th3n th2n th1n lsb2n lsb1n lsb0n out vdd vss

* Couple the ring node in
* The first inverter biases itself through Rbias, so the ring's common mode drops out.
Ccouple in gate {12f*cscale}     $ keeps the coupled swing into the 16-fin gate
Rbias gate first {50k*rscale}     $ self-bias settles in about 2 ns
Nfirstn first gate vss vss nmos_slvt l=20n nfin=16     $ 16 fins: rising-edge spread 0.21 ps one sigma
Nfirstp first gate vdd vdd pmos_slvt l=20n nfin=16
Cfirst first vss {2f*cscale}     $ slows the edge enough for 4 ps time steps at ff

* Rising edge path
* The low-threshold pull-down keeps the trip below the first stage's bias, so the DC point is not metastable.
Nfastn fast first vss vss nmos_slvt l=20n nfin=16     $ low trip: the fast node falls early, which centres the trim
Nfastp fast first vdd vdd pmos_rvt l=20n nfin=12

* Falling edge path
* Split after the fast inverter so that the trim loads never reach the first stage through its Miller capacitance.
* The slow node must rise only after merge has fallen, or its rise, which the trim slows, moves the rising edge.
Nsplitn split fast vss vss nmos_rvt l=20n nfin=3     $ weak on purpose: starts the slow node's rise late
Nsplitp split fast vdd vdd pmos_slvt l=20n nfin=12     $ high trip: starts the slow node's fall early in the fast node's fall
Nslown slow split vss vss nmos_rvt l=20n nfin=16     $ rvt like the rising path, so the centre tracks over corners
Nslowp slow split vdd vdd pmos_slvt l=20n nfin=64     $ finishes the rise with every cell in at ss

* Trim loads
* A unit is three slvt fins of switch, a one-fin clear device and a capacitor. Each thermometer cell merges 8 units
* and lsb k merges 2^k. Its capacitor also carries the wire load of the merged units, so the weights hold.
* An enable is active low: the switch conducts and the clear device lets go of the load. With one rvt fin a unit the
* switch let the load lag the falling slow node, so the first cells gave half the step of the last.
* Every unit's switch adds to the slow node even when off, so the base delay sets how low code 0 reaches.
Nswitch_th1 slow th1n load_th1 vdd pmos_slvt l=20n nfin=24     $ three fins a unit
Nclear_th1 load_th1 th1n vss vss nmos_rvt l=20n nfin=8
Cload_th1 load_th1 vss {8*1.35f*cscale + 7*cwire}     $ about 0.19% a code at tt
Nswitch_th2 slow th2n load_th2 vdd pmos_slvt l=20n nfin=24
Nclear_th2 load_th2 th2n vss vss nmos_rvt l=20n nfin=8
Cload_th2 load_th2 vss {8*1.35f*cscale + 7*cwire}
Nswitch_th3 slow th3n load_th3 vdd pmos_slvt l=20n nfin=24
Nclear_th3 load_th3 th3n vss vss nmos_rvt l=20n nfin=8
Cload_th3 load_th3 vss {8*1.35f*cscale + 7*cwire}
Nswitch_th4 slow th4n load_th4 vdd pmos_slvt l=20n nfin=24
Nclear_th4 load_th4 th4n vss vss nmos_rvt l=20n nfin=8
Cload_th4 load_th4 vss {8*1.35f*cscale + 7*cwire}
Nswitch_th5 slow th5n load_th5 vdd pmos_slvt l=20n nfin=24
Nclear_th5 load_th5 th5n vss vss nmos_rvt l=20n nfin=8
Cload_th5 load_th5 vss {8*1.35f*cscale + 7*cwire}
Nswitch_th6 slow th6n load_th6 vdd pmos_slvt l=20n nfin=24
Nclear_th6 load_th6 th6n vss vss nmos_rvt l=20n nfin=8
Cload_th6 load_th6 vss {8*1.35f*cscale + 7*cwire}
Nswitch_th7 slow th7n load_th7 vdd pmos_slvt l=20n nfin=24
Nclear_th7 load_th7 th7n vss vss nmos_rvt l=20n nfin=8
Cload_th7 load_th7 vss {8*1.35f*cscale + 7*cwire}
Nswitch_lsb2 slow lsb2n load_lsb2 vdd pmos_slvt l=20n nfin=12
Nclear_lsb2 load_lsb2 lsb2n vss vss nmos_rvt l=20n nfin=4
Cload_lsb2 load_lsb2 vss {4*1.35f*cscale + 3*cwire}
Nswitch_lsb1 slow lsb1n load_lsb1 vdd pmos_slvt l=20n nfin=6
Nclear_lsb1 load_lsb1 lsb1n vss vss nmos_rvt l=20n nfin=2
Cload_lsb1 load_lsb1 vss {2*1.35f*cscale + 1*cwire}
Nswitch_lsb0 slow lsb0n load_lsb0 vdd pmos_slvt l=20n nfin=3
Nclear_lsb0 load_lsb0 lsb0n vss vss nmos_rvt l=20n nfin=1
Cload_lsb0 load_lsb0 vss {1.35f*cscale}

* Merge the edges
* The output rises with the fast path and falls with the slow one. The fast input's device sits next to the output in the stack so that the trim never loads the rising edge.
Nmergen1 merge fast vss vss nmos_rvt l=20n nfin=6     $ rising-edge devices doubled
Nmergen2 merge slow vss vss nmos_rvt l=20n nfin=1
Nmergep1 stack slow vdd vdd pmos_slvt l=20n nfin=128     $ loads only the slow node: a fast falling edge for free
Nmergep2 merge fast stack vdd pmos_slvt l=20n nfin=20

* Drive the spine
* Stages are skewed toward the falling edge of out, which brings code 32 toward 50% duty.
Ndrive1n drive1 merge vss vss nmos_slvt l=20n nfin=32     $ falling-edge device widened; wider loads merge, and 54 fins cost 1.60 ps of spacing at ss
Ndrive1p drive1 merge vdd vdd pmos_rvt l=20n nfin=16
Ndrive2n drive2 drive1 vss vss nmos_rvt l=20n nfin=16
Ndrive2p drive2 drive1 vdd vdd pmos_slvt l=20n nfin=40     $ falling-edge device widened, within what the spacing allows
Noutn out drive2 vss vss nmos_slvt l=20n nfin=48      $ 25 fF spine and the divider's clock
Noutp out drive2 vdd vdd pmos_slvt l=20n nfin=60     $ rises as fast as out falls, so the mean level is duty x vdd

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
Cwload_th1 load_th1 vss {cwire}
Cwload_th2 load_th2 vss {cwire}
Cwload_th3 load_th3 vss {cwire}
Cwload_th4 load_th4 vss {cwire}
Cwload_th5 load_th5 vss {cwire}
Cwload_th6 load_th6 vss {cwire}
Cwload_th7 load_th7 vss {cwire}
Cwload_lsb2 load_lsb2 vss {cwire}
Cwload_lsb1 load_lsb1 vss {cwire}
Cwload_lsb0 load_lsb0 vss {cwire}

.ends phbuf
