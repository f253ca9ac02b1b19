# Flag delay chain and wire load

The detector's flag sampling edge came from ten minimum inverters (one fin, 40 nm) in a row. Their own load was
about 0.45 fF a node, so the 0.15 fF wire estimate on each node was a quarter of it. With the wire loads doubled
(the post-layout estimate, `-D wires=wire_doubled`), the pfd bench gave a flag window of 49.7 ps at tt (34.5 ps at
0.15 fF) and 69.1 ps at ss, past the 60 ps row and past the 50 ps test offset, so four flags were missed.
Holding only the chain's wire loads at 0.15 fF in a copy brought ss back to 47.3 ps: the chain was the whole
of it.

Fix: two stages of 4-fin, 40 nm inverters, each into 40 fins of gate load (n and p), then two 4-fin inverters that
sharpen the edge for the flag flip-flop's clock. The wire is now a few percent of each node's load. A first try
with 32 fins of load was too fast: at ss with doubled wires the sampling edge came 1.7 ps after the late gate's own
output (up's clock-to-output plus the gate), so no flag was ever set.

pfd bench, window_ps (schematic, `signoff sim signoff/mpclk.toml pfd --corner C`, and with `-D wires=wire_doubled
-D suffix=-doubled`):

| corner | ten inverters, 0.15 fF | 0.30 fF | loaded stages, 0.15 fF | 0.30 fF |
|---|---|---|---|---|
| tt | 34.5 | 49.7 | 35.7 | 37.2 |
| ss | 47.7 | 69.1 | 44.4 | 47.5 |
| ff | 28.2 | not run | 31.3 | 28.2 |

Every run gave 0 false and 0 missed flags but the ten-inverter chain at ss with doubled wires (4 missed).
