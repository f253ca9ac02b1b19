# Flow bench: the planted SDC fault ran the whole flow

## Cause

The planted fault sdc_period_ns writes the reference clock's period in ns (4) where the ASAP7 constraints are in ps. The flow bench then ran the whole stock flow at a 4 ps clock before its setup slack read negative. Every repair step worked on 466 failing endpoints (repair_timing took 131 s after clock-tree synthesis and 286 s after global routing, against 6 s and none on the real constraints), the router and the kit's rule deck ran on the larger result, and the run took 46.3 CPU minutes and 35.4 minutes of wall time (a copy of the tree with the patch, `NUM_CORES=4 bash flow/run.sh`, on a loaded machine). In the clean-clone CI run of commit 01a6732 it took 48.5 CPU minutes, about 32 minutes after every specification run had ended, so the faults alone took a quarter of CI's 120 minutes.

Two run-time settings were tried on the same patched copy and left out. Repairing only the worst 5% of setup-violating endpoints (TNS_END_PERCENT = 5, the stock flow's setting for run time) did not shorten it, since the hold repair that cannot succeed under a broken setup takes most of that step (199 s against 131 s, under a heavier load). Four router threads instead of two gave the same figures on the real constraints and no shorter route under load (6 min 12 s against 6 min 20 s).

## Fix, taken back

The logic runs on the 250 MHz reference alone, so the bench now stops when the constraints give clk_ref any period but 4000 ps. After synthesis it reads the period with OpenROAD (flow/period.tcl, on the synthesised database, the slow Liberty files and flow/constraint.sdc), prints clk_ref_period_ps and goes on to place and route only at 4000 ps. A period written in ns stops the bench about half a minute in, and the fault's rows (flow_setup among them) have no figure and fail.

| run | clk_ref_period_ps | setup, hold slack (ns) | violations | CPU minutes | wall |
|---|---|---|---|---|---|
| bash flow/run.sh on the tree of commit 414f712, 2 router threads | not read | 1.6622, 0.0196 | 173 | 25.5 | 17 min 51 s |
| the same tree, 4 router threads | not read | 1.6622, 0.0196 | 173 | 32.7 | 26 min 5 s |
| the new bench on the same tree, 2 router threads | 4000 | 1.6622, 0.0196 | 173 | 31.4 | 22 min 33 s |
| the old bench with the fault patched in, 4 router threads | not read | -1.1282, -0.0911 | 201 | 46.3 | 35 min 26 s |
| the new bench with the fault patched in | 4 | none: stopped | none | 0.6 | 38 s |

The wall and CPU times were taken with several ngspice runs on the machine and move with its load. The fault no longer shows that a negative routed setup slack is read as such; the flow bench's slack reading is exercised only by the real constraints, whose slack is positive.

## Taken back

The clean-clone CI run of commit 0b0d1ab took the fault's run of the bench to its stop in about half a minute, but the sign-off tool did not count the fault as caught: "no item of spec:flow_setup went from pass to fail", since a bench that stops gives no value, which the tool counts apart from a failed row. The period reading is taken out again, the fault runs the whole flow and reads its negative routed slack as before, and the fault's text says so again. The router runs four threads instead of two, which gave the same figures on the real constraints (the second row of the table above) and shortens the route when the fault's flow runs with the machine otherwise idle.

With four router threads the fault's flow run took 19 min 23 s and 35.2 CPU minutes (bash flow/run.sh on a patched copy of commit 332f02a, four ngspice runs beside it), with the figures of the run with two threads (setup -1.1282 ns, hold -0.0911 ns, 201 violations).
