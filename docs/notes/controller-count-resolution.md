# controller: the band search's count is 0.78 % a count, not 0.4 %

**What failed.** The first cut of `ctrl_bsearch` picked the nearer of its two last candidates by
comparing their counts' distances to the target as they read, and flagged a failure at a bank end
when the target lay more than half a band step beyond the end band. On the logic bench (first run):
with no count error, N = 7 at a process scale of 0.82 picked band 12 where band 13 was nearer
(2.19 against 1.06 counts); with the target exactly on band 25 or on band 31 (N = 7) and every
count one low, it picked the next faster band; with the target on band 31 and every count one
high, the half-step rule flagged a failure.

**Cause.** fcnt counts A1/2 over 32 periods: 16 N counts at the target, 128 at N = 8, so one count
is 0.78 % of frequency (the PUKAR architecture's fcnt row and the design review's D9 say 0.4 %,
which would need 256 counts and a ninth bit). A band step is 5.8 counts at band 0 and 2.1 counts
at band 31 (N = 7). fcnt counts whole periods (and can lose the first, design note "fcnt: hold while
GATE is low, clear on GATE rising, and the device count"), so a count reads on average half a count
low: the faster candidate's distance reads short and the slower one's long, one count apart, so
the pick leant toward the faster band. At band 31 one count is about half a step, so a count one
high moved a target on band 31 past the half-step line.

**Fix.** The pick adds one count to the faster candidate's distance before comparing (a tie keeps
the faster); a count error of e then moves the choice only where the two distances differ by less
than 1 + 2|e| counts. The bank-end test asks whether the end band can reach the target with VCTRL
inside vcwin's window (a step plus 3 % wide, so half a step plus 1.5 % each way from VC_MID):
2 d + 1 > step + T/32 in counts. Logic bench after the fix: band exact with counts -1, 0, +1 and a
random +-1 for targets on bands 5, 15, 25, on band 0 and on band 31; failure 2.2 steps beyond band
0, 2 steps beyond band 31, and 1.25 steps beyond band 0; band 0 taken at half a step beyond.

**Still open.** Between two bands the pick is only as good as the count: with a count one off,
either of the two may be taken when their distances differ by less than 3 counts (at band 15 about
0.9 of a step). A finer search would need a longer count of the last two candidates (two windows
summed), which the plan's 8-bit fcnt allows; not done here (the plan asks a 32-period count).
