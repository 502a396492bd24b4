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

## Not fixed: the first round's CI run
The clean-clone `.ci/run` of 87cce7e on this session's machine (2026-12-21, nothing else running)
took 137.7 minutes and 952 CPU-minutes (user), over CI's 120: the spec group ended after 129
minutes, the planted faults (one after another) after 135. This machine ran the loop bench at 60-71
CPU-minutes of ngspice a corner (46-56 on the machine of the 1462f54 run, 103 minutes): it is the
slower kind. Wall minutes by bench (README, CI time per bench, that run): loop 351 (five runs of
62-78 minutes), ring 189, fit 186, dcc 88, startup 84 (26 runs), spur 72, pfdcp 27, wingen 14,
vcbuf 10; 1039 in all, so CI's wall time is about a run-minute sum over eight, plus the faults'
tail (the wingen fault's one run, 5.2 minutes) and the set-up before the sign-off (about 3 minutes).
The loop and spur are 41 % of it: the whole core's device evaluation (1054 PSP transistors through
OSDI, about 14-16 ms a Newton iteration, 3.3 iterations a point when the core is quiet) at the
50 ps step over 2.07-2.3 us.

## Second round (2026-12-21, evening)
Each bench measured first at one point (profiles in its note), then cut; the rule: every figure the
bench prints equal to all its printed digits at the measured point, the product's sequence, every
check and the kit's steps as they were, unless said.

Taken:
- fit (`docs/notes/fit-bench-cost.md`): ring points that start from the same vr share one parse
  (`alter` on the band and VCTRL sources), the ring's .noise reads each cycle point's capacitance
  once, the retime's edge transient runs to 1.75 divider periods first: 27.61 -> 25.52
  CPU-minutes at tt (-7.6 %, two whole-bench runs side by side), all 187 figure lines equal and
  fit_points.json byte-identical.
- ring (`docs/notes/ci-time-ring.md`): run B ends 1.5 periods past a1's 4th edge (about 1 % of a
  run); an injector edge not found now fails beta and offset_ps. Profile at tt 27 C: tuning
  transients with their operating points 40 %, run L 32 %, re-parses 12 %, run A 10 %. All 44
  values and tuning.txt equal at the six points of tt and ss_hot.
- wingen (`docs/notes/ci-time-short-decks.md`): no op for the supply's value, probe B and the
  judged run halt after the last edge each measures: 3-8 % of a run, every printed line equal at
  tt and ff_cold and on the planted fault. startup, dcc and pfdcp: no cut keeps their figures.
- startup: ring_reset_holds_tt at tt, 27 C (`at = {temp = [27]}`), the point ring_reset_holds
  already runs: one start-up run fewer (the CI run of 87cce7e ran the same deck twice, `tt` and
  `tt_temp_27`).
- loop: RLG_EN rises and GEAR falls at the controller's clock edge after the 32nd period within
  +-100 ps (REFD rising, then T_CLK_Q), as the controller moves them, not at the bench's next
  100 ns look, which came 60-100 ns late (the CI run of 87cce7e: 0.44 us of whole-core transient
  over the five corners). A sequence made faithful, so its figures move: at tt (signoff sim,
  2026-12-21) RLG_EN at 1.0489 us (1.0890 before), lock with realignment off at 1.0292 us as
  before, judged PFD error 34.83 / 44.65 ps mean / peak (34.43 / 43.93), power 2.6929 mW (2.6956),
  2.1289 us simulated (2.1690).
