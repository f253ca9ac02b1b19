* Phase-frequency detector
.subckt pfd ref fb rst up upb dn dnb early late vdd vss

* The flip-flops are the hand-drawn dffr, not the kit's: the kit netlists are post-layout extractions,
* too heavy for the whole-loop transient of this pre-layout design.

* buffer both inputs alike
Nref_in_n ref_n ref vss vss nmos_rvt l=20n nfin=3         $ 3 and 6 fins: the kit INVx1 and INVx2 that refbuf was sized for
Nref_in_p ref_n ref vdd vdd pmos_rvt l=20n nfin=3
Nref_buf_n ref_clk ref_n vss vss nmos_rvt l=20n nfin=6
Nref_buf_p ref_clk ref_n vdd vdd pmos_rvt l=20n nfin=6
Nfb_in_n fb_n fb vss vss nmos_rvt l=20n nfin=3
Nfb_in_p fb_n fb vdd vdd pmos_rvt l=20n nfin=3
Nfb_buf_n fb_clk fb_n vss vss nmos_rvt l=20n nfin=6
Nfb_buf_p fb_clk fb_n vdd vdd pmos_rvt l=20n nfin=6

* detector flip-flops
Xup_flop ref_clk vdd clear vdd upq vdd vss dffr
Xdn_flop fb_clk vdd clear vdd dnq vdd vss dffr
Nup_true_n upi upq vss vss nmos_rvt l=20n nfin=3
Nup_true_p upi upq vdd vdd pmos_rvt l=20n nfin=3
Ndn_true_n dni dnq vss vss nmos_rvt l=20n nfin=3
Ndn_true_p dni dnq vdd vdd pmos_rvt l=20n nfin=3

* clear when both are high or rst is, clear = not (upi and dni or rst)
Nclear_p1 clear_mid upi vdd vdd pmos_rvt l=20n nfin=2
Nclear_p2 clear_mid dni vdd vdd pmos_rvt l=20n nfin=2
Nclear_p3 clear_d0 rst clear_mid vdd pmos_rvt l=20n nfin=2
Nclear_n1 clear_d0 upi clear_stack vss nmos_rvt l=20n nfin=2
Nclear_n2 clear_stack dni vss vss nmos_rvt l=20n nfin=2
Nclear_n3 clear_d0 rst vss vss nmos_rvt l=20n nfin=1

* delay the clear so that up and dn overlap
Nclear_delay1_n clear_d1 clear_d0 vss vss nmos_rvt l=20n nfin=1  $ 1 fin: delay only
Nclear_delay1_p clear_d1 clear_d0 vdd vdd pmos_rvt l=20n nfin=1
Nclear_delay2_n clear clear_d1 vss vss nmos_rvt l=20n nfin=3  $ 3 fins: drives rn of both flip-flops
Nclear_delay2_p clear clear_d1 vdd vdd pmos_rvt l=20n nfin=3
Cclear_delay clear_d1 vss {4f*cscale}  $ sets the overlap of up and dn

* complementary outputs
Nup_pre_n upa upi vss vss nmos_rvt l=20n nfin=3
Nup_pre_p upa upi vdd vdd pmos_rvt l=20n nfin=3
Nup_out_n up upa vss vss nmos_rvt l=20n nfin=6
Nup_out_p up upa vdd vdd pmos_rvt l=20n nfin=6
Nup_pass_n upi vdd upt vss nmos_rvt l=20n nfin=1 $ pass gate matches the extra inverter of up
Nup_pass_p upi vss upt vdd pmos_rvt l=20n nfin=1
Nupb_out_n upb upt vss vss nmos_rvt l=20n nfin=6
Nupb_out_p upb upt vdd vdd pmos_rvt l=20n nfin=6
Ndn_pre_n dna dni vss vss nmos_rvt l=20n nfin=3
Ndn_pre_p dna dni vdd vdd pmos_rvt l=20n nfin=3
Ndn_out_n dn dna vss vss nmos_rvt l=20n nfin=6
Ndn_out_p dn dna vdd vdd pmos_rvt l=20n nfin=6
Ndn_pass_n dni vdd dnt vss nmos_rvt l=20n nfin=1 $ pass gate matches the extra inverter of dn
Ndn_pass_p dni vss dnt vdd pmos_rvt l=20n nfin=1
Ndnb_out_n dnb dnt vss vss nmos_rvt l=20n nfin=6
Ndnb_out_p dnb dnt vdd vdd pmos_rvt l=20n nfin=6

