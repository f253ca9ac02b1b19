* Flip-flop with asynchronous reset and set
.subckt dffr clk d rn sn qn vdd vss

* The kit's flip-flop netlists are post-layout extractions, with about 2,000 parasitic elements each,
* which the whole-loop transient cannot afford. This one is drawn with the kit cell's function, about
* its drive, and a transmission-gate input; rn and sn are never asserted together.

* buffer both clock phases
* Both phases come from local inverters, so that a slow clock edge cannot open both latches at once.
Nclkb_n clkb clk vss vss nmos_rvt l=20n nfin=2          $ 2 fins: as the kit cell's clock pin
Nclkb_p clkb clk vdd vdd pmos_rvt l=20n nfin=2
Nclkp_n clkp clkb vss vss nmos_rvt l=20n nfin=2         $ 2 fins: drives four gates
Nclkp_p clkp clkb vdd vdd pmos_rvt l=20n nfin=2

* master, transparent while clk is low
Nin_n master_in clkb d vss nmos_rvt l=20n nfin=2        $ 2 fins: writes over the keeper and the set pull-up
Nin_p master_in clkp d vdd pmos_rvt l=20n nfin=2
Nmaster_p1 master_out master_in vdd vdd pmos_rvt l=20n nfin=2
Nmaster_p2 master_out rn vdd vdd pmos_rvt l=20n nfin=2   $ reset forces master_out high
Nmaster_n1 master_out master_in master_stack vss nmos_rvt l=20n nfin=2
Nmaster_n2 master_stack rn vss vss nmos_rvt l=20n nfin=2
Nmaster_keep_p1 master_keep_p master_out vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: a keeper only
Nmaster_keep_p2 master_in clkb master_keep_p vdd pmos_rvt l=20n nfin=1
Nmaster_keep_n2 master_in clkp master_keep_n vss nmos_rvt l=20n nfin=1
Nmaster_keep_n1 master_keep_n master_out vss vss nmos_rvt l=20n nfin=1
Nmaster_set master_in sn vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: beats the stacked keeper, yields to d

* slave, transparent while clk is high
Npass_n slave_in clkp master_out vss nmos_rvt l=20n nfin=2
Npass_p slave_in clkb master_out vdd pmos_rvt l=20n nfin=2
Nslave_p1 slave_out slave_in vdd vdd pmos_rvt l=20n nfin=2
Nslave_p2 slave_out sn vdd vdd pmos_rvt l=20n nfin=2     $ set forces slave_out high
Nslave_n1 slave_out slave_in slave_stack vss nmos_rvt l=20n nfin=2
Nslave_n2 slave_stack sn vss vss nmos_rvt l=20n nfin=2
Nslave_keep_p1 slave_keep_p slave_out vdd vdd pmos_rvt l=20n nfin=1     $ 1 fin: a keeper only
Nslave_keep_p2 slave_in clkp slave_keep_p vdd pmos_rvt l=20n nfin=1
Nslave_keep_n2 slave_in clkb slave_keep_n vss nmos_rvt l=20n nfin=1
Nslave_keep_n1 slave_keep_n slave_out vss vss nmos_rvt l=20n nfin=1
Nslave_reset slave_in rn vdd vdd pmos_rvt l=20n nfin=1    $ 1 fin: beats the stacked keeper

* drive the output
Nout_n qn slave_out vss vss nmos_rvt l=20n nfin=3       $ 3 fins: the kit cell's output drive
Nout_p qn slave_out vdd vdd pmos_rvt l=20n nfin=3

* wire load
Cclkb clkb vss {cwire}
Cclkp clkp vss {cwire}
Cmaster_in master_in vss {cwire}
Cmaster_out master_out vss {cwire}
Cmaster_stack master_stack vss {cwire}
Cmaster_keep_p master_keep_p vss {cwire}
Cmaster_keep_n master_keep_n vss {cwire}
Cslave_in slave_in vss {cwire}
Cslave_out slave_out vss {cwire}
Cslave_stack slave_stack vss {cwire}
Cslave_keep_p slave_keep_p vss {cwire}
Cslave_keep_n slave_keep_n vss {cwire}
.ends dffr
