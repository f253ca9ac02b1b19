* Program and swallow counter
.subckt divctl clk n1 n0 rst mc fb vdd vss

* The flip-flops are the hand-drawn dffr, not the kit's: the kit netlists are post-layout extractions,
* too heavy for the whole-loop transient of this pre-layout design.

* invert reset
Nrstb_n rstb rst vss vss nmos_rvt l=20n nfin=3      $ 3 fins: as the kit INVx1, into rn or sn of four flip-flops
Nrstb_p rstb rst vdd vdd pmos_rvt l=20n nfin=3

* count five prescaler cycles, reset to state 001
Xbit0 clk next0 rstb vdd bit0b vdd vss dffr
Xbit1 clk bit0b vdd rstb bit1 vdd vss dffr
Xbit2 clk bit1 vdd rstb bit2b vdd vss dffr
Nbit2i_n bit2 bit2b vss vss nmos_rvt l=20n nfin=1
Nbit2i_p bit2 bit2b vdd vdd pmos_rvt l=20n nfin=1
Nnext0_n1 next0 bit1 vss vss nmos_rvt l=20n nfin=1
Nnext0_n2 next0 bit2 vss vss nmos_rvt l=20n nfin=1
Nnext0_p1 next0_stack bit1 vdd vdd pmos_rvt l=20n nfin=2
Nnext0_p2 next0 bit2 next0_stack vdd pmos_rvt l=20n nfin=2

* swallow n1 cycles in states 000 and 100, n0 in state 001
Nstate1_n1 state1 bit2b vss vss nmos_rvt l=20n nfin=1
Nstate1_n2 state1 bit1 vss vss nmos_rvt l=20n nfin=1
Nstate1_p1 state1_stack bit2b vdd vdd pmos_rvt l=20n nfin=2
Nstate1_p2 state1 bit1 state1_stack vdd pmos_rvt l=20n nfin=2

* mc = n1 and next0 or state1 and n0
Nmode_p1 mode_mid n1 vdd vdd pmos_rvt l=20n nfin=2
Nmode_p2 mode_mid next0 vdd vdd pmos_rvt l=20n nfin=2
Nmode_p3 mcb state1 mode_mid vdd pmos_rvt l=20n nfin=2
Nmode_p4 mcb n0 mode_mid vdd pmos_rvt l=20n nfin=2
Nmode_n1 mcb n1 mode_stack1 vss nmos_rvt l=20n nfin=2
Nmode_n2 mode_stack1 next0 vss vss nmos_rvt l=20n nfin=2
Nmode_n3 mcb state1 mode_stack2 vss nmos_rvt l=20n nfin=2
Nmode_n4 mode_stack2 n0 vss vss nmos_rvt l=20n nfin=2
Nmode_out_n mc mcb vss vss nmos_rvt l=20n nfin=3    $ 3 fins: the kit AO22x1 output into the prescaler
Nmode_out_p mc mcb vdd vdd pmos_rvt l=20n nfin=3

* retime the end of count (state 011) on the prescaler edge
Nend_p1 endb bit1 vdd vdd pmos_rvt l=20n nfin=1
Nend_p2 endb bit2 vdd vdd pmos_rvt l=20n nfin=1
Nend_n1 endb bit1 end_stack vss nmos_rvt l=20n nfin=2
Nend_n2 end_stack bit2 vss vss nmos_rvt l=20n nfin=2
Xretime clk endb vdd rstb fb vdd vss dffr

* wire load
Crstb rstb vss {cwire}
Cnext0 next0 vss {cwire}
Cnext0_stack next0_stack vss {cwire}
Cbit0b bit0b vss {cwire}
Cbit1 bit1 vss {cwire}
Cbit2b bit2b vss {cwire}
Cbit2 bit2 vss {cwire}
Cstate1 state1 vss {cwire}
Cstate1_stack state1_stack vss {cwire}
Cmode_mid mode_mid vss {cwire}
Cmode_stack1 mode_stack1 vss {cwire}
Cmode_stack2 mode_stack2 vss {cwire}
Cmcb mcb vss {cwire}
Cendb endb vss {cwire}
Cend_stack end_stack vss {cwire}
.ends divctl