- `make signoff` runs rlg_core's sign-off beside pukar's (its three short runs and its DRC, LVS and
  extraction checks took about 3 minutes before pukar's started).
- Time-outs from the CI run of 87cce7e's longest runs: loop 160 (its pipe 156), startup 8, wingen 12.

Tried and not taken (the notes have the runs):
- KLU in the loop's deck: 7 % less CPU at tt, but the lock came one reference period earlier and
  the peak PFD error over the judged periods (printed, not a row) moved 4.6 ps, while a null 0 V source in the same deck moved no figure
  (`docs/notes/ci-time-solver-options.md`, item 6).
- the ring's tuning sweep without re-parses (`alter` and B-source holds in place of `.ic`): 16 %
  less CPU of a ring run, the 44 values equal at tt 27 C, tuning.txt moved in bands 6 and 7 in its
  seventh digit; the B-source holds with the re-parses kept moved f400_mhz and power_mw in their
  sixth: the operating point's path moves the figures (a null source moved none).
- `.option noopiter` in the fit's ring decks (moved edges by 19-29 fs), a short first run for the
  fit's divider decks (longer at ss_hot).

## What was left after the second round
The clean-clone `.ci/run` of 14fff4e on this machine (2026-12-21, 19:50-22:00, nothing else
running), with the cuts above: 130.3 minutes and 906.8 CPU-minutes (137.7 and 952.6 for 87cce7e),
1000.2 run-minutes (1038.8): loop 369.6 (five runs, 80.1 the longest), fit 170.6, ring 168.3, spur
77.9, startup 76.3 (25 runs), dcc 68.5, pfdcp 26.7, wingen 12.7, vcbuf 10.7, rlg_core's run 7.8,
faults 5.4. Every loop corner locked; the spec group OPEN, every miss pending. The cuts came to
about 4 % of the run-minutes (the loop's rose from 351 to 370: the run of 87cce7e had KLU in the
loop's deck, since returned to Sparse, while its transients are now 0.04-0.08 us shorter); F15
asked a third. What is left is simulation that
the rows, the sequence and the kit's steps need, at the cost of the devices simulated:
- the whole core's device count: the loop and spur simulate 1054 PSP transistors in every Newton
  iteration, of which fcnt's 147 stand idle in both (the loop bench searches the band by timing A1;
  GATE stays low), the PFD's two kit flip-flops with their reset delay take 136 and phalign 114 (its
  work is the two periods of ALIGN). Leaner cells (a TSPC counter, a PFD of its own flops) are a design change
  of their own, with their benches rerun, not a CI setting;
- KLU in the whole-core decks, if a lock one acquisition period earlier is accepted as the
  solver's rounding (it is not here: the null source shows the figures repeatable);
- the ring bench's operating points from a held start in place of a re-parse (16 % of the bench),
  on the same terms.

## Third round (2026-12-22)
Measured first, then cut, under the earlier rule, with one widening for changes that remove
repeated work without changing the circuit, the stimulus or what is measured: figures might move by
the rounding of the operating point's convergence (at most 1e-5 relative, 0.01 ps, 0.001 %; integers
equal; no verdict changed). Nothing taken needed it.

Taken:
- The planted fault wingen_close_without_refi reran wingen at ff_cold for N = 7, 8 and 9 after the
  spec group: 4.4 of the 5.8 minutes between the spec group's end and the sign-off's in the run of
  14fff4e. The deck takes a parameter wn (one N, or all three), and the fault's target row
  wingen_close_ff runs N = 7 alone (`at = {wn = [7]}`), the deck's first N, whose figures are those
  of the three-N run; the rows wingen_lead, wingen_close and wingen_reopen keep the three N. All
  printed lines of the three-N point equal to the CI run's at tt, ss_hot and ff_cold (117, 129,
  142); the fault still caught, 339.88 ps against 300 (`docs/notes/ci-time-short-decks.md`).
- The ring bench reads the supply's value from its source in place of a first operating point (a
  gmin stepping that fed nothing else): about 1 % of a run, every figure equal at the six points of
  tt and ss_hot (`docs/notes/ci-time-ring.md`, third round).

Tried, not taken:
- The ring's tuning sweep without re-parses, start nodes held by B-sources: within the bound at tt
  27 C (kvco_mhz_v moved 3.8e-6), but at tt -40 C the operating points failed from band 10 on
  (gmin and source stepping). Runs A, B, L and the drift on one parse: vrr_settle_mv, a difference
  of two means, moved 2.7 % at ss_hot 27 C (`docs/notes/ci-time-ring.md`).
- The fit bench's ring points (81 of its 88 operating points at tt go through dynamic gmin
  stepping; in the ends deck at tt 27 C, 22 % of its analysis time): a `.nodeset` of all 264 free
  nodes from the deck's first operating point (a copy of that deck from the CI run of 14fff4e, run
  by hand): no gmin stepping, 7052 Newton iterations against 8922, but no CPU saved beside a loaded
  machine (56.4 against 54.5 s) and the ring's supply current moved by up to 2.2e-5, outside the
  bound. Not taken.

