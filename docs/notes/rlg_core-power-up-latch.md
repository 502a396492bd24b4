# rlg_core: the ring powers up latched in its even mode

What failed: started from power-up (startup bench: VDD ramped from 0 V, PD high then low, the
bias cell's IB1 and VC_MID, no `.ic`) with no reset, the ring never oscillated. At tt, 27 C, both
a1 and a1b sat at 0.65 V with vr at 0.76 V and 1.19 mA through the ring, and A1 gave no edge in
the 100 ns judged, at band 16 and at band 31 (startup bench at tt on a copy of rlg_core with the
reset pull-downs' gates at VSS, as `tests/faults/ring_reset_never_holds.patch` plants it).
The design review, F1, found the same from a symmetric `.ic`.

Cause: each half of the pseudo-differential ring, a1 -> a2 -> a3 -> a4 -> a1b -> ... -> a4b ->
a1, is one loop of eight inverters, so it has a static state with every a_k equal to a_kb. A
power-up reaches it: vr rises from 0 V with both halves alike, and nothing sets them apart. The
cross-coupled inverters (0.4 x the main ones, `docs/notes/rlg_core-even-mode.md`) only keep a
ring that is already running complementary from falling into that state; from a symmetric start
they lose to the main inverters. Every earlier bench started the ring from a complementary `.ic`,
so none saw it.

Fix: a ring reset in rlg_core. RST high turns on two 2 um NMOS pull-downs, on na1 and on na4:
a1 is held low, and stage 4 pulls a1b high by itself, since its input a4 is held low. The
ring rests with a1/a1b, a2/a2b, a3/a3b complementary (a4 = a4b = 0), and when RST falls na1 and
na4 rise together, which are the odd mode's next edges. Holding a1b high directly would have
needed a pull-up that outdrives a ring NMOS driven by a4 (at vr), against the ring's limited
current; pulling a4 low leaves only NMOS pull-downs against the ring's current-fed PMOS. The
start-up sequencer holds RST until the bias has settled (the bench releases it 15 reference
periods after PD falls; the bias cell settles within 0.1 us). At tt, 27 C: a1 0.09 V and a1b
0.79 V while held, no A1 edge while RST is high, the first A1 edge 0.69 ns (band 16) and
0.88 ns (band 31) after RST falls, 391.2 MHz and 279.6 MHz over the last 50 ns, 28 edges or
more in 100 ns (also over 10 mismatch samples: 27-29 edges, first edge within 0.92 ns). The
reset's drains slow the ring by 0.17 % (tt, band 16, VC_MID, ideal 10 uA IB: 389.67 against
388.99 MHz).

PD had the same gap: the VCTRL branch of vti (XMV, XRV) still pulled pb low when IB was gone,
so the ring kept drawing current with VCTRL above a threshold. PD now holds IB at VSS, pulls
pb to VDD and opens XRV's foot; rlg_core draws 11 nA at tt with PD high and VCTRL at 0.65 VDD
(startup bench, `ipd_ua`).
