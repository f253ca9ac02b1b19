# Kit rule deck on the routed logic

The logic routes through the stock flow with no detailed-route marker and no antenna violation, but the kit's
KLayout deck (the flow's `make drc`, platforms/asap7/drc/asap7.lydrc) finds items on the merged layout. In the
flow bench's run through `signoff sim signoff/mpclk.toml flow` on the files of the first flow commit it found 111:

| where | rules | items |
|---|---|---|
| routing, top cell | M4.S.5 (44 nm least parallel run of two M4 wires on adjacent tracks), a check with no name (32 small polygons), M1.S.6, V1.S.4, M4.S.3, M4.S.4 | 85 |
| inside the kit's cells and the flow's via definitions | LIG.LISD.S.7 and V0.S.1 in TIEHIx1, LIG.SDT.S.8, V0.S.1 and V1.S.4 in DFFASRHQNx1, GATE.ACTIVE.S.4 in AO211x2, V2.M3, V4.M5 and V5.M6 via widths | 26 |

Cause: the router works from the platform's LEF rules, which do not carry the deck's parallel-run and
corner-to-corner rules, and the kit's own cell layouts do not pass its deck. The M4.S.5 edges are 1 nm long, where
two wire ends on adjacent tracks overlap by less than 44 nm.

Not fixed yet. The flow bench counts every item in flow.violations, so the row flow_violations stays in
signoff/pending. A fix needs the missing rules as router constraints (or blockages around wire ends on M4) and cells
without the deck's items (a tie cell other than TIEHIx1, a flip-flop without asynchronous set).

With the 6-bit trim and its decoder (trim_n[79:0] in place of trim[39:0], 2,236 cells, core 607.7 um2), the same
bench on commit 9543d12 found 173 items: 148 in the routing (78 M4.S.5, 47 of the unnamed check, 11 M1.S.6, 7
V1.S.4, 2 M4.S.3, 2 M5.S.5, 1 M1.S.4-5) and 25 inside the kit's cells and via definitions. The flow was not rerun on
the commit before it, so how much of the rise comes from the 40 more output pins is not measured.
