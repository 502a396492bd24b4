# step agreement: the transistor loop against the model on +-40 ps reference steps (review D12)

Row `step_agreement` (figure loop.step_error_pct, at most 20 %, five corners). The loop bench
(model/run.py loop) now runs, after lock with realignment off: a +40 ps REF step and 20 periods
(GEAR high), RLG_EN and GEAR low as the controller moves them, 3 periods, and the 50-period record:
10 periods that no step disturbs, +40 ps and 20 periods, -40 ps and 20 periods. REF is one of three
copies of the same pulse train (0, 40, 80 ps late) passed by a B source whose selectors move a
quarter period before an edge, where all copies are low (no glitch). `locked` judges the PFD error
on the record's first 10 periods (judged_periods) and the windows and frequency on all 50.
model/step.py then measures the pump and filter in both gears and the divider (fit.Bench decks,
0.6 CPU-minutes at tt), fits the ring's line f(VCTRL) on the core's own acquisition, fits beta on the
record's windows, starts model/behav/step.sp from the core's state 36 periods before the first step
and runs the same sequence (2 CPU-seconds).

Lock time and budget: the sequence after lock is 76 periods (1.52 us), so lock with realignment
off must come by 1.18 us of the 2.7 us deck. tt locked at 1.109 us in this branch's run (1.069 us in
the CI run of 583e4f4 with the plain REF source: the three-copy source moves the transient's time
points); the margin at tt is 3.5 periods.

## Attempt 1: beta from the immediate pull at a1 (judge_loop's a1_shift against a1_pre_err)

Run: `signoff sim signoff/pukar.toml loop --corner tt --out build/signoff/step_tt`, on the branch's
working tree before 505cf5e (the same loop deck; model/step.py without span_fit), 2026-12-23, 40.0 CPU-minutes of ngspice,
whole core 2.598 us. locked 1, judged_periods 10, PFD error 30.9 ps mean, 34.0 ps max (56.2 ps over
the stepped periods), power 2.783 mW. Blocks: Icp 31.21 uA (341.6 uA GEAR high, UP/DN mismatch
20.3 % there), zero-charge PFD error -1.6 ps (-33.7 ps GEAR high), R1 17.80 kOhm (6.24 kOhm GEAR
high), C1 31.03 pF, C2 1.637 pF, retime 242.7 ps; ring 402.569 MHz at VC_MID, Kvco 111.1 MHz/V
(44 blocks, 49 kHz rms). beta from the immediate pull 0.976 (r 23.7 ps, 0.86 ps rms, pre -16.7 to
+39.1 ps). step_off_err_pct 19.37, step_on_up_err_pct 14.55, step_on_dn_err_pct 15.84:
step_error_pct 19.37 (met, narrowly).

Cause of the on-step misses: the window moves a1 by almost all of its error (0.98), but the ring's
other nodes take back about half of it within the next cycles; the first period after each on-step
keeps 43 % (+40 ps) and 29 % (-40 ps) of the step at the PFD, where the model with beta 0.98 keeps
none.

## Attempt 2: beta from the lasting pull (committed)

model/step.py's span_fit: at each window, the span of 8 a1 periods that ends 2 edges after the
window's own a1 edge holds that one window and starts and ends at the same place in the reference
period, so the ring's own pattern within a period (+-3 MHz from cycle to cycle at tt) cancels;
span = 8 P - beta (pre - r). tt: beta 0.509 (4.1 ps rms, 50 windows; spans ending 1..4 edges after
the window give 0.51-0.57). Re-run of the agreement on the same tt waveform
(`python3 model/step.py build/signoff/step_tt/spec/loop/tt --corner tt`): step_off_err_pct 19.37,
step_on_up_err_pct 9.03, step_on_dn_err_pct 14.97, step_error_pct 19.37. The plot
docs/plots/step_tt.png is that re-run's step.png (generator model/step.py).

## What is left: the step with realignment off

