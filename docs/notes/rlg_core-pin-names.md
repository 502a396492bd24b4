# rlg_core: ring nodes shorted to the tap pins

What failed: the first netlist named the ring nodes a1, a1b, ... a4b inside the subcircuit whose
pins are A1, A1B, A2, A2B, A3B, A4. SPICE names are case-blind, so each ring node was the same
net as its tap pin: the tap buffer's output drove the ring node, and ngspice ignored the `.ic` on
`xdut.a1` ("IC on non-existent node").

Cause: case-insensitive node names.

Fix: the ring nodes inside rlg_core are na1 na1b na2 na2b na3 na3b na4 na4b (the blocks list's
a1 ... a4b); the pins stay A1 ... A4. Benches probe the ring as v(xdut.na1) and so on.
