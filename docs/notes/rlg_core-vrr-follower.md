# rlg_core: vrr follower for the replica and injector

What failed (the design review, F4): vrr, the replica/injector supply, was an OTA driving a PMOS
pass device with 90 pF of decoupling; it rang at 12.5 MHz with a damping ratio near 0.18, and the
ring bench measured beta and the replica offset from vrr's DC point, never with REF running.

Fix: a flipped-voltage follower of PMOS devices (no NMOS source follower fits: vr reaches about
0.95 V at 1.14 V, so its gate would need to sit above VDD). A diode XMLS on vr sets fs = vr - Vsg;
XMF1, its source on vrr, copies that Vsg back, and the pass device XMF2 sources the edges'
charge; 19.5 pF in all (cap_cmim 114 x 114 um; 16 pF in tries 1-5). Tries 1 and 2 were
standalone 130 ns transients at tt, code 15, REF at 50 MHz, WIN low; the rest, the ring bench:
1. I2 = 4 x IB, no sink on vrr: vrr fell from 0.94 to 0.85 V over a REF edge and overshot to
   0.95 V, 50 mV above vr on average. Cause: the local loop's node fx slewed on 40 uA, and the
   follower sinks only I2, so vrr came down after the edge at about 2 mV/ns.
2. I2 = 16 x IB: still 0.84 to 0.96 V (fx still slow: the loop's error is the droop itself).
3. plus a 10 x IB standing sink on vrr (XMSK): 31 mV above vr on average, 49 mV droop (ring
   bench at tt, 27 C: `vrr_offset_mv`, `vrr_droop_mv`), and no ringing: vrr's period mean 0.3 us
   before the measured windows equals the one at them within 0.01 mV (`vrr_settle_mv`).
   With the 3 x injector this gave beta 0.899 and offset_ps -44.9 (tt, 27 C; 2.5 x injector:
   0.870 and -38.3).
4. XMLS at twice XMF1's current density: vrr's mean fell to 35 mV under vr, and the replica
   offset rose to +83 to +105 ps (ring bench, tt at -40, 27, 125 C; beta 0.73-0.74): the offset
   moves about 1.5 ps per mV of vrr.
5. XMLS at 1.25 x XMF1's density (kept): vrr's mean 11.6 mV above vr, droop 47 mV, beta 0.80,
   offset_ps -4.6 (tt, 27 C, realignment part of the deck alone); at ss_hot 125 C vrr -1.6 mV,
   droop 38 mV, beta 0.70, offset +1.3 ps (ring bench). But the ring bench at ss_hot, -40 C
   gave a droop of 85 mV and offset_ps +82.7 (+33.8 at 27 C): the follower's currents were
   copies of IB, which the bias cell gives at 6.4 uA there (12.3 uA at 125 C).
6. The follower's currents copied from a quarter of the ring's own reference current (XMQP
   on vti's PMOS diode, into XMQN), which is near flat over temperature and largest at the slow
   corner, and 19.5 pF (kept): at ss 1.14 V -40 C droop 28 mV, offset_ps -12.2, beta 0.66; at
   tt 27 C droop 45 mV, offset_ps -6.9, beta 0.82 (realignment part of the deck alone).
   Ring bench, five corners x -40/27/125 C (signoff sim, one corner at a time): beta 0.657
   (ss_hot -40 C) to 0.886 (ff_cold 125 C); offset_ps -48.9 (ff_cold 125 C) to +34.1 (ss_hot
   125 C), so one point misses the +-40 ps row; droop 28-61 mV; vrr's mean against vr +0.4 mV
   (ss_hot 125 C) to +44 mV (ff_cold 125 C).

Left open after try 6: the offset's spread over the corners (83 ps, against the row's 80 ps
window; CI run of 2026-12-20: -54.0 ps at ff_cold 125 C to +26.8 ps), read then as vrr's mean
riding high at the fast corner after each edge's overshoot.

The runs below are the ring bench's realignment part in a deck of our own under build/ (the ring
bench with its window-end sweeps and its drift part cut out; the centre sweep that picks the band
nearest 400 MHz and the realignment runs are the bench's own lines), with the corner's models; it
reproduced try 6 at ff_cold 125 C (offset_ps -54.2, beta 0.889, vrr's mean +44.1 mV) in 4.7
CPU-minutes a point.
7. The cause, at ff_cold 125 C: between REF edges vrr did not come down after an overshoot; it
   settled at 0.926 V, 63 mV above vr (0.863 V), and each edge pulled it down to about vr. fx,
   XMF2's gate, sat at 0.81 V: XMF2 (40 um, L 0.13 um) draws the follower's current with only
   0.45 V of Vsg at ff, 1.26 V, 125 C, and fx = 0.81 V is above fs + |Vt| of XMF1 (fs 0.35 V),
   so XMF1 was in triode and vrr rose until its Vsg carried I2 there. A DC check with vr forced
   (own deck, REF still) gave vrr - vr = +70 mV at ff 125 C and vr 0.85 V, +12 mV at tt, +5 mV
   at ss 1.14 V 125 C: a static offset that grows as VDD - vr grows, not an overshoot.
8. A smaller pass device (XMF2 20 um, L 0.3 um), so that its gate sits lower: XMF1 stayed
   saturated (DC: vrr - vr -1 mV at ff 125 C) and ff_cold 125 C read offset_ps +38.6, beta 0.82;
   but at ss_hot 125 C (XMF2 has about 0.2 V of Vds there) vrr's mean fell 24.6 mV under vr and
   beta fell to 0.34. Dropped.
9. XMF2 kept, its gate g2 one fixed step above fx: XMUP (4 x I1 from pb) through XRS (5.2
   kohm), 0.23 V at every corner; XMFK raised to 20 x I1 so XMF1 still carries 16 x I1; XMLS
   1.9 um (1.6 um put vrr 18 mV lower at DC, 2.4 um 24 mV higher). DC: vrr - vr +2 to +20 mV
   over the corners, fx 0.24 V (ss, 1.14 V, -40 C) to 0.59 V (ff, 1.26 V, 125 C). Ring runs:
   ff_cold 125 C +13.4 ps (beta 0.85), ss_hot 125 C +13.3 ps (0.73); but tt 27 C +48.4 ps with a
   droop of 92 mV, ff_cold -40 C -36.9 ps, ss_hot -40 C +35.7 ps: XRS into XMF2's gate (about
   0.4 ns) delayed the loop's answer to each edge, vrr drooped and then overshot to 0.93 V.
10. XCS, 0.5 pF across XRS, carries fx's fast moves to g2 (XCRR 113 um, 19.2 pF, so that the
   follower stays under 20 pF): tt 27 C +0.1 ps, droop 53 mV. The 15 points, this build
   (realignment part of the ring bench, 3.4-4.5 CPU-minutes a point; the ring bench itself,
   signoff sim at ff_cold 125 C and 27 C and ss_hot 27 C and 125 C, 6.1-7.6 CPU-minutes each,
   gave the same offset and beta to the digits shown and met every ring row at those four):

   | corner | temp (C) | offset_ps | beta | vrr - vr, mean (mV) | droop (mV) |
   |---|---|---|---|---|---|
   | tt | -40 | -24.5 | 0.731 | +11.8 | 34 |
   | tt | 27 | +0.1 | 0.819 | +11.9 | 53 |
   | tt | 125 | +21.1 | 0.826 | +10.3 | 73 |
   | ss_hot | -40 | +22.2 | 0.718 | -1.0 | 44 |
   | ss_hot | 27 | +23.7 | 0.733 | -3.0 | 49 |
   | ss_hot | 125 | +12.8 | 0.712 | -5.2 | 48 |
   | ff_cold | -40 | -24.9 | 0.826 | +20.0 | 44 |
   | ff_cold | 27 | -30.4 | 0.861 | +20.6 | 44 |
   | ff_cold | 125 | -2.2 | 0.868 | +24.2 | 72 |
   | sf | -40 | -20.9 | 0.730 | +12.5 | 35 |
   | sf | 27 | -16.0 | 0.812 | +12.2 | 41 |
   | sf | 125 | +21.0 | 0.829 | +11.2 | 72 |
   | fs | -40 | -26.5 | 0.759 | +10.9 | 34 |
   | fs | 27 | +4.2 | 0.806 | +10.5 | 55 |
   | fs | 125 | +19.6 | 0.818 | +8.9 | 71 |

   offset_ps -30.4 to +23.7 ps (54 ps of spread, was 81), beta 0.712-0.868, vrr_settle_mv at
   most 0.21 mV (no ringing). The mean of vrr is no longer the offset's measure: it rides 24 mV
   above vr at ff_cold 125 C with the offset at -2 ps; what moves the replica is vrr's level
   just before each edge and how fast the follower answers the droop. The offset now rises
   with temperature at every corner (about 45 ps from -40 to 125 C at tt): that is the part of
   the spread left, inside the row's +-40 ps.

The droop is the same at every REF edge (REF runs at 50 MHz and the follower has settled), so the
replica's part of it is a static delay that the injector's bank sizing absorbs; it moves with
corner and temperature, which the offset row judges at the 15 points.
