# wingen bench: the stand-in reference missed the ring's edge by up to 193 ps

**What failed.** After the vrr follower got its level step (docs/notes/rlg_core-vrr-follower.md,
tries 9-10), the wingen bench at ss_hot read `reopen` 1 (row wingen_reopen, 0 asked): at N = 9 the
injected edge (ji) came 193 ps before the ring's own a1 edge (`inj9_ps` -193), 7 ps before WIN
opened, so the one window of that reference period counted as opened at another edge. On the same
rlg_core before the change `inj` read -62 to -103 ps at ss_hot (CI run of 2026-12-20), with the
level step but without its bypass capacitor -109 to -174 ps.

**Cause.** The bench, not the window. The stand-in reference is delayed so that ji lands on a1's
own edge, using dly (REF to ji) from a probe whose one REF edge comes 1.5 ns after the run starts.
There vrr had not settled: 0.905 V against vr 0.926 V just before the probe's edge, but 0.929 V
against vr 0.917 V before the judged edge, which follows REF's falling edge of 9 ns before (own
copy of the deck with vrr saved, ss_hot, N = 9). The replica then ran 167 ps slower in the probe
(dly 1.84 ns against 1.67 ns). The product never has that start: REF always runs, and with REF
running (ring bench) the replica offset is -30.4 to +23.7 ps at the 15 points.

**Fix.** Probe B, which measures dly, now runs REF as the product does for one reference period:
rising at 1.5 ns, falling half a period later, rising again one period (N ring periods) later; dly
and REFI's lag are taken at the second rising edge. ss_hot, same rlg_core: `inj` -31, -31, -15 ps
for N = 7, 8, 9 (was -129, -98, -193), reopen 0, lead 185.9 ps, close at most 257 ps. Probe B
lasts one reference period longer (about 20 ns of the ring, twice in each N).
