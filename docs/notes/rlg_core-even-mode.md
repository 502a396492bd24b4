# rlg_core: ring held static in its even mode

What failed: in the first ring prototype (main inverters NMOS 5 um / PMOS 10 um, L 0.26 um) with
weak cross-coupled inverters of 0.2 x the main NMOS width, the ring did not oscillate: the shared
node vr charged to the current source's limit with every node at a static level.

Cause: the two single-ended paths a1 -> a2 -> a3 -> a4 -> a1b -> ... -> a4b -> a1 form one loop
of eight inversions, an even number, so it has a stable static state with a_k equal to a_kb.
Only the cross-coupled inverters forbid that state; at 0.2 x they lost to the main inverters.

Fix: cross-coupled inverters at 0.4 x the main inverters (NMOS 2.5 um against 6 um, PMOS 5 um
against 15 um). The ring bench starts every run from a complementary state and counts a run
without edges as a bad point (bad_points), so a ring that stalls is reported, never skipped.
