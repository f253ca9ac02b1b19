* Reference buffer
.subckt refbuf in out vdd vss

* input inverter
N1 mid in vss vss nmos_rvt l=20n nfin=3
N2 mid in vdd vdd pmos_rvt l=20n nfin=3

* output driver
N3 out mid vss vss nmos_rvt l=20n nfin=8
N4 out mid vdd vdd pmos_rvt l=20n nfin=8

Cmid mid vss {cwire}
.ends refbuf