The off-step's 19.4 % is the transistor loop's own period-to-period scatter with realignment off,
which the model does not have: over the lock run the PFD error moves 10-13 ps rms from period to
period (DN against the ideal REF edge: 10.5 ps rms; UP against it: 3.4 ps), and with realignment on
it falls to a few ps. The ring's period within a reference period follows a pattern of about +-3 MHz
whose size changes with the ring's phase at the REF edge (the design review's F18: REF's path
disturbs the ring by tens of ps, depending on where the ring is); with realignment off that phase
wanders, with it on it is held. The transistor's response also answers the step one period later
than the model (-39.6, -38.2, +9.2 ps against the model's -40, -21, -7 ps). Removing REF's path into
the ring (F18, the spur issue's part 2) is the fix on the transistor side; the model is not given a
disturbance fitted to this run. At corners where F18's disturbance is larger (ss_hot: -37.6 ps per
REF edge in the ring bench) the off-step is expected to miss.

A five-corner run under signoff sim (started 11:48 UTC on 505cf5e) was stopped before its end and
gave no figures.

## The five corners (the clean-clone CI run of b1cd72d, 2026-12-23)

Failure: at ff_cold, fs and sf the loop locked with realignment off by 0.89 us, and the model's
start, STARTS = 36 periods before the first step, fell at 0.186 us, before the release (0.188 us):
the bench raised 'the model's start ... is before the acquisition' after printing the loop's
figures, exited 1, and the sign-off read no value at those corners (lock and step_agreement).
Fix (7a42848): the model starts at most STARTS and at least MIN_STARTS = 20 periods before the
first step, and no sooner than two periods after the release (33 periods at those three corners).
`python3 model/step.py` on the CI run's own loop folders (copies): ss_hot gave the CI run's figures
to every digit with the fix (lead 36), and:

| corner | lock off (us) | beta (span) | off | on +40 | on -40 | step_error_pct |
|---|---|---|---|---|---|---|
| tt | 1.109 | 0.509 | 19.37 | 9.03 | 14.97 | 19.37 (the CI run's own) |
| ff_cold | 0.889 | 0.786 | 18.25 | 11.44 | 13.96 | 18.25 (rerun) |
| fs | 0.889 | 0.663 | 23.57 | 12.71 | 19.10 | 23.57 (rerun) |
| sf | 0.889 | 0.526 | 60.99 | 15.75 | 7.44 | 60.99 (rerun) |
| ss_hot | 0.950 | 0.804 | 47.59 | 16.14 | 10.78 | 47.59 (the CI run's own) |

The row is missed at fs, sf and ss_hot, each on the step with realignment off (the steps with it on
are 7.4-19.1 %). That is the cause above: the transistor loop's period-to-period scatter with
realignment off, from REF's edge moving the ring through the injector's coupling across the open
switch (docs/notes/ref-path-disturbance.md), which the model does not carry. Two attempts are
recorded; the row is pending. The loop's transient grew to 2.38-2.60 us a corner and its ngspice
to 37.8-49.3 CPU-minutes a corner in that run (34.3-42.8 in the run of 583e4f4).


## Attempt 3 (2026-12-23): the model from its own rest, and a what-if with GEAR low before the off-step

What the waveforms show. At sf (the clean-clone CI run of b1cd72d) the off-step falls 18 ns after
the bench's lock test completes (lock 0.889 us, step 0.907 us) and the model starts 33 periods
before it, inside the acquisition, with 278 ps of phase error: the model's response then drifts by
-23 ps (sf) and -38 ps (ss_hot) over the 20 periods, its acquisition tail, not its step response. On
the transistor side, REFI stays on its grid within +-1 ps, but UP (the PFD's REF-side output, the
pump's input) moves +-6 ps from period to period with GEAR high and the FB side (DN) wanders about
+-12 ps over 6-8 periods: with GEAR high (9 x Icp, R1/3, review F12) each pump pulse moves the
ring's phase by a share of the error itself, and the transistor loop there does not settle to a
fixed point within the record.

3a. The model from its own rest (a variant of model/step.py run by hand on the CI run's five loop
folders, not committed): VCTRL and C1 at the voltage where the fitted ring line gives N fref, the
phase at the core's mean error over the five periods before the off-step, 20 periods before it.
step_off_err_pct: tt 18.78, ff_cold 21.27, fs 22.58, sf 28.20, ss_hot 46.52; the on-steps
9.05-16.53 %. The model's drift is gone (sf's off-step from 61.0 to 28.2 %), but the transistor's
own tail and scatter remain, and ff_cold moves from 18.25 to 21.27 %.

3b. What-if, GEAR low one CLKR period after lock, three periods before the off-step (a patched copy
of model/run.py in a scratch worktree, not the controller's sequence, which holds GEAR high in
STEP_WAIT; `signoff sim ... loop --corner sf` and `--corner ss_hot`, 2026-12-23, about 55 wall
minutes each beside other runs). Both locked (0.889 and 0.950 us), the on-steps 6.2-19.2 %; the
off-step 21.87 % at sf and 87.12 % at ss_hot with the committed start, 25.51 and 68.05 % with the
model from its rest. The transistor's period-to-period scatter at ss_hot falls (smooth from the
sixth period), but both loops are still settling from the gear's change: the core drifts +16 ps
over the 20 periods and the model +55 ps.

Conclusion. The off-step is taken in the acquisition's tail of both loops, one or two periods after
the bench's lock test. A comparison of step responses needs the step from rest: either more
whole-core transient before the off-step (10-20 periods, 0.2-0.4 us at each of five corners, which
the budget does not hold) or an acquisition that ends settled (the acquisition gear within the
bandwidth rows, review F12, in the issue on acquisition within the bandwidth rows). The committed
bench keeps attempt 2 (the model from the core's state): its worst is 60.99 % (sf) against 3a's
46.52 % (ss_hot), but it meets the row at two corners against 3a's one. Three attempts are recorded;
the row stays pending.

## The duty corrector's mend moved the figures (2026-12-24)

The clean-clone CI run of ed99341 (the loop bench unchanged; rlg_core as in dff4966; the corrector's
error amplifier degenerated and XRZ at about 78 kOhm for issue 31, docs/notes/dcc-slow-cold-ringing.md)
gave step_error_pct tt 18.586, ff_cold 15.354, fs 13.669, sf 42.539, ss_hot 71.352, against tt 19.37,
ff_cold 18.25, fs 23.57, sf 60.99, ss_hot 47.59 in the CI runs of b1cd72d and dff4966 (equal to every
digit in both). The loop bench's controller is a scripted source and its supply ideal; of the
changes since dff4966 only ip/dcc.spice lies on its path (dcc loads the ring's taps A2 and A2B, and
its threshold stage moves with vc), so the corrector's mend is taken as the cause; its mechanism was
not traced. The figure is met now at tt, ff_cold and fs and missed at sf and ss_hot; its worst rose
from 60.99 to 71.35 %. The row stays pending.
