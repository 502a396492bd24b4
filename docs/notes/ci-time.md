# CI time on a slower machine (the design review, F15)

## Failure
A clean-clone `.ci/run` of e7a103c on an 8-core machine about 1.4 x slower than the one that landed
it took 163.6 minutes and 973 CPU-minutes and ended SIGNOFF FAIL: fit ran past its 60-minute
time-out at ss_hot and ff_cold, spur past its 90. Cause: cost, not design (every figure that came
out equalled the earlier run's).

## Fixed
- The lock's rows stand in the order of their runs, longest first (spur, loop, fit, ring): copied
  unchanged into `signoff/pukar.limits.toml`.
- Time-outs at least twice the longest run on the slower machine: ring 40, fit 120, loop 150 (its
  pipe 140), spur 240 (its pipe 230) minutes; the fit bench's own decks
  (`docs/notes/fit-bench-cost.md`).
- `.ci/run` prints each bench's runs, total and longest wall minutes (`.ci/bench_minutes.py`) and
  its own CPU time.
- Cuts that keep every judgement: the fit bench's loops with the controller (about 44 % of the
  bench at tt, 32 % at ss_hot), the spur deck at 2.3 us from the realigned loop's rest, the loop's
  pieces reading only the vectors they use, KLU in four short decks.

## Not fixed
The clean-clone `.ci/run` of 87cce7e on this session's machine (2026-12-21, nothing else running)
was in its last startup runs at 126 minutes, about 135 minutes in all with the planted faults, over
CI's 120. This machine ran the loop bench at 60-71 CPU-minutes of ngspice a corner (46-56 on the
machine of the 1462f54 run, 103 minutes): it is the slower kind. The wall minutes of that run
(README, CI time per bench): loop 351 (five runs of 62-78 minutes), ring 189, fit 186, dcc 88,
spur 72, startup 47, pfdcp 27, wingen 14, vcbuf 10. The loop and spur are half of it, and their cost is the whole core's
device evaluation at the 50 ps step (50 steps a cycle) over 2.07-2.3 us: no solver option tried
keeps their printed figures (`docs/notes/ci-time-solver-options.md`).

Levers not yet tried, each to be shown at one corner before and after:
- the ring bench: its 93 tuning transients each re-parse the netlist (`reset` after `alterparam`,
  0.66 s) and find a new operating point (about 80 Newton iterations): about a fifth of a run;
  band bits as sources changed by `alter` would keep the parse, but the ring nodes' `.ic` follows
  the previous band's vr, which only a re-parse changes;
- the loop raising RLG_EN at the controller's clock edge that completes the lock count (the bench
  looks every 100 ns, 60 ns late at tt), which the lock-judgement issue changes anyway.
