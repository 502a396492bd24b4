# fit: the realignment measured once, lksense's bound, and the model run with both

The issue "The model fitted at every corner as the specification says, and the datasheet", part 1
(pending `noise_beta`, `model_ramp_params`; the design review, F9's first part, D3 and D7).

**What was missing.** The fit bench ran its noise budget, its loop with the controller and its
200 us ramp at beta = 0.6 (the row realign_beta's lower end) and lksense's +-150 ps (the
architecture's figure) at every corner, N = 8 only: neither was measured by the bench, and benches
share no results. beta and the replica offset were measured by the ring bench alone.

## What was built

- **The realignment moved** from bench/ring.sp into the fit bench (model/realign.py): the same
  fixture (bias cell's IB1, REF and WIN sources, pins loaded as in the ring bench, A3B and REFD
  17.7 fF, KLU, 1 TOhm shunts and spice3 gmin stepping), the same runs A, B and L and the same
  figures, now worked out in Python from the deck's printed times (`realign_figures`, tested in
  tests/test_realign.py). It runs at -40, 27 and 125 C at the fit bench's corner, at the band
  nearest 400 MHz at VC_MID among the fit bench's own ring points, starting from that point's vr
  and period. Run A runs 50.5 periods of the fit fixture's point in place of 48.5 of the ring
  bench's own (the fit fixture loads A3B and REFD less, so its ring runs slightly faster; the 48th
  crossing needs the margin). Each figure is printed once per temperature with the temperature as
  the line's condition; the rows realign_beta and replica_offset read `fit.beta` and
  `fit.offset_ps` (no `at`: one fit run a corner prints all three temperatures, 15 points in all).
- **The ring bench** keeps its tuning and drift parts. REF and WIN are plain 0 V sources; the drift
  part sets VCTRL to 0.5 VDD itself (the realignment part used to leave it there) and declares the
  names it keeps across runs.
- **The free period** (pending ring_free_period) is not moved: the realignment's free period is
  still taken from the three periods that hold the previous REF falling edge, as in the ring
  bench, so offset_ps, disturb_off_ps and disturb_on_ps carry the same contamination as before
  (docs/notes/ref-path-disturbance.md, section 1); beta does not.
- **lksense's bound** (model/realign.py, `lk_deck`): pfd, cp (the pump part's fixture, bias cell's
  IB2, VCTRL at VC_MID) and lksense on UP, DN and REFD, LK loaded with 5 fF. REFD and FB are ideal
  50 MHz edges; FB is placed at REFD + (REFD-to-UP less FB-to-DN, the pump part's at this
  temperature) + e, so that e is the PFD error as lksense and the model's lksense see it (DN rising
  less UP rising; positive: FB late). LK, which lksense moves on REFD's falling edge, is read at the
  next rising one. Three decks a temperature: the first tries 9 errors a side (20 to 420 ps, the
  ends included, so LK is seen high at 20 and low at 420), the next two 7 a side inside the bracket
  left; the bracket closes to (420 - 20)/8^3 = 0.78 ps and the bound is its middle
  (`lk_bracket`, which raises when LK is not monotonic in |e| or contradicts the bracket). Printed:
  lk_bound_late_ps, lk_bound_early_ps and lk_bound_ps (the narrower) per temperature, with the DN
  less UP that the deck read against the error placed (1-4 ps: the pfd's delays move with e).
- **The noise budget** takes beta measured at its own temperature (27 C and the corner's own);
  the sweep over 0.6-0.9 stays printed for comparison (jitter_beta_ps, jitter_beta_worst_ps; not
  judged). The periodic term's dt is still the pump's offset alone (F9's second part is not built).
- **The loop with the controller**: the oscillator's beta follows the temperature node
  (model/va/rpll_osc.va: beta (1 + tb1 dT + tb2 dT^2), the quadratic through the three measured;
  tb1 = tb2 = 0 leaves every other deck as it was), so the ramp runs beta at the temperature it is
  at. lksense's model has one threshold a side (t_lk_late, t_lk_early); the ramp takes each side's
  narrowest bound of the three temperatures (the side on which LK falls soonest), the 27 C power-up
  and band-fail cases the bounds at 27 C. The ramp runs at N = 7, 8 and 9: the wrapper
  (model/cosim/pukar_cosim.sv) writes CTRL = {NSEL, 001111} after CALCFG, while the sequencer still
  waits for the bias (no relock there), and the model's divider is a 4-bit count that wraps after
  state 6 + NSEL. Every ramp figure is printed with its N.

## Runs

All on this machine, 2026-12-23, one ngspice thread a deck. CPU-minutes are ngspice's, from the
fit bench's own prints (`cpu_min` + `noise_cpu_min` + `ramp_cpu_min`) or, for the ring bench, from
`/usr/bin/time` around `signoff sim` (user + system).

- Before, commit d9d2264 (a copy of the branch's start): `signoff sim signoff/pukar.toml fit --corner
  tt` (14.0 wall minutes, one core; 7.26 + 4.30 + 2.12 = 13.68 CPU-minutes) and `signoff sim
  signoff/pukar.toml ring --corner tt -j 3` (the three temperatures; 7.6 wall minutes, 1224.5 CPU-s
  = 20.4 CPU-minutes).
- After, the ring bench, commit 85b5820 (bench/ring.sp as committed here): `signoff sim
  signoff/pukar.toml ring --corner tt -j 2` (5.6 wall minutes, 569.1 CPU-s = 9.5 CPU-minutes).
  fmin, fmax, overlap and step equal the run before to every printed digit at all three
  temperatures; ring_drift 8.30761 % at -40 C against 8.30740 % (27 and 125 C equal), kvco_mhz_v at
  -40 C 138.49 against 138.58 MHz/V: the REF and WIN sources, now plain 0 V sources in place of a
  chain of zero-valued ones, move the -40 C solution in the fourth digit.
- After, the fit bench, commit 0dce10b: `signoff sim signoff/pukar.toml fit --corner
  tt,ss_hot,ff_cold,sf,fs -j 5` on five cores (30.2 wall minutes; 8138 CPU-s in all under `time`).
  An earlier run at tt alone (commit 85b5820, lksense's decks at 50 ps steps) gave the same figures
  but the -40 C early bound (117.27 against 118.05 ps, one step of the search) at 3.2 CPU-minutes
  more; lksense's decks now step 1 ns between edges.

### Figures of the five-corner run (commit 0dce10b)

| corner | beta -40 / 27 / 125 C | offset_ps -40 / 27 / 125 C | lk_bound late (ps) | lk_bound early (ps) |
|---|---|---|---|---|
| tt | 0.7630 / 0.7711 / 0.8039 | +23.86 / +11.30 / -9.93 | 137.58 / 157.11 / 183.67 | 118.05 / 139.14 / 167.27 |
| ss_hot | 0.6825 / 0.6825 / 0.6473 | +0.17 / -15.16 / -32.92 | 185.23 / 207.11 / 237.58 | 153.20 / 180.55 / 213.36 |
| ff_cold | 0.8495 / 0.8299 / 0.8454 | -32.37 / +3.16 / -6.22 | 109.45 / 123.52 / 147.73 | 96.95 / 115.70 / 140.70 |
| sf | 0.7763 / 0.7748 / 0.7935 | +23.58 / +23.14 / +0.16 | 141.48 / 161.80 / 187.58 | 126.64 / 147.73 / 174.30 |
| fs | 0.7498 / 0.7713 / 0.8032 | +21.77 / +4.53 / -19.35 | 135.23 / 153.98 / 182.89 | 113.36 / 135.23 / 163.36 |

realign_beta (0.6-0.9) and replica_offset (+-40 ps) are met at all 15 points (0.6473 at ss_hot
125 C the lowest beta, -32.92 ps there the offset farthest out). The ring bench's last figures at the
same points (README, signoff sim of 5afa619) were 0.646-0.846 and -33.1 to +23.7 ps; at tt the ring
bench before the move read beta 0.7664 / 0.7725 / 0.8034 and offset_ps +23.74 / +11.26 / -9.71
(the fit bench's start is its own ring point's vr and period, not the ring bench's sweep).
lksense's bound is 97-238 ps over the 15 points, the early side 7-32 ps narrower than the late one,
and moves +38 to +52 ps from -40 to 125 C (each side, each corner) (the architecture's +-150 ps holds at tt
27 C only: lksense's own note gave +140/-120 to +160/-140 at tt).

| corner | jitter_ps (27 C; own T) | periodic term (ps) | ramp N = 7 / 8 / 9: lol, slips | band steps | settle (us) | LK low, most (periods) | ramp's lksense late / early (ps) |
|---|---|---|---|---|---|---|---|
| tt | 4.06 | 0.63 | 0, 0 each | 1 / 2 / 2 | 0.70 / 0.68 / 0.66 | 18 / 32 / 17 | 137.58 / 118.05 |
| ss_hot | 5.64; 4.87 (125 C) | 2.42; 1.81 | 0, 0 each | 2 / 1 / 2 | 0.60 / 0.52 / 0.36 | 18 / 17 / 17 | 185.23 / 153.20 |
| ff_cold | 3.18; 2.98 (-40 C) | 1.03; 1.37 | 0, 0 each | 2 / 2 / 1 | 0.72 / 0.70 / 0.68 | 35 / 34 / 33 | 109.45 / 96.95 |
| sf | 3.51 | 1.05 | 0, 0 each | 2 / 2 / 2 | 0.70 / 0.68 / 0.66 | 18 / 18 / 17 | 141.48 / 126.64 |
| fs | 4.09 | 1.90 | 0, 0 each | 1 / 1 / 1 | 0.68 / 0.68 / 0.64 | 33 / 17 / 17 | 135.23 / 113.36 |

jitter_ps with the measured beta is 2.98-5.64 ps (4.21-6.14 ps with the worst beta of 0.6-0.9
before, the README's run of 41653ae's fit; that worst case is still printed, jitter_beta_worst_ps, 6.14 ps at ss_hot 27 C, unjudged);
realign_gain 12.63-14.20 dB. powerup_ok and bandfail_ok 1 at every corner; bw_off 1.61-2.63 MHz and
pm_off 58.69 deg worst, as before (the realignment plays no part in them).

### CPU

| | before (tt) | after (tt) |
|---|---|---|
| ring bench, three temperatures | 20.4 | 9.5 |
| fit bench | 13.7 | 24.9: ring points 4.5, realignment 7.3, lksense 3.5, pump/divider/filter 1.3, noise 4.2, loops with the controller 4.0 (the three ramps 3.6) |
| the two | 34.1 | 34.4 |

The realignment costs the fit bench 7.0-7.8 CPU-minutes a corner (three temperatures) against
10.9 that it saves the ring bench at tt; lksense's search 3.5 and the two more ramps about 2.5. At
tt the two benches together cost what they did (+0.3 CPU-minutes). The fit bench's runs at the five
corners took 24.8-29.6 CPU-minutes and 25.1-30.1 wall minutes with -j 5 on five cores; its time-out
(120 minutes) is over twice the longest.

## Not done here

- The free period is not moved (pending ring_free_period): moving it changes offset_ps at every
  point (docs/notes/ref-path-disturbance.md, section 1).
- The periodic term's dt is still the pump's offset alone; the replica offset r (offset_ps, now the
  fit bench's own) is printed but does not enter it (F9's second part), nor the harmonics.
- The ramp runs R1, C1, C2 and the pump's offset at 27 C, calibration off (no ofscal), and the
  controller clocked from REFD (pending model_ramp_params).
- bench/ring_ref_path.py edits the ring bench's old realignment part and is not ported to
  model/realign.py; model/spur.py keeps the ring bench's beta and r of 5afa619 as constants.