## The third round's CI run
The clean-clone `.ci/run` of f75114d on this machine (2026-12-22, 01:46:44-03:32:43, nothing else
running): 106.0 minutes and 816.3 CPU-minutes, 831.1 run-minutes (loop 295.8, its longest run 64.6;
ring 159.2, fit 136.0, dcc 65.8, spur 61.3, startup 56.1, pfdcp 29.8, wingen 9.6 in four runs,
vcbuf 7.4, rlg_core's run 5.6, the faults 2.1); EXIT 0, the spec group OPEN after 6221 s with every
miss pending, the faults after 85 s more (275 s in the run of 14fff4e). Every loop figure equal to
the run of 14fff4e (band, lock and RLG_EN times, PFD error, power at all five corners).
The work differs from the run of 14fff4e by about 4 minutes (the wingen fault's two N, about 1 %
of the ring bench), yet the run took 24 minutes less: the loop bench's ngspice took 54.3-63.7
CPU-minutes a corner against 60.8-71.0, and a loop run's wall time was 1.01 of its CPU time against
1.13. The same machine (the same processor, 8 cores, nothing else of this project running) thus
gives CI times about 20 % apart from one evening to the next: its speed, not the project, sets
whether a run ends at 106 or 130 minutes. The run is within CI's 120 minutes and under half of every
time-out, not within F15's 75 minutes and 500 CPU-minutes.

## The budget's arithmetic
Run-minutes of the CI run of 14fff4e on this machine, by what sets them:
- the locked rows' benches: loop 369.6, fit 170.6, ring 168.3, spur 77.9, dcc 68.5, pfdcp 26.7:
  881.6 run-minutes, 110 minutes of CI's wall time on 8 cores before anything else (on the faster
  machine, by the 1.4 ratio, about 79, over F15's 75);
- the project's own rows (the design review's findings): startup 76.3, wingen 12.7, vcbuf 10.7,
  rlg_core's run 7.8, the faults 5.4: about 14 minutes more;
