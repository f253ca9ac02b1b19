* TSPC divide-by-2/3 prescaler
.subckt prescaler clk mc out rst vdd vss

* buffer the clock
Nbuf1p clkb clk vdd vdd pmos_rvt l=20n nfin=2    $ 2 fins: 0.22 fF on ph0, the same in every state
Nbuf1n clkb clk vss vss nmos_rvt l=20n nfin=2
Nbuf2p ck clkb vdd vdd pmos_rvt l=20n nfin=4
Nbuf2n ck clkb vss vss nmos_rvt l=20n nfin=4

* first flip-flop, p = nor(p, r)
Na1p a1 r vdd vdd pmos_rvt l=20n nfin=3
Nb1p b1 p a1 vdd pmos_rvt l=20n nfin=3
Nx1p x1 ck b1 vdd pmos_rvt l=20n nfin=3
Nx1n1 x1 p vss vss nmos_rvt l=20n nfin=1
Nx1n2 x1 r vss vss nmos_rvt l=20n nfin=1
Ny1p y1 ck vdd vdd pmos_rvt l=20n nfin=2
Ny1n y1 x1 c1 vss nmos_rvt l=20n nfin=2
Nc1n c1 ck vss vss nmos_rvt l=20n nfin=2
Np1p p y1 vdd vdd pmos_rvt l=20n nfin=2
Np1n p ck d1 vss nmos_rvt l=20n nfin=2
Nd1n d1 y1 vss vss nmos_rvt l=20n nfin=2

* second flip-flop, r = p and mc
* mc high divides by 3. Reset holds r high through y2, so p stays low, and the
* first clock edge after release clears r: the count then starts as after a
* divide-by-3 decision, which puts the first fb edge N cycles after that edge.
Na2p a2 mcb vdd vdd pmos_rvt l=20n nfin=3
Nb2p b2 pb a2 vdd pmos_rvt l=20n nfin=3
Nx2p x2 ck b2 vdd pmos_rvt l=20n nfin=3
Nx2n1 x2 pb vss vss nmos_rvt l=20n nfin=1
Nx2n2 x2 mcb vss vss nmos_rvt l=20n nfin=1
Ne2p e2 rst vdd vdd pmos_rvt l=20n nfin=2
Ny2p y2 ck e2 vdd pmos_rvt l=20n nfin=2
Ny2n y2 x2 c2 vss nmos_rvt l=20n nfin=2
Nc2n c2 ck vss vss nmos_rvt l=20n nfin=2
Ny2r y2 rst vss vss nmos_rvt l=20n nfin=1
Nr2p r y2 vdd vdd pmos_rvt l=20n nfin=2
Nr2n r ck d2 vss nmos_rvt l=20n nfin=2
Nd2n d2 y2 vss vss nmos_rvt l=20n nfin=2

* invert p and mc
Npbp pb p vdd vdd pmos_rvt l=20n nfin=1
Npbn pb p vss vss nmos_rvt l=20n nfin=1
Nmcp mcb mc vdd vdd pmos_rvt l=20n nfin=1
Nmcn mcb mc vss vss nmos_rvt l=20n nfin=1

* drive the counter clock, rising on the mode decision edge
Noutp out p vdd vdd pmos_rvt l=20n nfin=3    $ 3 fins: four flip-flop clocks
Noutn out p vss vss nmos_rvt l=20n nfin=3

* wire load
Cclkb clkb vss {cwire}
Cck ck vss {cwire}
Ca1 a1 vss {cwire}
Cb1 b1 vss {cwire}
Cx1 x1 vss {cwire}
Cy1 y1 vss {cwire}
Cc1 c1 vss {cwire}
Cp p vss {cwire}
Cd1 d1 vss {cwire}
Ca2 a2 vss {cwire}
Cb2 b2 vss {cwire}
Cx2 x2 vss {cwire}
Ce2 e2 vss {cwire}
Cy2 y2 vss {cwire}
Cc2 c2 vss {cwire}
Cr r vss {cwire}
Cd2 d2 vss {cwire}
Cpb pb vss {cwire}
Cmcb mcb vss {cwire}
.ends prescaler
