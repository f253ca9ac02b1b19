# Charge pump replica amplifier out of headroom

The replica amplifier that sets the down current (vbn) was first a pair of five-transistor stages, an NMOS pair and a PMOS pair with their outputs tied at vbn. Its output sits near 0.35 V, so at each end of the vcp window the active input pair had its output device in triode (about 30 mV across it at vcp = 0.15 V). The gain collapsed, the replica node stopped following vcp (0.185 V against 0.15 V), and the down current fell short of the up current.

The DC sweep of the pump from 0.15 to 0.50 V at ss (0.665 V, 125 C, rscale 1.2) showed a mismatch of 9.9% at vcp = 0.15 V, and 9.5% at ff and 125 C.

The amplifier was changed to a symmetrical stage. Each input pair loads diodes, and mirrors carry both currents to vbn, so the input devices keep their drain voltage whatever vbn is. After this change the same sweep gave at most 1.6% at every corner (benches/cp_tt.sp, edited by hand for the ss and ff models).
