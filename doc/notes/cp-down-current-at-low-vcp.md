# Down current short at the bottom of the window

With the passives spread against the transistors (ss, 0.665 V, 125 C, rscale 0.8), the bias asks for 25 uA and the pump carries 250 uA. At vcp = 0.15 V the NMOS sink and its switch then had too little voltage between them, and the replica amplifier could not raise vbn far enough. The DC sweep of benches/cp_tt.sp, edited for that case, gave a mismatch of 5.5% at vcp = 0.15 V.

The sink was widened from 48 to 72 fins and the down switches from 32 to 48 fins, with the replica branch kept at a quarter of each. The same sweep now gives 1.7% at that crossing and at most 0.8% at tt, ss and ff.