- the set-up before the sign-off, about 1.3 minutes, and the faults' tail after it.
The whole core alone, at the architecture's limits (the loop 2.5 us at five corners, the spur
2.3 us) and 22-31 CPU-minutes a simulated microsecond, is 326-459 CPU-minutes: on the faster
machine 326 of F15's 500, leaving about 174 for the fit, ring, dcc, pfdcp, startup, wingen and vcbuf
benches, which take about 365 there today. F15's budget therefore asks the block benches to cost
half of what they do, or the whole core to cost less a microsecond, not cuts of a few percent.
Neither is a change of CI settings:
- the whole core's device count: 1054 PSP transistors evaluated at every Newton iteration (IHP's
  PSP through OSDI has no bypass: an idle device costs what a switching one does). fcnt's 147 are
  idle in both whole-core decks (the loop bench searches the band by timing A1), and they cost
  their share: a 40 ns piece of the loop deck at tt (the CI run of 14fff4e's deck, RST released at
  5 ns, `tran 10p 40n 0 50p`, run by hand on 2026-12-22 with the machine otherwise idle, each
  variant twice side by side) took 51.0 s of transient analysis (43.7 s device load, 4825 Newton
  iterations) with the core as it is and 43.8-44.4 s (37.5-38.0 s, 4837 iterations) with fcnt's
  instance left out of a copy of pukar_core: 13.6 % less for 13.9 % of the transistors. The six kit
  flip-flops of the PFD, the divider's retime and phalign (sg13g2_dfrbpq_1, 32 transistors, and
  sg13g2_dfrbp_1, 34) are 196. Flip-flops of the lksense kind (nine-transistor TSPC stages) with a
  reset and a keeper on the held node come to about 17 each: about 90 transistors fewer, 8-9 % of
  the core. Each is a design change with its benches rerun (pfdcp with mismatch, the loop at five
  corners, the fit bench's PFD and retime delays and noise), and dynamic nodes that a stopped ring
  leaves floating for microseconds need keepers;
- the ring bench and the fit bench measure the same tuning curves at the same fifteen
  temperature points (the ring bench every band at three control voltages; the fit bench its bands
  at five, 42 % of the fit bench at tt): one bench measuring both would save most of the fit
  bench's ring points, about 70 of the two benches' 339 run-minutes, but the locked rows name the
  ring bench's figures (`ring.*`), so that is a change of the lock;
- the sample counts of the locked rows (dcc and pfdcp: 25 samples at five corners, 95
  run-minutes), also the lock's.

## The run of 7de5642 (2026-12-22, this session's machine)
The clean-clone `.ci/run` of 7de5642 (CLKR, the replica's r1 load, the ring bench's shunts, the
controller's 7-bit trim and tracking) took 60.2 minutes of wall time and 416.5 CPU-minutes of user
time (3.2 of system), 473.2 run-minutes, every run under half its time-out, the spec group OPEN with
every miss pending. That is within F15's budget, but the budget's arithmetic above is unchanged:
the work is the same as in the run of f75114d (106.0 minutes, 816.3 CPU-minutes on the previous
session's machine), and the loop bench, whose figures this run reproduced to their printed digits,
took 28.3-32.5 CPU-minutes of ngspice a corner here against 54.3-63.7 there. This machine runs the
same simulations in about half the CPU time; on one of the previous one's speed the locked rows'
benches alone still need more than the 500 CPU-minutes.
The final commit of that session, 8af5f75 (the same build and documents), with nothing running
beside it: 51.8 minutes, 397.3 CPU-minutes, 404.8 run-minutes, every run under half its time-out,
the same verdicts.

## Fourth round (2026-12-23: the budget of the flow, pump and RLG_EN issue)
The issue asks `.ci/run` within 60 minutes and 450 CPU-minutes on a machine as fast as the one
that ran 049b8d6 in 51.8 minutes (397.3 CPU-minutes for 8af5f75, the same work). The issue added
the pump's three-sigma row (375 runs), its warm-up periods, two project rows and the flow.

**What the runs showed.** Clean-clone runs on this machine, each with nothing beside it but, in the
morning run of 49fd3f9, a few single pump and loop decks run by hand (about 2 CPU-minutes):

| run | wall minutes | CPU-minutes (user) | run-minutes | loop | pfdcp | ring | startup | dcc | flow |
|---|---|---|---|---|---|---|---|---|---|
| ce80bc1 (fit stopped early at four corners) | 59.8 | 419.3 | 429.1 | 148.2 | 71.4 | 69.6 | 24.7 | 27.8 | 11.0 |
| 49fd3f9, CI at the previous stop | 70.3 | 496.5 | 507.8 | 144.7 | 85.9 | 87.4 | 31.5 | 32.9 | 13.1 |
| 49fd3f9, this session, 04:23-05:46 | 82.9 | 548.6 | 566.5 | 161.3 | 98.3 | 79.2 | 40.3 | 37.0 | 18.2 |
| 583e4f4 (this round's cuts), 06:43-07:57 | 74.2 | 555.5 | 564.9 | 198.4 | 77.0 | 84.4 | 25.1 | 29.5 | 9.0 |

The second and third are the same commit, and pfdcp, ring, startup and dcc did not change from the
first: the same runs cost up to 60 % more from one run to the next (startup 24.7 to 40.3), and in the
last run the loop's ngspice took 34.3-42.8 CPU-minutes a corner against 27.8-35.0 in the morning, for
the same figures to every printed digit. The machine's speed is not one figure, as the third round
found. The last run (583e4f4) passed (EXIT 0, SIGNOFF OPEN) and is over the budget on both counts.

**Where the wall time goes.** signoff hands out the runs in the order in which the benches' figures
first appear among the rows, the locked file's first: spur, loop, fit, ring, pfdcp, dcc, logic,
flow, wingen, vcbuf, startup (read off the run folders' creation times in the run of 49fd3f9: spur,
loop and two fits at 04:24, the ring 04:51-05:03, pfdcp 05:04-05:23, dcc 05:18-05:22, logic and
flow 05:22:47, wingen and vcbuf 05:23, startup 05:25-05:30). The flow, one run of 13-18 minutes,
therefore starts only after all 645 pump and dcc runs, and ended the spec group alone (05:31-05:41);
the faults follow it (208 s).

**What was done.**
- The flow's routing (92acdd8, docs/notes/flow.md): global routing 63 to 19-36 s, detailed routing
  478 to 185-268 s; the kit's DRC deck, now its largest part (about 7 minutes), runs unchanged.
- The pump fault's target is a row of three runs (static_phase_error_hot_ff: ff, 1.26 V, 125 C,
  samples 1-3, the three-sigma row's own runs) in place of static_phase_error_hot's 20 (6.6
  run-minutes after the spec group in the run of 49fd3f9). In the fault's own run (`signoff run --only
  faults`, 2026-12-23; the command was stopped by its time-out before the group's verdict) all
  three printed 9999; the clean-clone CI run of 583e4f4 caught it (the faults group 5 of 6 in 45 s,
  ring_reset_never_holds pending).

**Tried, not taken.**
- KLU in the whole-core deck (the loop and spur benches). The same 100 ns of the loop deck at tt
  (the run of 49fd3f9's deck, RST released at 5 ns, `tran 10p 100n 0 50p`), Sparse and KLU side by
  side on an otherwise idle machine: 124.3 s and 121.5 s of analysis (-2.3 %; factor time 8.6 and
  4.4 s, 13,421 and 13,560 Newton iterations, a1's 20th edge 55.8777 and 55.8808 ns). The five
  loop corners with KLU (signoff sim, 2026-12-23, on a machine loaded by other runs) all locked, their
  figures moved by up to 7 ps (peak PFD error at tt 32.5 to 39.4 ps) and the lock at tt came three
  periods later. 2 % is within the machine's own spread and not worth the moved figures.
- The pump deck's step control (tt, 1.2 V, 27 C, sample 1; 8.0 CPU-s, of which 7.4 s device load
  over 7,446 Newton iterations and 1,462 time points; about 200 points a period, 100 at the rising
  edges, 73 at the falling ones): trtol = 14, 6.5 CPU-s but spe_ps 12.65 to 14.23 ps and the up-slope
  ratio 1.04 to 1.31; xmu = 0.4, no saving and spe_ps 14.27 ps; method = gear, 12.3 CPU-s. None taken.

**What is left, for the review.** The static_phase_error row (25 samples at each corner's own
temperature) and the three-sigma row (25 samples at -40, 27 and 125 C) run the same decks at tt,
sf and fs at 27 C, ss_hot at 125 C and ff_cold at -40 C: equal seeds, and every printed figure equal
(compared: tt sample 1, ss_hot sample 3, ff_cold sample 7). signoff names them apart (tt_sample_1,
tt_temp_27_sample_1) and runs both: 125 of pfdcp's 520 runs, about 20 run-minutes, that only the
lock can save (the worst-sample row judged on the three-sigma row's own runs). The other levers
are those of "The budget's arithmetic" above: a whole core with fewer transistors, one bench for
the ring's two tuning sweeps, the locked sample counts.

## Fifth round (2026-12-23: the steps and the spur's 2.8 us)

The clean-clone CI run of b1cd72d (12:15-13:47, empty HOME, beside ../shared, nothing beside it):
about 92 wall minutes, 676.7 CPU-minutes user and 3.2 system, 693.9 run-minutes: loop 230.0 (its
longest 51.6, ff_cold; ngspice 37.8-49.3 CPU-minutes a corner for 2.38-2.60 us), ring 118.3,
pfdcp 99.8, fit 70.6, startup 47.0, dcc 45.2, spur 44.4 (2.8 us), flow 15.1, wingen 9.1, vcbuf 5.0,
faults 3.0. It ended SIGNOFF FAIL on the lock row alone: the loop bench's model part stopped at
ff_cold, fs and sf after the loop's figures (fixed in 7a42848, docs/notes/step-agreement.md); the
whole of CI was not rerun on the fix. Benches that did not change since 583e4f4 took up to 1.9
times as long (startup 47.0 against 25.1 run-minutes, ring 118.3 against 84.4, dcc 45.2 against
29.5), so the machine was slower in this run; the loop's added transient (about 20 %) and the
spur's (22 %) are the work's own share. Every run stayed under half its time-out (loop 51.6 of
110, spur 44.4 of 110, flow 15.1 of 40). No cut was made in this round to pay for the new
transient; the budget stays pending (ci_budget).

## Sixth round (2026-12-23: the realignment moved into the fit bench)

The clean-clone CI run of dff4966 (17:46-19:27, empty HOME, beside ../shared, nothing beside it):
about 101 wall minutes, 709.1 CPU-minutes user and 3.4 system, 739.4 run-minutes: loop 276.1 (its
longest 62.3, ff_cold), fit 179.8 (its longest 41.2, ss_hot), pfdcp 77.9, ring 53.8, spur 53.7, dcc
34.7, startup 29.4, flow 11.2, wingen 6.4, vcbuf 4.1, rlg_core's run 6.8, faults 5.1. It passed
(SIGNOFF OPEN). The realignment part moved from the ring bench into the fit bench (ring 118.3 to 53.8
run-minutes against the run of b1cd72d; fit 70.6 to 179.8, with lksense's bound and the ramp at N = 7
and 9 added); at tt, measured on one core under signoff sim, the two benches together cost 34.4
CPU-minutes against 34.1 before (docs/notes/fit-realignment.md), so the move paid for the new parts
and cut nothing. The loop's runs took 276.1 run-minutes against 230.0 for the same figures to every
printed digit, and its longest (62.3 minutes) is more than half its 110-minute time-out: the fit
bench's five runs now start beside the loop's five and the spur in the first eight slots, so the
machine's memory and cache are shared by more whole-core and ramp runs at once. No cut was made;
the budget stays pending.
