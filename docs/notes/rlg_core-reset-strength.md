# rlg_core: 2 um reset pull-downs lost the held state at the slow, hot corner

What failed: with the ring reset's pull-downs (XMRA on na1, XMRD on na4) at 2 um, the startup
bench at ss_hot, 125 C held a1 at 0.27 V and a1b at only 0.28 V just before RST fell (vr
0.83 V): not the complementary rest state but one close to the even mode. The ring still
started there (34 and 24 A1 edges in 100 ns at bands 16 and 31), so the edge rows passed; only
the printed node levels showed it. At tt the same devices held a1 at 0.09 V and a1b at vr.

Cause: while held, the pull-downs sink all of the ring's current, which vti sources (about
1.1 mA at ss, 1.14 V, 125 C with the bias cell's 12.3 uA; up to 2 mA at ff, 1.26 V, 125 C), against
stage 3's inverter and latch PMOS on na4 and stage 4's PMOS on na1. A DC check at ss, 1.14 V,
125 C (band 16, VC_MID, 12.3 uA) found na4 at 0.43 V, about vr/2, so stage 4's NMOS from a4
half-conducted and pulled a1b down to 0.28 V.

Fix: both pull-downs at 4 um. The same DC check gives na4 at 0.13 V and a1b at vr (0.85 V);
the worst of tt 27 C, ss/ff/sf/fs 125 C and ss/sf -40 C (each with the bias cell's current there)
is na4 at 0.16 V, 19 % of vr, at ff, 1.26 V, 125 C. The ring is 0.35 % slower from the larger
drains (tt, band 16, VC_MID: 388.32 against 389.67 MHz without the reset; 0.17 % at 2 um). The
startup bench now prints the held state as `split_pct_min`, 100 (a1b - a1)/vr, judged by the row
`ring_reset_state` (at least 60 %), so a reset that holds the wrong state fails a row.
