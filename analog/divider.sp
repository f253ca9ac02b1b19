* Divide by 10 to 13
.subckt divider clk n1 n0 rst fb vdd vss
Xprescaler clk mc count rst vdd vss prescaler
Xcontrol count n1 n0 rst mc fb vdd vss divctl

* wire load
Cmc mc vss {cwire}
Ccount count vss {cwire}
.ends divider

* Divider clock-input dummy
* Repeats the prescaler's clock buffer so that every phase buffer carries the same load as ph0.
.subckt divload clk vdd vss
Nbuf1p clkb clk vdd vdd pmos_rvt l=20n nfin=2     $ as the prescaler's first clock inverter
Nbuf1n clkb clk vss vss nmos_rvt l=20n nfin=2
Nbuf2p ck clkb vdd vdd pmos_rvt l=20n nfin=4      $ as its second, which loads the first
Nbuf2n ck clkb vss vss nmos_rvt l=20n nfin=4
Nckp vdd ck vdd vdd pmos_rvt l=20n nfin=10     $ the prescaler's clocked pmos gates, so that ck is no bare node
Nckn vss ck vss vss nmos_rvt l=20n nfin=8      $ and its clocked nmos gates
Cclkb clkb vss {cwire}
Cck ck vss {cwire}
.ends divload
