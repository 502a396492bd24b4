# loop: the transistor loop costs far more CPU than the plan's budget

What failed: the first whole-core run (1016 transistors, 1.65 us simulated, 40 ps maximum step)
took about 60 CPU-minutes at tt, against the plan's 16 minutes a loop run (the architecture's
"Simulation" line, review D11). A 300 ns piece of the same deck: 9071 time points, 42431 Newton
iterations, 623 s, that is about 14 us per transistor per iteration on the shared machine.

Causes: IHP's PSP model costs the same for an idle transistor as for a switching one (no bypass);
the loop has many edges each ring period (ring, taps, divider, corrector, output buffer), so the
step control takes about 26 points a nanosecond whatever the maximum step (50 ps and 80 ps maximum
steps differed by 5 % in time over 100 ns); about five Newton iterations a point.

Fixes so far: lksense drawn with lean transistor flip-flops (212 to 74 transistors; the whole core
868); realignment off for 0.3 us after a phase-aligned start (see loop-preset-in-core.md) instead of
a long acquisition; 50 ps maximum step (the kit notes' 50 steps a cycle at 400 MHz).
Still open: the budget itself. The loop bench's CPU time per corner is in the README.
