# wingen: the window's lead in the real core is far shorter than on the wingen bench

What failed: the wingen bench first emulated rlg_core's tap pins with a 60 ps lag behind the ring
nodes and REFI with a 50 ps lag behind the injected edge, and met its rows at tt, ss_hot and ff_cold
(lead 157 ps or more). In the first transistor loop at tt, WIN rose 266 ps before the A1 pin, and
the A1 pin lags its node by about 230 ps (ring bench: A3B lags a3b by about 230 ps), so the window
led the a1 node by only about 36 ps; it fell about 343 ps after the injected edge (REFI lags the
injector's edge by 179 ps).

Cause: rlg_core's tap buffers take a 0..vr ring-node swing to full-swing logic at VDD through a
small first inverter; they are far slower than the bench assumed, and the window flip-flop is
clocked by A4, only one stage ahead of a1.

Fix, first step: the wingen bench now emulates the taps with rlg_core's own lags at tt
(taplag 230 ps, refilag 180 ps), so its rows report the real margin. Still open: faster tap
buffers (and a faster REFI) in rlg_core, or the window clocked from an earlier tap (A3B).
