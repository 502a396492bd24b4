# rlg_core: vrr follower for the replica and injector

What failed (the design review, F4): vrr, the replica/injector supply, was an OTA driving a PMOS
pass device with 90 pF of decoupling; it rang at 12.5 MHz with a damping ratio near 0.18, and the
ring bench measured beta and the replica offset from vrr's DC point, never with REF running.

Fix: a flipped-voltage follower of PMOS devices (no NMOS source follower fits: vr reaches about
0.95 V at 1.14 V, so its gate would need to sit above VDD). A diode XMLS on vr sets fs = vr - Vsg;
XMF1, its source on vrr, copies that Vsg back, and the pass device XMF2 sources the edges'
charge; 16 pF in all (cap_cmim 103 x 103 um). Tries, each a standalone 130 ns transient at tt,
code 15, REF at 50 MHz, WIN low:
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
   droop 38 mV, beta 0.70, offset +1.3 ps (ring bench).

The droop is the same at every REF edge (REF runs at 50 MHz and the follower has settled), so the
replica's part of it is a static delay that the injector's bank sizing absorbs; it moves with
corner and temperature, which the offset row judges at the 15 points.
