# Loop bench: the detector's reset run at ff

The hybrid's operating point is guided by the detector's node levels from a 1 ns run of the reference buffer and detector held in reset (note loop-bench-run-time). That run used the trapezoidal rule at a 5 ps largest step under uic, and at ff it stopped with "Timestep too small" at the 50 ohm source of ref_in 12.5 ps into the run. The clean-clone CI run of commit c65f4d5 took the bench's start without the guides, but its log carried ngspice's words, so the sign-off tool voided the ff run and lock_corners, agree_peak and agree_settle had no value at ff.

## Fix

The reset run uses gear at a 1 ps largest step (0.2 ps first step), and the bench fails if that run fails, rather than starting without its guides. Hand runs of the reset deck from the CI run's folders (transistor schematic): it runs through at tt, ss and ff, and its end levels lie within 6.4 mV (tt) and 3.6 mV (ss) of the trapezoidal run's, so the guides at tt and ss are unchanged for the operating point. A supply ramp without uic also ran through, but left the late flag 0.7 V away at tt. The loop bench was then run again by `signoff sim` on commit 4d38ba1 at each corner (transistor blocks and the fitted model):

| corner | lock_ok | peak_err_pct | settle_err_pct | start |
|---|---|---|---|---|
| tt | 1 | 2.96 | 10.89 | guided operating point |
| ss | 1 | 17.32 | 9.60 | guided operating point |
| ff | 1 | 7.18 | 1.40 | the guided operating point still fails, so the run starts by uic from the top's operating point, as before the guides |

The model's own peak deviation at tt read 13.785 MHz in the CI run and 13.517 MHz here, with the same fit and model code; the hybrid's read 13.129 MHz in both. The cause of the model's difference was not traced.
