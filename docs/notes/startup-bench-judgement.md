# startup bench: fixed edge counts misjudged the slow corner, and the first cut cost 15 minutes a run

What failed (judgement): the first rows asked at least 20 A1 edges in the 100 ns after RST falls
and the first edge within 2 ns. At ss_hot, -40 C (1.14 V, the bias cell's 6.4 uA) band 31 runs
at 187.6 MHz, so a ring that starts at once gives 19 edges and a first edge at 1.5-1.7 ns: the
count row failed a ring that had started, and the time row nearly did.

Cause: both limits were absolute, while the ring's own frequency at band 31 and VC_MID spans
188-400 MHz from ss, 1.14 V, -40 C to ff, 1.26 V, 125 C (startup bench).

Fix: the rows judge the start against the ring's own settled frequency, measured over the last
50 ns of the window: `edges_pct_min`, the edges counted against those of a ring that ran at that
frequency from the release (at least 90 %), and `first_per_max`, the first A1 edge in periods of
it (at most 1). A dead ring reads 0 % and 100 periods; the plain counts stay printed.

What failed (cost): the first deck (2 us ramp, 1 us bias settle, 300 ns windows, 25 ps maximum
step, every node saved) had simulated 2.7 of its first band's 3.8 us after 15 CPU-minutes. Fix:
a 0.5 us ramp and 15 reference periods of reset after PD (the bias cell settles in 0.1 us),
100 ns windows, the step left to the error control (2 ns at most, where only REF switches), and
only the judged nodes saved: about 1.4 CPU-minutes a run for both bands.
