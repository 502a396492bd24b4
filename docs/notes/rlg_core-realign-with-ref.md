# rlg_core: realignment measured with REF running

What failed: the first ring bench with REF running (a 50 % clock of 8 ring periods, WIN around
every injected edge, measured windows 0.35 us in) took REF's period from the sweep's frequency.
The ring then drifted 210 ps a REF period against the windows, its steady error stood at -264 ps
instead of near the injection-neutral point, and beta read 0.53, taken far outside the +-40 ps
range it is defined on (tt, 27 C).

Cause: the sweep times the second period after each start; the ring's period still lengthens by
about 1 % over its first 40 periods (code 14, tt, 27 C: 400.85 MHz at periods 2-3, 397.9 at
10-11, 396.8 at 40-45; standalone deck), so REF was 1 % fast for the settled ring.

Fix (bench/ring.sp): run A runs the ring alone for 48 periods; REF's period is 8 of its settled
periods (crossings 40-48), on a grid through the injected edge that lands on a1's 48th own edge.
With realignment on in every period the ring settles onto that grid, and each measured window's
error is taken from the ring's own crossings just before it, so no figure rests on the start.
The bench prints the settled frequency and how far the sweep's reading lies above it
(`f_settled_mhz`, `f400_settle_pct`: 1.03 % at tt, 27 C).

Later, with the follower biased as now (docs/notes/rlg_core-vrr-follower.md, tries 5-6), the
same check reads -0.01 to +0.25 % at the 15 points (`f400_settle_pct`): the 1 % lengthening was seen
with the first follower (tries 1-3) and is gone; its cause was not traced. The bench keeps the
48-period run and prints the figure, so a return of it shows.
