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

Open: the offset's spread over the corners (83 ps, against the row's 80 ps window) follows vrr's
mean against vr, about 1.5 ps per mV: at the fast corner XMF2 is strong and the follower, which
sinks only I2 and XMSK's current, comes down slowly from each edge's overshoot, so vrr's mean
rides high. Not tried yet: equal densities in XMLS and XMF1 with a stronger pull-down on vrr (or
a pull-down device driven from the loop, class AB), so that vrr's mean equals vr at every corner,
then the injector's bank re-centred.

The droop is the same at every REF edge (REF runs at 50 MHz and the follower has settled), so the
replica's part of it is a static delay that the injector's bank sizing absorbs; it moves with
corner and temperature, which the offset row judges at the 15 points.
