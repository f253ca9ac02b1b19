# Trim loads moving the rising edge

In two early versions of the phase buffer the rising-edge delay changed with the trim code, although the trim loads sit only on the falling-edge path.

The first cause was the slow inverter reading the first stage's output directly. Its Miller capacitance depends on how fast its own output moves, and that depends on the trim loads, so the first stage's falling edge moved with the code (0.13 ps from code 0 to 31 at tt). The slow path now starts after the fast inverter, behind a small splitting inverter.

The second cause was the order of the series pull-up in the merge gate. With the slow input's device next to the output, the stack node stayed connected to the output while the slow path was still low, so a heavily loaded slow path added capacitance to the rising edge (0.95 ps from code 0 to 31). The fast input's device now sits next to the output and cuts the stack node off as soon as the fast path rises.

After both changes the rising-edge delay in the tt code sweep at 3.25 GHz moves by 0.03 ps from code 0 to 31 (benches/phbuf_tt.sp).
