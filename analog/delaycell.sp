* Ring delay cell

.subckt delaycell inp inn outp outn vring vss

* main inverters
N1 outp inp vss vss nmos_slvt l=20n nfin=144     $ 144 fins: three times the noise current for a third of the phase noise
N2 outp inp vring vring pmos_slvt l=20n nfin=144
N3 outn inn vss vss nmos_slvt l=20n nfin=144
N4 outn inn vring vring pmos_slvt l=20n nfin=144

* cross-coupled keepers
* Keep these at two thirds of the main inverters. Below about one half the
* latched pattern (outp = outn, alternating stage to stage) is a stable state.
N5 outp outn vss vss nmos_slvt l=20n nfin=96     $ two thirds of 144
N6 outp outn vring vring pmos_slvt l=20n nfin=96
N7 outn outp vss vss nmos_slvt l=20n nfin=96
N8 outn outp vring vring pmos_slvt l=20n nfin=96

* node load
* Three times the 30 fF of the smaller cell, less the phase buffer's 3 fF input. With 60 fF at that size the top
* band at ss needed vring within about 0.15 V of vdd and lost range.
C1 outp vss {87f*cscale}     $ 87 fF: keeps the band map with the 16-fin buffer input
C2 outn vss {87f*cscale}

.ends delaycell
