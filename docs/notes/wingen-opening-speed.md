# wingen: window opened too late at ss

**What failed.** The first wingen flop (slave stack of two 2.3 µm nmos, output inverter 4 µm / 1.5 µm)
took 86 ps from the A4 pin's edge (50 %) to WIN (50 %) into 20 fF at ss (1.14 V, 125 °C,
40 ps input edges; wingen alone). With the tap buffer's 60 ps lag, the lead at 450 MHz
(τ = 278 ps) was 278 − 60 − 86 = 132 ps, under the 150 ps the plan asks.

**Cause.** Two stages drive 20 fF from a small input capacitance; the slave stack's lower device
(gate M, not on the opening path) was as narrow as the upper one, so it added resistance for nothing.
An output NOR with REFI (to close the window in one stage) was tried too: its series pmos made
the opening slower (about 90 ps), so it was dropped. A first try of it also left `l=` off two
devices, which then took the model's default length of 0.28 µm and were twice as slow: every device
line now gives its `l`.

**Fix.** Upper (A4) stack device 5 µm, lower (M) device 10 µm, QN pull-up 3 µm, output inverter
7 µm / 3 µm, reset nmos on M 2 µm. wingen alone at ss: A4 to WIN 61 ps, REFI to WIN falling 193 ps.
In the wingen bench (divider + wingen, emulated taps; `signoff sim signoff/pukar.toml wingen
--corner ss_hot`): lead at N = 9 157 ps, latest close 248 ps after the injected edge.
The price is the A4 pin's load: about 8 fF (5 µm nmos and a 0.8 µm inverter), which rlg_core's
A4 tap buffer must drive with the 60 ps lag assumed here; each 10 ps more lag costs 10 ps of lead.
