# loop: acquisition from an arbitrary reference phase does not fit the bench's 2.5 us

What failed (attempt 1, loop bench at tt, N = 8, 2026-12-20, run in a working tree with an ideal
follower standing in for vcbuf and no ring reset yet): the loop was started as the controller starts
it (band search on the core at VC_MID: band 15, 400.52 MHz; PRESET released at 0.131 us, pump on,
reference at a phase the bench does not choose). The PFD error began near half a reference period;
VCTRL fell from 0.60 V to 0.18 V and came back to 0.60 V only by about 0.8 us, and at 1.42 us, the
last moment from which 32 periods of lock and the 53 judged periods still fit in 2.5 us, the PFD
error was still over 0.5 ns. No lock with realignment off, so realignment never came on: locked 0.

Cause: the bench's budget (the design review, F8: 2.5 us of whole-core transient a corner) holds
the band search (0.13 us), 32 periods of realignment-off lock (0.64 us) and 53 periods with
realignment on (1.06 us), which leaves about 0.7 us to acquire. The loop with realignment off has
a natural frequency of about 3.5 Mrad/s and a damping near 1 (Icp 31 uA, Kvco 97 MHz/V, N = 8,
C1 31 pF, R1 17.8 kOhm). A phase error e0 decays as e0 (1 - wn t) exp(-wn t): from the up to 10 ns
that an arbitrary reference phase gives, |e| stays above 100 ps for more than 1.2 us, and the pump's
0.55 V step across R1 slews VCTRL far out of the window on the way. Within the limits of the
specification (bw_off at most 3 MHz) the loop cannot be made fast enough for that.

Fix (attempt 2): a phase-aligned start in the product, the cell `phalign` (ip/phalign.spice). The
controller raises ALIGN for one reference period just before releasing the pump; the ring is stopped
(RST) at its own end of count, which leaves the divider frozen just after its aligned edge, and
restarted by the next reference edge. The first feedback edge then comes N ring periods after the
restart, near the reference edge, and only the residual frequency error and the restart's own delay
remain. Run (attempt 2, same working tree, tt, release at REFD): first PFD error +640 ps (feedback
late), within 100 ps from 0.43 us, an undershoot to -92 ps, realignment-off lock reached at 1.17 us.

Attempt 3 (working tree, tt, the real vcbuf and the ring reset merged, first-cut vti and vrr): the
release taken from REF through 530 ps of kit delay cells instead of from REFD. The first PFD error
was +315 ps, but it grew to +695 ps over three periods: while the ring stands, its shared node vr
moves, and the first periods after the restart run slow until vr has settled back. The release
point moves the first error, not this growth. The cell keeps the REF-based release, with a flop
that allows one stop for each ALIGN pulse (an EOC edge between the clearing pulse and ALIGN's fall
could otherwise stop the ring again with the pump on).

Attempt 4 (the merged build: drift-shaped vti, vrr follower, window from A3B; loop bench at tt,
`signoff sim`, 2026-12-20): the band search ended on band 14, 1.5 % below 400 MHz at VC_MID (the
nearer of the last two bands). The first error after the aligned restart was +626 ps; the 1.5 %
frequency error then walked it to +1.73 ns before the pump had moved VCTRL enough, and it came
down by about 45 ps a period: at 1.42 us, the last moment that leaves room for 32 periods of lock
and the 53 judged periods, it was still several hundred ps. Not locked (locked 0, 25 CPU-minutes
for 1.42 us of the whole core).

What is left: the band search leaves up to half a band step (about 2 %) of frequency error at
VC_MID, and this loop needs about 1 us to take up the phase error that such an error builds, so
within 2.5 us the bench locks only where the chosen band lies close to the target. The plan's own
band-step budget (the architecture, Budgets: settle to 100 ps within 3.5 us) says the same. Ways
out, none tried yet: a longer loop deck (about 3.5 us a corner: CI's 100 minutes hold it on 8
cores, not on 2), a preset nearer the final VCTRL than VC_MID (the search's last two counts give
the band's gain, but vcbuf only copies VC_MID), or a wider loop during acquisition (a second pump
current and R1, switched by the controller).

Attempt 5 (the acquisition gear, docs/notes/loop-acquisition-gear.md; phalign with a two-period
ALIGN, docs/notes/phalign-armed-window.md): the loop bench locks at all five corners within the
2.5 us (`signoff sim` runs of 2026-12-20 in working trees, before the CI run that the README records;
realignment-off lock complete at 0.89-1.19 us, `locked` 1 everywhere).
