* Ring delay cell

.subckt delaycell inp inn outp outn vring vss

* main inverters
N1 outp inp vss vss nmos_slvt l=20n nfin=48     $ 48 fins: 1.4 mV sigma for spacing
N2 outp inp vring vring pmos_slvt l=20n nfin=48
N3 outn inn vss vss nmos_slvt l=20n nfin=48
N4 outn inn vring vring pmos_slvt l=20n nfin=48

* cross-coupled keepers
* Keep these at two thirds of the main inverters. Below about one half the
* latched pattern (outp = outn, alternating stage to stage) is a stable state.
N5 outp outn vss vss nmos_slvt l=20n nfin=32
N6 outp outn vring vring pmos_slvt l=20n nfin=32
N7 outn outp vss vss nmos_slvt l=20n nfin=32
N8 outn outp vring vring pmos_slvt l=20n nfin=32

* node load
* Keep this at 30 fF. With 60 fF the top band at ss needed vring within about 0.15 V of vdd and lost range.
C1 outp vss {30f*cscale}
C2 outn vss {30f*cscale}

.ends delaycell
