# fit: the bench's cost (the design review, F15)

**What failed.** On an 8-core machine about 1.4x slower than this one the fit bench took about 55
wall minutes a corner and ran past its 60 minutes at ss_hot and ff_cold. Measured here before any
change (commit deb1ad3, `signoff sim signoff/pukar.toml fit --corner tt` and `--corner ss_hot`,
2026-12-21, with other members' simulations beside it: load 4-8 on 8 cores, so every CPU figure
below carries some of that), in CPU-minutes of ngspice:

| part | tt | ss_hot |
|---|---|---|
| ring points, -40/27/125 C | 11.6 | 18.9 |
| pump, divider, filter | 2.6 | 3.9 |
| measurements in all (`cpu_min`) | 14.07 | 20.04 |
| noise budget (`noise_cpu_min`): ISF transients | 5.3 | 14.7 (27 and 125 C) |
| noise budget: the rest | 3.0 | 6.3 |
| noise budget in all | 8.29 | 21.04 |
| loops with the controller (`ramp_cpu_min`: ramp, power-up, band-fail, builds) | 21.51 | 20.17 |
| the bench | 43.9 | 61.3 |

(Parts: wall minutes from the decks' file times; totals: the bench's own CPU prints.) The ramp case itself
ran past its own 20-minute time-out at tt (its first try; run again with a longer one for the
figures below): the time-out was under the run.

**Cause.** The loops with the controller ran the Verilog-A oscillator at a 10 ps maximum step
throughout, 250 steps a ring cycle: adc_bridge fires at the first time point after a crossing, so
FB's edge was up to one step late, and a trapezoidal step slows the oscillator's quadrature pair
by (w h)^2/12 (47 ppm at 10 ps, 0.5 % at 100 ps). 10 us of power-up took 1.02 million time points
at about 29 us each (the default deck, `rusage all`), the 220 us ramp about 22 million. The ring
points ran 27 % of their transient time past their last timed crossing (0.5 ns plus the guessed
frequency taken 15 % slow; at tt 1642 ns simulated for 1202 ns needed). The ISF transient took 24
kicks into a1 where the method needs 20.

**Fix.**
- The oscillator (model/va/rpll_osc.va) keeps its state in a frame turning at fr = f0, so a step
  errs only on w - 2 pi f0, and bounds its step with `$bound_step`: steps of at most 100 ps, made
  equal so that one lands 1 ps after each rising crossing of a3b (the divider's clock: FB) and of
  a1 (what fcnt counts), and 10 ps while the gate (WIN and REFI) or RST is on. FB's edge is then
  1 ps late at every step, and the PFD's reference path matches 1 ps in place of half a 10 ps step.
  Free running at 100 ps steps it keeps the law's frequency within 3 ppm at 371.5 MHz with the
  frame at 400 MHz (0.07 % at 640 MHz, 240 MHz off the frame); locked, a reference period takes
  about 300 time points in place of about 2000. The PFD error's timing resolution is now 1 ps (the
  VCD's own), against 10 ps of spread before.
- a4 is no longer bridged to logic (nothing reads it).
- Each ring point runs first to (rb - 0.7)/f_guess + 0.1 ns; a point not yet past its last timed
  crossing (counted in the deck) runs again from the same start to the old end in a second deck.
  A transient's points up to its end do not depend on where it ends: four points at tt, 27 C gave
  the same ta, tb, vr and currents to the last digit, short, long, and short then long.
- The ISF takes 20 kicks into a1 (4 into vr, the least its one-harmonic fit takes).
- The bench prints each part's CPU minutes (`cpu_ring_min` ... `cpu_outpath_min`,
  `ramp_case_cpu_min`).

