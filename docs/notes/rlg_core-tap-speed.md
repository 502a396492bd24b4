# rlg_core: the tap buffers can't be made much faster than 200 ps

**What failed.** The window generator was clocked by the A4 tap, one stage delay (278 ps at
450 MHz) ahead of a1, and the tap buffers lag their ring nodes by about 230 ps, so the window led a1
by 3 ps at tt and trailed it at ss_hot (the design review, F6). A faster tap was tried first.

**Cause.** The ring nodes swing only 0..vr (vr 0.84 V at ff_cold, 0.89 V at tt, 0.94 V at ss_hot)
and their edges are slow: 20-80 % in 274 ps rising and 182 ps falling at tt, 400 MHz (rlg_core
alone, band 15). Near the node's midpoint, vr/2 = 0.42-0.47 V, an nmos is barely above its
threshold, so any first stage with a tap's input load (about 1.5 um of minimum-length gate, which
must stay as it is: it is part of the ring's node load) switches slowly. The present tap (first
inverter n 1 um / p 0.5 um on VDD, its threshold 0.54 V at tt) trips late on rising edges.

Tried on a bench of our own (`build/`, not kept): a node made by two real `rlg_stg` stages with
band-15 banks on an ideal vr, 18 fF on the tap's output; lag from the node's vr/2 to the pin's
VDD/2, rising / falling edge:

| first stage | tt (vr 0.89) | ss (1.14 V, 125 C, vr 0.94) | ff (1.26 V, -40 C, vr 0.84) |
|---|---|---|---|
| present tap, n 1 / p 0.5 um on VDD | 217 / 168 | 237 / 254 | 198 / 107 |
| threshold centred, n 1.2 / p 0.3 um on VDD | 200 / 225 | 219 / 334 | 181 / 148 |
| n 1.1 / p 0.4 um on VDD | 208 / 192 | 227 / 286 | 189 / 124 |
| inverter on vr (n 0.5 / p 1 um) | 253 / 288 | | |
| four inverters (first n 1.25 / p 0.25 um) | 239 / 248 | | |
| two inverters with a weak latch (pseudo-differential) | 239 / 278 | | |
| DCVSL (nmos inputs, cross-coupled pmos) | 248 / 432 | | |

A first stage on vr itself switches at the ring's own midpoint but with both devices near their
threshold: slower still. Centring the VDD inverter's threshold on vr/2 gains about 17 ps on rising
edges and loses 60-80 ps on falling ones, which moves A2's duty cycle (the duty-cycle corrector's
input) by up to 3-5 % at 400 MHz. No variant reaches the 65 ps or so at ss that a window clocked by
A4 would need (278 ps less 150 ps of lead less the flop's own 60 ps).

**Fix.** The tap buffer stays as it is; the window is clocked from A3B, two stage delays ahead of
a1, and closed by REFI in one stage (docs/notes/wingen-clocked-from-a3b.md). In the wingen bench
(rlg_core itself) the A3B pin lags its node by 226-281 ps and REFI its injector node by
181-213 ps, at tt, ss_hot and ff_cold, N = 7, 8, 9.
