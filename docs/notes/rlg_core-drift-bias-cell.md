# rlg_core: ring drift with the bias cell's current

What failed: fed from the bias cell (ip/bias.spice, IB1) instead of an ideal 10 uA, the ring at
code 15, VCTRL 0.6 V, tt ran 364, 401 and 442 MHz at -40, 27 and 125 C (+19 % from cold to hot;
standalone deck, bias cell into rlg_core, three temperatures by `option temp` after `reset`).
The design review asks 6-12 % (D5, F2), and with an ideal IB the same ring had given -6.4 %.

Cause: the constant-gm cell's current rises with temperature (7.74, 10.16, 14.77 uA at tt over
-40, 27, 125 C: 1.9 x), and vti took its fixed part, 3.35 x IB, all from it; the ring's frequency
moves about 0.43 % per % of IB.

Fix (vti in ip/rlg_core.spice): the fixed part is two shares with opposite slopes, summed in the
PMOS diode: a share of IB (XMIF) and a Vgs/R current (XMC1 in weak inversion sets its Vgs across
XRC through the follower XMC2; Vgs falls about 1.3 mV/K). The ring's current is then near flat,
and the ring keeps its own slow-down when hot. Three mixes, standalone deck at code 15, VCTRL
0.6 V (drift = (f(-40) - f(125)) / f(27)):
- 1.4 x IB, XRC 23 um: 5.3 % tt, 5.2 % ff_cold's process and supply (too little);
- 1.1 x IB, XRC 20 um: 10.0 % tt, 10.7 % ss 1.14 V, 9.9 % ff 1.26 V, 10.4 % sf, 9.4 % fs
  (inside, near the top);
- 1.2 x IB, XRC 21 um (kept): 8.3 % tt, 9.1 % ss 1.14 V.
The ring bench prints the figure as `drift_pct` (row ring_drift; the deck runs the three
temperatures itself, so each of its runs prints it): 8.2 % tt, 9.4 % ss_hot, 7.5 % ff_cold,
8.6 % sf, 7.8 % fs (five corners x -40/27/125 C, signoff sim, one corner at a time); the ring is
faster cold than hot at every corner. The Vgs share also gives the slow corner more current
(higher Vgs).

Side effect: the Vgs/R share follows the diode's own current (XMCX mirrors the PMOS diode), so
VCTRL's share is amplified a little: Kvco at the band nearest 400 MHz rose to 115-134 MHz/V at
tt over -40..125 C (96.6 MHz/V in the README's loop bench, 109 in the earlier ring bench at tt
27 C) and 102-143 MHz/V over the 15 points, above the architecture's 90-120 MHz/V budget; the
loop's filter is sized from Kvco.