Tried and not kept:
- The divider's transient shared between the fit bench's retime delay and the noise budget's
  retime (the same circuit at 27 C and the corner's own temperature). On the fit bench's 20 ps
  maximum step the retime's noise read 1041.5 fs against 626.6 fs (tt, 27 C); at 10 ps the two
  agree on the noise (602.2 fs) but the fit bench's retime delay moves from 219.4 to 216.7 ps and
  the one deck costs what the two did. The decks differ in step and edge, so both stay. (The retime
  delay's 2.7 ps with the step is not changed here.)
- `stop when time > t` checkpoints in the ring decks (stop, count, resume): the stops moved tb by
  up to 0.45 ps (85 ppm of f) and saved 5.5 %.
- 200 ps as the oscillator's longest step: not run; at 100 ps the steps of the locked loop are
  already about 210 of the 300 a period, and the frame's error at the search's far bands grows as
  h^2.

**After.** tt: the whole bench at commit 451c042 (`signoff sim signoff/pukar.toml fit --corner
tt`, 2026-12-21). ss_hot: the parts that changed, at the same commit, fed from the before-run's
own record (its fit_points.json): the three loop cases, and the noise budget; the ring points'
arithmetic is the same to the last digit by construction (above, and all 124 measurement figures
equal at tt), so ss_hot's measurements were not rerun. CPU-minutes:

| part | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| ring points | 11.6 | 13.64 | 18.9 | not rerun |
| pump, divider, filter | 2.6 | 3.43 | 3.9 | not rerun |
| noise budget: ISF | 5.3 | 7.10 | 14.7 | 12.60 |
| noise budget: the rest | 3.0 | 3.79 | 6.3 | 6.98 |
| loops with the controller | 21.51 | 4.44 | 20.17 | 4.51 |
| the bench | 43.9 | 32.4 | 61.3 | not run whole |

The machine was slower in the after-runs than in the before-runs: decks that did not change cost
21-37 % more CPU in the tt after-run (pump 1.15 -> 1.48, divider 1.41 -> 1.93, the ring's .noise
1.13 -> 1.55, the retime's edge 0.97 -> 1.17), so CPU minutes from the two times do not compare
part by part. What the runs did, which does not depend on the machine: the ring points simulated
1367 ns in place of 1642 (-16.7 %, tt; no point needed its second deck); the ISF transient 154.5
periods in place of 170.5 (-9.4 %); the loops with the controller 0.24 million time points in place
of 1.02 million for 10 us of power-up (the deck's defaults, with a3b's crossings landed; a1's add
8 a reference period), and about 300 a locked reference period in place of about 2000 (the ramp
deck at tt, `rusage all`). Side by side at one time (13:00, tt's record), the power-up
case alone took 56.3 CPU-seconds before and 25.2 after (it holds 1 us of RST at the 10 ps gate step,
and the search and acquisition); the three runs with the 220 us ramp, locked most of the time, gain more:
21.18 -> 4.09 CPU-minutes at tt and 19.84 -> 4.17 at ss_hot (the bench's "the three runs" figure),
in runs at different times.

Taking each changed part's own ratio on the before-runs' CPU (ring points' simulated time x 0.833
on their share of the measurements, ISF periods x 0.906 on its share of the noise budget, the
shares from the decks' wall times) and the loops as measured after, the bench costs about 24
CPU-minutes at tt in place of 43.9 (-44 %) and about 42 at ss_hot in place of 61.3 (-32 %): at
ss_hot, the slowest corner, just short of a third. Its two ISF transients (about 14 of the 61 CPU-
minutes) are the next part to cut, and the method's kicks into a1 are at their least.

**Figures** (`name = value` lines compared before and after, CPU lines left out).
- tt, measurements (ring, pump, divider, filter, the fits, bw_off, pm_off, Kvco, Icp, offsets,
  R1, C1, C2, t_d): all 124 equal.
- tt, noise budget (the ISF on 20 kicks in place of 24): jitter_ps 4.7906 -> 4.7785 ps (row jitter
  <= 9, stretch <= 7), jitter_gain_db 11.440 -> 11.437 dB (row realign_gain >= 4), jitter_off_ps
  17.8818 -> 17.8291, jitter_ring_ps 4.4172 -> 4.4041 (and each beta's total by 0.16-0.25 %),
  L_ring at 1 MHz -91.51 -> -91.54 dBc, isf_gamma_rms 0.3868 -> 0.3862, isf_gamma_dc 0.2272 ->
  0.2273, isf_g_vr 1.9456e-3 -> 1.9398e-3 rad/fC, isf_fit_rel_rms 0.0396 -> 0.0429; the other 22
  equal. The ISF is sampled at other phases: it moves 0.15 % (gamma_rms), the jitter 0.25 %, where
  the kicks scatter 4 % about the 6-harmonic fit (isf_fit_rel_rms): within the method's accuracy.
- tt, loops with the controller: ramp_lol_flags 0, ramp_slips 0, ramp_slip_flags 0,
  ramp_band_steps 2 (16 -> 14), ramp_settle_us 0.680 (steps 0.680 and 0.660), ramp_lk_low_max 30,
  VCTRL 0.6001-1.1542 V, powerup_ok 1 (lock 6.185 us), bandfail_ok 1 (status 4): all equal; the band
  steps at 128.89 -> 128.93 us and 194.89 -> 194.81 us; ramp_err_rlg_max_ps 33.0 -> 37.0;
  powerup_err_max_ps 7.0 -> 4.0.
- ss_hot, noise budget at 27 C (the before-run's measurements fed to the after-code's budget):
  jitter_ps 7.0057 -> 7.0029 ps (row jitter <= 9; the stretch row's 7 is missed either way, as
  before), jitter_gain_db 8.994 -> 8.977 dB, jitter_off_ps 19.7318 -> 19.6851, jitter_ring_ps
  2.7838 -> 2.7766, isf_gamma_rms 0.3763 -> 0.3740, isf_fit_rel_rms 0.0476 -> 0.0519: within the
  kicks' 5 % scatter about the fit. At 125 C: jitter_ps 5.8023 -> 5.7979, jitter_gain_db
  11.722 -> 11.701, isf_gamma_rms 0.3436 -> 0.3430 (fit scatter 2.7 %).
- ss_hot, loops with the controller: ramp_lol_flags 0, ramp_slips 0, ramp_band_steps 1 (10 -> 9),
  ramp_lk_low_max 17, powerup_ok 1 (lock 6.165 us), bandfail_ok 1: equal; ramp_settle_us 0.500 ->
  0.520 (row ramp_settle <= 5), the step at 143.55 -> 143.45 us, ramp_err_rlg_max_ps 54.0 -> 55.0,
  VCTRL 0.5344-1.0273 -> 0.5340-1.0243 V, powerup_err_max_ps 16.0 -> 14.0.
- Why the loop figures move, and why that is within the model: before, FB's edge came 0-10 ps
  after a3b's crossing (the time point after it), taken as 5 ps on average; now 1 ps, taken as
  1 ps. Locked at tt (defaults) the PFD error read -4 to +1 ps (mean -1.0 to -2.3) before and -1 to
  0 ps (mean -0.1 to -0.3) after, in the VCD's 1 ps steps: the 10 ps spread and the 1-2 ps bias of
  that timing are gone, and the largest errors move by a few ps. ramp_settle_us is the time from a
  band step to the first of the reference periods whose error stays within 100 ps: one period
  (20 ns) later at ss_hot: it counts reference periods, and a few ps at the 100 ps bound move it
  by one. The band
  step itself moved 0.1 us on a 200 us ramp: VCTRL crosses VC_HI a little earlier or later when
  the oscillator runs the law within 3 ppm in place of 47 ppm slow (about 0.15 mV of VCTRL).


**Time-outs** (each at least twice the longest run on a machine 1.4x slower than this one; wall
minutes here, which under load exceed CPU minutes):

| deck | longest run here | on a machine 1.4x slower | time-out |
|---|---|---|---|
| a ring deck (Bench.deck) | 2.1 min (ss_hot, before) | 3.0 | 10 (kept) |
| the ISF transient | 7.6 min (ss_hot 27 C, before and after) | 10.6 | 30 (was 20) |
| the other noise decks (Noise.deck) | 1.6 min (ringnoise, ss_hot, before) | 2.2 | 15 (kept) |
| the ramp case | 3.5 min (ss_hot after; before: over 20, its time-out) | 4.9 | 15 (was 20) |
| the power-up and band-fail cases | 0.4 min | 0.6 | 5 (was 20) |

The bench's own time-out in signoff/pukar.toml ([[bench]] fit) is 120 minutes (was 60), set with
the other benches' (the README's CI section): the tt after-run took 36 wall minutes on this machine
under load, the ss_hot before-run about 61 CPU-minutes.

## Second cut: the ring's re-parses, the ring's .noise, the retime's edge (CI's time, F15)

**What was measured first** (2026-12-21, this machine, other members' runs beside it). The CI run of
87cce7e spent, at tt, 12.4 of its 29 ngspice CPU-minutes on the ring points and 5.8 on the ISF
transient. One ring deck of that run (ring_27_survey, six points) run alone with `rusage all` after
each transient, Sparse as the bench runs it: each point spent 1.5-2.3 s on `reset` (the netlist
parsed again: subckt and parameter expansion about 1.0 s, parsing about 0.6 s), 1.4-2.8 s on its
operating point (319-610 Newton iterations: the direct try fails after 100, dynamic gmin stepping
finds it) and 5-17 s on its transient (293-808 time points, bound by the 40 ps step): over the deck
parse 11 %, operating point 13 %, transient 76 %. A deck's points differ in band and VCTRL, which
are sources, and in vr0, the start of the `.ic`, which only a re-parse changes; a deck holds one
vr0 for each control voltage (the same for all its points at VC_MID). The ring's .noise deck read
a1's capacitance (an .ac and its operating point) 16 times for 8 cycle points; its 39 operating
points each went through gmin stepping. The retime's edge transient ran to 67 ns where its last
read crossing (DIVRT's second rise) is at 26.25 ns (tt, 27 C; 2836 of 7033 time points needed).

**Cut** (commit 43ff12a):
- Ring points that start from the same vr0 share one parse: the first of them sets band, VCTRL and
  vr0 by alterparam and reset as before; the next ones set the band and VCTRL sources by `alter`
  (a band bit at `@vdd[dc]`, the supply source's own value, or 0). A deck's first point is set in
  its `.param` line, on the parse the deck makes anyway (text as alterparam writes it). The points
  of a deck run grouped by vr0; their results are kept in the old order. At tt the 88 ring points
  took 6 re-parses in place of 88, over the same 1366.74 ns of transients.
- The ring's .noise takes a1 and vr at each cycle point together: 8 capacitance readings in place
  of 16 (31 operating points in place of 39); the same 23 noise runs.
- The retime's edge transient runs first to 1 ns + 1.75 divider periods (36 ns); when DIVRT's second
  rise is not in by 0.5 ns before its end, the 67 ns transient runs as before. In the fit bench's
  divider decks of the CI run of 87cce7e, that rise came 0.26-1.52 periods in at every corner and
  temperature that runs the retime (27 C and the corner's own): no corner needs the second run.

Each of these keeps the transient it replaces. Checked at the deck level, at tt:
- ring: fit_points.json of the two whole-bench runs below is the same file, byte for byte (every
  point's f, current, vr and bias current at -40, 27 and 125 C, the bands in use, pump, divider,
  filter), and every ta, tb, vr, ir and ib the decks printed is equal. Before the whole run, the 27 C
  ring part alone (a driver calling Bench.ring_at) gave the same 31 points, to the last bit.
- ring .noise: the 23 noise spectra (rn_27_*.raw) equal value for value, the 8 capacitances equal.
- retime: the short transient's 3782 time points before its last one equal the long one's point for
  point (its end point at 36 ns differs: there the short run stops); the .noise deck built from it,
  its holds and nodes, is the same text, and its 10 spectra the same files.

**Tried and not taken**
- `.option noopiter` (skip the direct Newton try that fails, 100 of the 319-610 iterations a point):
  at 125 C (ring_125_survey) gmin stepping then ended at another operating point where the direct
  try had failed too: ta moved 19 fs, tb 29 fs, vr 1.7 uV. Not taken.
- KLU in the ring decks: every ring value equal to Sparse's (the CI run's KLU header against a
  Sparse run here, -40 and 27 C). ring_27_mid0 (six points) took 35.2 CPU-seconds under KLU against
  38.7 and 39.6 under Sparse (runs one after another, under load), but the gap is in device
  evaluation (`rusage`'s load time), which the solver does not touch: the factor time fell by
  0.3 s, and each operating point took 415 Newton iterations in place of 319. A saving beyond the
  load's scatter was not shown. Not taken.
- The bits by `alter vb4 dc = 1.2`: ngspice's `alter` reads 1.2 one unit in the last place away
  from the netlist's parse of the same text (and 0.69, 0.78 V the same way; 0.42, 0.51, 0.60 V equal):
  the bits take `@vdd[dc]`, which is exact; VCTRL by `alter` may sit one unit in the last place
  (1e-16 V) from the re-parsed value: the figures above are equal.
- The fit bench's divider decks run to 1 ns + 3.3 periods; their third DIVRT rise came 1.26-3.02
  periods in over the corners (3.02 at ss_hot, -40 C): a short first run would run twice at ss_hot
  (-40, 27 C) and ff_cold (125 C), the slowest corner longer. Not done.
- The ISF transient: nothing in it is run twice, and its length is the kicks' windows; not changed.
- The first ring deck guesses 250 MHz and runs 45.3 ns where 29 ns were needed at tt (36.5 ns at
  ss_hot, 125 C): about 3 % of the ring points; left as it is.

**Runs** (`signoff sim signoff/pukar.toml fit --corner tt`, side by side on this machine, 18:28-19:00
UTC: before at 73da8a0 in a clone of this branch, after at 43ff12a in this worktree; the same
header and cells). ngspice CPU-minutes, the bench's own prints:

| part | before | after |
|---|---|---|
| ring points (`cpu_ring_min`) | 11.57 | 9.88 |
| pump, divider, filter | 2.80 | 2.80 |
| ISF transient (unchanged) | 5.82 | 6.19 |
| ring .noise | 1.32 | 1.09 |
| retime edge | 1.10 | 0.62 |
| the other noise decks | 0.90 | 0.89 |
| loops with the controller (`ramp_cpu_min`, unchanged) | 4.10 | 4.06 |
| the bench (`cpu_min` + `noise_cpu_min` + `ramp_cpu_min`) | 27.61 | 25.52 |
| wall minutes (command.log's times) | 30.1 | 27.0 |

The unchanged ISF deck cost 6 % more in the after-run: the load, which the two runs shared, moves
single parts by that much. The three changed parts went from 13.99 to 11.59 CPU-minutes
(-2.40, -17 %); the bench from 27.61 to 25.52 (-7.6 %; -8.9 % with the unchanged ISF at its
before-run cost).
Every line of command.log but the CPU lines is equal, 187 of 187: the fitted parameters, every
bw_off, pm_off, Kvco and pump line, the noise budget's figures (jitter_ps 4.7785 ps, jitter_gain_db
11.437 dB, L_ring, isf_*) and the loops with the controller's. Other corners were not run; the ring
and retime changes take the same path there (a retime whose edge came late would run its long
transient, as before). The spur bench measures its ring points through the same Bench.ring_points,
so its ring decks change the same way; it was not run here.
