# Bias reference independent of the supply

The bias took vmid_ref as 3/7 of vdd from a resistor divider and regulated it across Rflat, so the flat current, the band reference current and vmid all followed vdd by design. With the band and vctrl held, the oscillator moved 2.2 to 3.4 GHz/V with vdd (note jitter-supply-sensitivity), and 10 mV of ripple at 1 MHz gave 34 to 164 ps rms of periodic jitter.

## Cause

A current that is V/R from a fraction of vdd moves as vdd does, 143%/V at 0.70 V. The band reference, and with it every band branch of the tail, copied that current, and vmid, which now also sets the tail's steering reference, was a divider of vdd as well.

## Fix

- The PTAT core (an 8:1 weak-inversion pair over Rptat) has an amplifier that holds both pmos drains at one voltage, so its current does not follow vdd. The amplifier's tail is fed through Rcatail from the enable as well, which starts the core without the old start-up branch.
- A CTAT current (a gate-source voltage held across Rctat by a follower) and a cascoded PTAT copy are summed in a long-channel cascoded pmos mirror. The sum is flat over temperature within 0.3% at every corner.
- Eight times the sum flows through a resistor chain that gives vmid_ref = 0.30 V and low_ref = 0.10 V. Both are supply and temperature independent and do not move with rscale, because the currents are a voltage over a resistor of the same kind.
- iref_cp is low_ref over Rcp on its own regulated leg (18.9 uA at tt, 200 uA through the pump's mirror), so Icp R1 stays constant across rscale.
- The flat part of iref_band is low_ref over Rband on a second regulated leg (43.7 uA at tt), and a cascoded copy of the core current adds the PTAT part (15.4 uA at 25 C). At three times the former current, the PTAT share is 26%, because the core's current is closer to PTAT than the former copy was, and the band reference's ratios at -40 and 125 C stay close to the former ones.
- vmid is driven from vmid_ref by the replica-biased follower pair as before (about 200 ohm at tt).

## Figures

From benches/bias_tt.sp, benches/bias_ss.sp and benches/bias_ff.sp, run by hand with ngspice (transistor schematic, 0.15 fF wire loads, stand-in loads of the pump's input diode and the tail's 12-fin band diode), on the bias of commit 737e99d with the later sizes of the same branch (the same circuit as the committed bias but for two wire capacitors on nets that no longer exist).

| corner | iref_band at -40, 25, 125 C (uA) | flat part spread over temperature | iref_cp (uA) | vmid (V) | iref_band and iref_cp against vdd, DC and 1 MHz | vmid against vdd | vmid noise at 1 MHz | start after en |
|---|---|---|---|---|---|---|---|---|
| tt | 55.6, 59.0, 64.0 | 0.16% | 18.86 | 0.2995 | 14.5%/V | 60 mV/V | 75 nV/rtHz | 12 ns |
| ss | 47.3, 50.2, 54.3 | 0.29% | 16.16 | 0.3065 | 23%/V | 96 mV/V | 80 nV/rtHz | 13 ns |
| ff | 68.8, 73.2, 79.8 | 0.26% | 23.25 | 0.2963 | 10.6%/V | 44 mV/V | 69 nV/rtHz | 12 ns |

The spreads are the whole range over -40 to 125 C at the corner's supply. The bias draws 0.18 mW at tt without its reference loads. Against vdd the reference currents move ten times less than before.
