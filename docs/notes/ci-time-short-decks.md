# CI time: the short decks with many runs (the design review, F15)

## Failure
CI ran about 138 minutes and 952 CPU-minutes on this machine, over its 120. The short decks' share
in the last clean-clone run (README, CI time per bench): startup 26 runs, 84 minutes; dcc 125 runs,
88; pfdcp 125 runs, 27; wingen 3 runs, 14, and its planted fault reruns wingen at ff_cold alone
after the spec group (5.2 minutes, CI's tail). The rule for a cut: every printed line of the deck
equal to its last printed digit at the measured point (`print` gives 11 significant digits here,
`numdgt=10`; `meas` 7; pfdcp's `echo` 6), the product's sequence, every check and the kit's steps
as they are.

## Result
| deck | CPU s a run, before -> after (one point, this machine) | cut |
|---|---|---|
| startup | 173.6 (tt 27 C, signoff sim) | none: no change keeps its printed figures |
| dcc | 34.3 (tt sample 1) | none (under 1 % past its last measure) |
| pfdcp | 12.9 (tt sample 1) | none (2 of 861 points past its last measure) |
| wingen | tt 179.4 -> 170.3; ff_cold 291.2 -> 268.0; fault at ff_cold 305.8 -> 280.1 | the op for the supply's value; probe B and the judged run halted after their last measured edge |

Every printed line of wingen equal at tt (117), ff_cold (142) and on the planted fault (142). In
CI's terms: wingen's 3 runs and its fault's run (about 19 run-minutes) lose 5-8 %, about 1-1.5
run-minutes; the fault's run alone at CI's tail, about 0.4 minutes. The short decks give no more
without moving a printed figure.

## What was run (2026-12-21, this machine, other members' runs beside these: load 2-5 on 8 cores)
Copied run folders (`run.sp`, `cells.spice` and signoff's `.spiceinit`) of the CI run at 87cce7e
(ip/ is the same at this branch's base, 73da8a0), `ngspice -b run.sp` with `rusage all` after each
analysis, one process a core, at most two at once; `signoff sim ... --corner tt` where named.
CPU is user time of the process.

| deck, point | CPU s | where it goes |
|---|---|---|
| startup, tt 27 C (`signoff sim ... startup --corner tt --at temp=27 --samples 0`) | 173.6 | |
| startup, the same run folder copied | 163.2 | op (the ipd_ua figure) 0.8 s; band 16 transient 110.9 s (94.9 s device load, 24,907 iterations, 4,714 accepted and 1,377 rejected points); band 31 transient 79.0 s (68.1 s load, 21,863 iterations, 4,232 + 1,121 points); three parses of about 2 s |
| dcc, tt sample 1 | 34.3 | the 865 ns transient 33.7 s (30.6 s load, 85,728 iterations, 23,657 + 1,691 points); the 5.5 ns edge run 1.4 s (3,063 iterations, 1,135 points); parse 0.9 s |
| pfdcp, tt sample 1 | 12.9 | transient 11.9 s (10.8 s load, 4,235 iterations, 861 + 223 points); its op with `.ic` took dynamic gmin stepping, 423 iterations, about 0.85 s; parse 1.9 s |
| wingen, tt | 179.4 | ten analyses: an op for the supply's value (505 iterations, 2.3 s), then for each N probe A (215-256 points), probe B (748-781) and the judged run (1,431-1,455): 7,305 accepted points; each re-parsed (about 2.4 s) and started from a gmin-stepped op (100-450 iterations, 0.7-3.3 s) |

## Taken: wingen
- The op at the start served only `vddv = op1.v(vdd)`, the supply's value, for thresholds and
  probe A's VCTRL (0.5 vddv): it is now `.csparam vddv = {vdd}`. (In a small deck an op's source
  node read one unit in the last bit above its parameter; VCTRL goes to `alterparam` through `$&`,
  which writes six digits.) The `save` line went with it: `reset` drops ngspice's save list (seen in a small
  deck: the transient after `reset` saved every vector), so it only ever limited that op.
- Probe B ran 2.6 ring periods past REF's second edge; what it measures ends at REFI's second rise,
  1.6-2.2 ns after that edge (tt, ss_hot, ff_cold, N = 7, 8, 9, the CI run). It now halts at the edge plus 1 ns,
  then every 0.5 ns until REFI has risen twice, at most to its old end.
- The judged run ran to 12 ns + T + 2NT + 1 ns, enough for the served injection at its latest
  (the first after 12 ns + T, up to NT later). It now halts at 12 ns + T + (N + 0.5)T, finds the
  served injection in what it has, and runs on to a ring period and 1 ns past the reference period
  after it (DIVRT's second rise, the last edge measured, came 19.9-20.2 ns after the injection in
  the CI run, and the window count ends half a ring period before a reference period after it), at
  most to its old end. With no injection found it runs to its old end, as before.
- The halts: ngspice's `stop when v(tm) > t` and `resume`, on TM, a node equal to the time
  (`BTM tm 0 V = time`). `stop when time > t` was not used: in a small deck it set a breakpoint
  at t (a point landed on t and the steps after it started small again), which changes the grid.
  A stop on a node sets none: in the small deck the halted and resumed run's points equalled the
  full run's in every bit; the isolated TM left pfdcp's waveforms (qint, up, dn, 861 points) equal
  in every bit under both KLU and Sparse.

Runs, side by side in pairs (before: the CI run's folder copied; after: this branch):

| run | before CPU s | after CPU s | accepted points | printed lines |
|---|---|---|---|---|
| tt, copied folders both | 179.4 | 170.3 (-5.1 %) | 7,305 -> 6,750 | - |
| tt, after by `signoff sim ... wingen --corner tt` | 209.5 | 202.3 (-3.4 %, signoff's own time included) | - | 117 of 117 equal |
| ff_cold, after by `signoff sim ... wingen --corner ff_cold` | 291.2 | 268.0 (-8.0 %, signoff's own time included) | - | 142 of 142 equal |

"Printed lines": every `name = value` line of the deck's log (the `meas` lines, every figure of
each N, lead_min_ps, close_max_ps, reopen), compared as text: equal. At tt lead_min_ps 227.17,
close_max_ps 261.34, reopen 0; at ff_cold 254.54, 251.77, 0 (as in the CI run). ff_cold gains
more because its served injections came early for N = 8 and 9 (20.5 and 18.2 ns), tt's for N = 7
only; the saving follows where the divider's start puts the injection.

The planted fault (tests/faults/wingen_close_without_refi.patch applied to copies of this branch,
`signoff sim ... wingen --corner ff_cold`, the deck before and the fixed deck after, side by side):
305.8 -> 280.1 CPU s (-8.4 %); all 142 printed lines equal; close_max_ps 339.88 in both, so
wingen_close and wingen_close_ff are missed, as the fault entry expects (lead 259.02 ps, reopen 0).

The fixed deck on the clean design, `signoff sim` at tt and at ff_cold side by side (load about 9
on 8 cores, no before run beside them): 204.2 and 286.5 CPU s; 117 of 117 and 142 of 142 printed
lines equal to the before runs'. ss_hot was not run.

## Not cut, with the numbers
- startup: no cut keeps its figures. Its transient is the product's sequence (ramp 0.5 us, PD to
  0.6 us, RST to 0.9 us, REF running from 7 ns) and is measured to its last point (edges to trst +
  twin, f_mhz over the last 50 ns). first_ns is the time of the first point past the crossing,
  printed to 11 digits, so any change of the grid after the release, or of the state at the
  release, shows in it. The rest is the op (its ipd_ua figure, 0.8 s) and three parses (about 5.5 s;
  two follow the bands' `alterparam`; `alter` in their place would start each op from the last
  analysis's solution and matrix order, which is not the same simulation). KLU moved ring_startup
  in its fifth digit (`docs/notes/ci-time-solver-options.md`). The points: 0-0.5 us 1,066, 0.5-0.9 us
  1,916 (REF's 100 ps edges into rlg_core's replica and buffers), 0.9-1.0 us 1,732: device
  evaluation of what the sequence runs.
- dcc: no cut. The 865 ns are the sequence (settling from the .ic to 355 ns, the duty window, EN
  low for 150 ns, the re-enable and its three reads to 865 ns) at the 50 ps step of 50 steps a
  cycle; the only time past its last measure is the edge run's after tf's target crossing (4.28 ns
  of 5.5 ns), at most about 0.3 s of 34.3 (under 1 %): not taken, as its halt would need a chain of
  conditions on CLK_ADC's edges for less than 1 %.
- pfdcp: no cut. 2 of its 861 points lie past its last measured time (100 ns). Its op's gmin
  stepping (about 7 %) is the path to the point that the transient starts from; another start
  converges to another point within the tolerance.
- wingen, left: the ten re-parses and gmin-stepped ops (about a quarter of a run) come with
  `alterparam` and the `.ic`; not changed.

## A failure of the first version, and its fix
The first version set a halt wherever it fell short of the run's end. On the planted fault at
ff_cold the judged run for N = 7 asked for a halt at 55.8537 ns, inside the last step before its
end (55.857 ns): the condition was met at the run's last point, the run ended, and the pause stayed
pending; the next run (probe A for N = 8) stopped at its start, its measures failed, and the rows
read "not measured" in place of the missed close (the log: the halt met, the run complete with
1,465 rows, the next run "interrupted" at once). The clean runs never put a halt there. Fix: no
halt is set in a run's last 0.2 ns (five 40 ps steps), so the point that meets it is never the
last. The clean runs in the first table were made by the first version; the fixed deck's runs
are the two paragraphs above this section.

## Third round (2026-12-22): the wingen fault's run, one N
The planted fault wingen_close_without_refi reruns its target row wingen_close_ff after the spec
group, one run at ff_cold, and that run was CI's tail (4.4 wall minutes in the clean-clone CI run
of 14fff4e, the last run of the sign-off). The deck now takes a parameter wn (0: N = 7, 8 and 9, as
before; 7, 8 or 9: that N alone; any other value runs no N and prints failing figures), and the row
wingen_close_ff carries `at = {wn = [7]}`. The rows wingen_lead, wingen_close and wingen_reopen
keep the three-N run at tt, ss_hot and ff_cold (wn = 0).
- N = 7 is the deck's first N: its probes start from the deck's own start (the next N's start
  from the previous N's settled vr), so its figures are those of the three-N run. Run (`signoff sim
  signoff/pukar.toml wingen --corner ff_cold`, 2026-12-22, other runs beside it): all 142 printed
  lines of the three-N point equal to the CI run's ff_cold log, and every N = 7 line of the wn = 7
  point equal to the three-N run's (close7_ps 251.77, lead7_ps 373.80). Wall minutes: 3.7 for the
  three N, 1.5 for wn = 7. At tt and ss_hot (`--corner tt`, `--corner ss_hot`, the same day) all
  117 and 129 printed lines of the three-N point equal to the CI run's logs of those points.
- The fault (the patch applied to a copy, `signoff sim ... wingen --corner ff_cold --at wn=7`):
  close_max_ps 339.88 ps, missed against 300 as before (N = 7 was the worst N with the fault:
  close7/8/9 339.88/322.40/305.04 ps in the CI run's fault run), in 1.5 wall minutes.
- Cost: the fault's run about 1.5 minutes in place of 4.4 at CI's tail; the clean point at
  ff_cold wn = 7 adds one run of about 1.5 minutes to the spec group (a fifth of a minute of CI's
  wall on 8 cores).
