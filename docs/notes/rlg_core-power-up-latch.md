# rlg_core: the ring powers up latched in its even mode

What failed: started from power-up (startup bench: VDD ramped from 0 V, PD high then low, the
bias cell's IB1 and VC_MID, no `.ic`) with no reset, the ring did not start. At tt, 27 C, both
a1 and a1b sat at 0.65 V with vr at 0.76 V and 1.19 mA through the ring, and A1 gave no edge in
the 100 ns judged, at band 16 and at band 31 (startup bench at tt on a copy of rlg_core with the
reset pull-downs' gates at VSS, 2 um pull-downs then). With the planted fault
`tests/faults/ring_reset_never_holds.patch` (the same gates at VSS, 4 um) band 16 latched the
same way at ss_hot and ff_cold, 125 C (a1 = a1b = 0.72 and 0.70 V), while band 31 started by
itself there: whether an unheld ring starts depends on band, corner and temperature. The design
review, F1, found the latch from a symmetric `.ic`.

Cause: each half of the pseudo-differential ring, a1 -> a2 -> a3 -> a4 -> a1b -> ... -> a4b ->
a1, is one loop of eight inverters, so it has a static state with every a_k equal to a_kb. A
power-up reaches it: vr rises from 0 V with both halves alike, and nothing sets them apart. The
cross-coupled inverters (0.4 x the main ones, `docs/notes/rlg_core-even-mode.md`) only keep a
ring that is already running complementary from falling into that state; from a symmetric start
they lose to the main inverters. Every earlier bench started the ring from a complementary `.ic`,
so none saw it.

Fix: a ring reset in rlg_core. RST high turns on two NMOS pull-downs, on na1 and on na4: a1 is
held low, and stage 4 pulls a1b high by itself, since its input a4 is held low. The ring rests
with a1/a1b, a2/a2b, a3/a3b complementary (a4 = a4b = 0), and when RST falls na1 and na4 rise
together, which are the odd mode's next edges. Holding a1b high directly would have needed a
pull-up that outdrives a ring NMOS driven by a4 (at vr), against the ring's limited current;
pulling a4 low leaves only NMOS pull-downs against the ring's current-fed PMOS (their size:
`docs/notes/rlg_core-reset-strength.md`). The start-up sequencer holds RST until the bias has
settled (the bench releases it 15 reference periods after PD falls; the bias cell settles within
0.1 us). At tt, 27 C (startup bench, final cell): a1 0.044 V and a1b 0.788 V while held, no A1
edge while RST is high, the first A1 edge 0.72 ns (band 16) and 1.00 ns (band 31) after RST
falls, 0.28 ring periods, 390.5 and 279.2 MHz over the last 50 ns, 39 and 28 edges in 100 ns.
Over the five corners at -40, 27 and 125 C the first edge comes within 0.23-0.34 periods and
the edges kept are 98.8-101.2 % of a ring at its settled frequency. The reset's drains slow the
ring by 0.35 % (tt, band 16, VC_MID, ideal 10 uA IB: 388.32 against 389.67 MHz).

PD had the same gap: the VCTRL branch of vti (XMV, XRV) still pulled pb low when IB was gone,
so the ring kept drawing current with VCTRL above a threshold. PD now holds IB at VSS, pulls
pb to VDD and opens XRV's foot (and turns vrr off: `docs/notes/rlg_core-pd-vrr.md`).