* delay ref to the flag sampling edge
* The sampling edge must follow the detector's own output and come Tw after the other input's output.
* Two weak stages into large gate loads set the delay, so that wire load moves it little.
Nref_delay1_n ref_delay1 ref_clk vss vss nmos_lvt l=40n nfin=4  $ 4 fins into 40 fins of gate: the wire is a small part of the load
Nref_delay1_p ref_delay1 ref_clk vdd vdd pmos_lvt l=40n nfin=4
Nref_load1_n vss ref_delay1 vss vss nmos_lvt l=40n nfin=40  $ gate load that sets the delay
Nref_load1_p vdd ref_delay1 vdd vdd pmos_lvt l=40n nfin=40
Nref_delay2_n ref_delay2 ref_delay1 vss vss nmos_lvt l=40n nfin=4
Nref_delay2_p ref_delay2 ref_delay1 vdd vdd pmos_lvt l=40n nfin=4
Nref_load2_n vss ref_delay2 vss vss nmos_lvt l=40n nfin=40
Nref_load2_p vdd ref_delay2 vdd vdd pmos_lvt l=40n nfin=40
Nref_delay3_n ref_delay3 ref_delay2 vss vss nmos_rvt l=20n nfin=4  $ 4 fins: sharpen the slow edge
Nref_delay3_p ref_delay3 ref_delay2 vdd vdd pmos_rvt l=20n nfin=4
Nref_delay4_n ref_delay4 ref_delay3 vss vss nmos_rvt l=20n nfin=4  $ drives the flag flip-flop's clock
Nref_delay4_p ref_delay4 ref_delay3 vdd vdd pmos_rvt l=20n nfin=4

* delay fb to the flag sampling edge
Nfb_delay1_n fb_delay1 fb_clk vss vss nmos_lvt l=40n nfin=4  $ 4 fins into 40 fins of gate: the wire is a small part of the load
Nfb_delay1_p fb_delay1 fb_clk vdd vdd pmos_lvt l=40n nfin=4
Nfb_load1_n vss fb_delay1 vss vss nmos_lvt l=40n nfin=40  $ gate load that sets the delay
Nfb_load1_p vdd fb_delay1 vdd vdd pmos_lvt l=40n nfin=40
Nfb_delay2_n fb_delay2 fb_delay1 vss vss nmos_lvt l=40n nfin=4
Nfb_delay2_p fb_delay2 fb_delay1 vdd vdd pmos_lvt l=40n nfin=4
Nfb_load2_n vss fb_delay2 vss vss nmos_lvt l=40n nfin=40
Nfb_load2_p vdd fb_delay2 vdd vdd pmos_lvt l=40n nfin=40
Nfb_delay3_n fb_delay3 fb_delay2 vss vss nmos_rvt l=20n nfin=4  $ 4 fins: sharpen the slow edge
Nfb_delay3_p fb_delay3 fb_delay2 vdd vdd pmos_rvt l=20n nfin=4
Nfb_delay4_n fb_delay4 fb_delay3 vss vss nmos_rvt l=20n nfin=4  $ drives the flag flip-flop's clock
Nfb_delay4_p fb_delay4 fb_delay3 vdd vdd pmos_rvt l=20n nfin=4

* early and late flags
Nlate_gate_p1 late_n upi vdd vdd pmos_rvt l=20n nfin=1
Nlate_gate_p2 late_n dnq vdd vdd pmos_rvt l=20n nfin=1
Nlate_gate_n1 late_n upi late_stack vss nmos_rvt l=20n nfin=2
Nlate_gate_n2 late_stack dnq vss vss nmos_rvt l=20n nfin=2
Xlate_flop ref_delay4 late_n vdd vdd late vdd vss dffr
Nearly_gate_p1 early_n dni vdd vdd pmos_rvt l=20n nfin=1
Nearly_gate_p2 early_n upq vdd vdd pmos_rvt l=20n nfin=1
Nearly_gate_n1 early_n dni early_stack vss nmos_rvt l=20n nfin=2
Nearly_gate_n2 early_stack upq vss vss nmos_rvt l=20n nfin=2
Xearly_flop fb_delay4 early_n vdd vdd early vdd vss dffr

* wire load
Cref_n ref_n vss {cwire}
Cref_clk ref_clk vss {cwire}
Cfb_n fb_n vss {cwire}
Cfb_clk fb_clk vss {cwire}
Cupq upq vss {cwire}
Cdnq dnq vss {cwire}
Cupi upi vss {cwire}
Cdni dni vss {cwire}
Cclear_mid clear_mid vss {cwire}
Cclear_stack clear_stack vss {cwire}
Cclear_d0 clear_d0 vss {cwire}
Cclear_d1 clear_d1 vss {cwire}
Cclear clear vss {cwire}
Cupa upa vss {cwire}
Cupt upt vss {cwire}
Cdna dna vss {cwire}
Cdnt dnt vss {cwire}
Cref_delay1 ref_delay1 vss {cwire}
Cref_delay2 ref_delay2 vss {cwire}
Cref_delay3 ref_delay3 vss {cwire}
Cref_delay4 ref_delay4 vss {cwire}
Cfb_delay1 fb_delay1 vss {cwire}
Cfb_delay2 fb_delay2 vss {cwire}
Cfb_delay3 fb_delay3 vss {cwire}
Cfb_delay4 fb_delay4 vss {cwire}
Clate_n late_n vss {cwire}
Clate_stack late_stack vss {cwire}
Cearly_n early_n vss {cwire}
Cearly_stack early_stack vss {cwire}
.ends pfd
