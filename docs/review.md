# PUKAR review table

One row for each finding of the plan's design review (PUKAR plan: design review, D1 to D12) and of
its second review (cases from a second review of the plan). "Run" names the run that shows the
fix; "pending" rows name what is still to be built and stand in `signoff/pending` too. The figures
quoted come from the CI run recorded in the README's results table unless a row says otherwise.

## First review (D1 to D12)

| finding | fix in this build | run that covers it | state |
|---|---|---|---|
| D1 PFD and lock sense clocked from the realigned node | divider, retime flop and lksense take A3B, two stages ahead of a1; the reference reaches a1 through a two-stage replica (`ip/rlg_core.spice`, `ip/pukar_core.spice`) | `loop` bench prints `pfd_err_mean_ps` and `a1_pre_err_ps` over the judged periods (where it locks); the forced-offset check by hand, `bench/d1/run.sh` (a deliberate test bug on a copy: 9 fF on the PFD's reference path, the pump deck's zero-charge point moved +30.5 ps; the spur bench at ss_hot, 2026-12-23, on 4912bfd's bench): a1's pre-window error 17.8 to 37.4 ps, the spur at CLK_ADC -44.8 to -40.3 dBc against 20 log10(beta f0 dt) = -40.3 dBc at that a1 error (beta 0.646); both records unjudged, not settled (`docs/notes/d1-forced-offset.md`) | built; the forced offset gives the predicted spur within 0.1 dB, on an unsettled record |
| D2 window generator had no valid cycle marker | divider gives EOC, one ring period wide, from the falling CLK edge; wingen samples it (and RLG_EN) with A3B, two stages ahead of a1, is reset by REFI, and REFI pulls WIN low directly (review F6) | `wingen` bench on rlg_core itself (real taps, switches, injector), N = 7, 8, 9 at tt, ss_hot, ff_cold (rows `wingen_lead`, `wingen_close`, `wingen_reopen`) | built; figures in the README, misses in `signoff/pending` |
| D3 spur budget hid periodic jitter, beta unbounded | beta bounded to 0.6-0.9 by the row `realign_beta`, measured with REF running (review F4); the controller's offset calibration (EARLY to a 7-bit TRIM: a search, then background tracking with realignment on, one window withheld every K periods; `docs/notes/controller-trim-tracking.md`) is written; the fit bench's noise budget (`model/noise.py`) adds the periodic term from the pump's measured, untrimmed offset at the beta that the fit bench measures at the budget's temperature (`jitter_periodic_ps`, `spur_pred_dbc`); the ofscal cell is not built | `fit` bench (row `realign_beta`, 15 points: 0.647-0.850, the realignment moved from the ring bench, signoff sim at five corners of 0dce10b, 2026-12-23, jitter 5.64 ps worst; `docs/notes/fit-realignment.md`); logic bench (calibration); `fit` bench (jitter rows; CI run of 2026-12-21 on the extracted ring: periodic term 1.62 ps at tt, 6.28 ps at ss_hot 27 C, -39.05 dBc predicted from the pump's untrimmed offset; jitter 7.01 ps worst) | partly built; pending: ofscal, its trim code, the spur with calibration |
| D4 every drift band step raised loss of lock | LK-based loss of lock blanked after a drift band step for LOCKCFG.BLANK x 16 periods (4.8 us at reset, never over 5 us), slips armed; the band stepped with the loop closed, pump on in its gear, VCTRL not preset (a preset to VC_MID left up to 5 % open-loop: loss of lock cooling at ff, `docs/notes/loop-drift-step-preset.md`) (`rtl/ctrl_seq.sv`) | logic bench: a ramp with band steps both ways and LK low 75 periods in a step, no PRESET and the pump on through every step (no loss of lock, no slip), LK never back (loss of lock), a slip in the blanking (loss of lock); planted fault `blanking_never_ends` | built; the model ramp (fit bench: the behavioural loop with the controller through d_cosim, -40 to 125 C and 125 to -40 C, each in 200 us) gives no loss of lock and no slip at five corners (rows `ramp_lol`, `ramp_slips`, `ramp_band_steps`, `ramp_settle`, CI run); the transistor loop has no band step yet |
| D5 ramp lag and ring drift unbudgeted | vti's fixed current is 1.2 x IB plus a Vgs/R share that falls with temperature, so the drift with the bias cell's real current is 6-12 % (`docs/notes/rlg_core-drift-bias-cell.md`) | `ring` bench `drift_pct` (row `ring_drift`; the deck runs -40, 27, 125 C itself) | drift built; the model ramp meets its rows (CI run); the ramp lag alone is not separated from the pump offset (`signoff/pending`, review_D5) |
| D6 corners paired slow-hot and fast-cold only | ring rows at -40, 27, 125 C at all five corners (locked `at`); the fit bench measures ring (bias cell), pump, filter and delays at -40, 27, 125 C at every corner | `ring` bench, 15 points; `fit` bench, bandwidth and margin for every N and temperature | built |
| D7 injector fed from the ring's shared node | replica and injector run on `vrr`, a PMOS flipped-voltage follower of vr with 19.5 pF, biased from a quarter of the ring's reference current (`docs/notes/rlg_core-vrr-follower.md`) | the fit bench prints `disturb_off_ps`, `disturb_on_ps` and `beta` at every corner and -40/27/125 C, REF running (the ring bench's realignment part moved there, signoff sim at five corners of 0dce10b, 2026-12-23; `docs/notes/fit-realignment.md`) | built |
| D8 pump current scaled with N, loop-gain spread | Icp is one value for every N, set by 0.45 VDD across an rppd of 3 x R1 at R1's width, so Icp R1 tracks; R1, C1, C2 = 17.8 kOhm, 31 pF, 1.6 pF (`ip/lpf.spice`) | `fit` bench: Icp, Icp R1, bandwidth and margin for every N, temperature and band in use; pfdcp bench `icp_r1_v` | built; misses in `signoff/pending` |
| D9 band search could not resolve one band | fcnt counts A1 / 2 while GATE is high; the controller's search takes the nearer of its two bracketing bands with a one-count correction and flags a failure where the end band cannot reach the target inside vcwin's window (`rtl/ctrl_bsearch.sv`) | logic bench: targets on bands 0, 5, 15, 25, 31 with counts -1, 0, +1 and random +-1; beyond either bank end; planted fault `band_search_one_off`; the loop bench runs the same search on the transistor core (from timed A1 edges) | built; one count is 0.78 % at N = 8, not 0.4 % (`docs/notes/controller-count-resolution.md`); the model search at ss and ff is pending |
| D10 band bank range did not survive corners and extraction | bank sized for f(0)/f(31) >= 2.4 with a 20 fF wiring allowance on every ring and replica node; rlg_core is now drawn (`layout/rlg_core.tcl`) and the allowance is out of the schematic: every bench simulates the extracted netlist (ring nodes 20.5-40.6 fF of drawn wiring, `docs/notes/rlg_core-layout.md`) | `ring` bench on the extracted netlist, 15 points (signoff sim, 2026-12-21): fmin 320.2 MHz worst (at most 340), fmax 576.6 MHz worst (at least 460), overlap 4.67 %, step 4.55 % | built; the extracted ring's replica offset misses at three points (`docs/notes/rlg_core-extracted-offset.md`, pending) |
| issue 32: band steps over 5 % at the bank's fast end | every adjacent pair judged; three bank mends left out, the third for the loop's lock at sf (`docs/notes/rlg_core-band-step.md`) | `ring` bench, 15 points | unmet at ss_hot, 5.40 %; pending |
| D11 no simulation-time budget | one thread a run, `minutes` on every bench; the loop bench is one continuous transient of at most 2.5 us a corner (review F8) | CPU time per bench in the README, from the final CI run | built; the loop bench acquires within its budget at every corner with the acquisition gear (`docs/notes/loop-acquisition-gear.md`) |
| D12 phase step too large, spur window too early | the loop bench: after lock with realignment off a +40 ps reference step and 20 periods, then realignment on and a 50-period record holding a +40 ps and a -40 ps step, 20 periods each; `locked` judges the PFD error on the record's 10 periods that no step disturbs; the behavioural model (`model/step.py`, `model/behav/step.sp`) runs the same sequence from the blocks that the bench measures (pump and filter in both gears, the divider, the ring's line from the core's acquisition, beta from the lasting pull at the record's windows); 2.7 us at most (`docs/notes/step-agreement.md`). The spur bench (`model/spur.py`, 2.8 us from the realigned loop's rest) judges its settling on the filter's C1 node: its drift times tau in ps of PFD error, with the estimator's own noise at most half the tolerance (`docs/notes/spur-bench.md`, attempt 5) | loop bench at tt (signoff sim, 2026-12-23): step_error_pct 19.37 % (off 19.37, on +40 9.03, on -40 14.97), at five corners in the clean-clone CI run of b1cd72d 18.25-60.99 % (ff_cold, fs and sf's model part rerun on that run's folders after the fix of 7a42848), missed at fs, sf and ss_hot on the step with realignment off; attempt 3 (the model from its own rest on that run's folders, 18.78-46.52 %; a what-if with GEAR low before the off-step at sf and ss_hot, signoff sim 2026-12-23, 21.87 and 87.12 %) shows the off-step in both loops' acquisition tail; spur bench at ss_hot, four runs of attempt 5 (2026-12-23): locked, none shown settled (the closest 2.47 ps still to move against 2.00, the estimator's noise 1.79 ps against 1.00), -42.47 dBc unjudged | steps built; step_agreement and spur pending (`signoff/pending`) |

## Review of the drawn loop (F9 to F15)

F9 and F14 are the acquisition and calibration issues' later work and are not built here; F12's
acquisition gear is built and misses the realignment-off bandwidth rule (`signoff/pending`,
review_F12); F13 is built (its row below); F10 and F11 are built in part (their rows below; the rest in
`signoff/pending`).

| finding | fix in this build | run that covers it | state |
|---|---|---|---|
| F10 the offset calibration cannot reach the residual that the spur and jitter need | r removed by construction: the replica's r1/r1b carry a fixed MIM each (2.2 x 4.4 um to VDD, drawn over row 6's taps), the load that the drawn a1 line adds (`ip/rlg_core.spice`, `layout/rlg_core.tcl`); the controller's 7-bit search and background tracking are built and checked by the logic bench; the ofscal cell (trim, detector) is not built | ring bench at its 15 points on the extracted rlg_core, `signoff sim` (2026-12-22, with F11's loads): replica_offset -33.1 ps (ss_hot, 125 C) to +23.7 ps (tt, -40 C), realign_beta 0.646-0.846, every other ring row met (commit 5afa619) | r: met at all 15 points; ofscal and the settled spur: open (`signoff/pending`, review_F10) |
| F11 REFD is both the PFD's reference and the controller's clock | rlg_core's pin CLKR, its own inverter on the reference buffer's first node, ahead of the replica; pukar_core's port CLKR is the controller's clock clk_ref (`docs/controller.md`); REFD drives only the pfd and lksense, with a dummy inverter in the pfd so that REFD carries A3B's load (17.66 fF of charge an edge at tt); the ring bench loads A3B and REFD with 17.7 fF and CLKR with 20 fF; the loop and spur decks clock the controller from CLKR (`docs/notes/rlg_core-clkr.md`) | the loop bench at tt with 40 fF more on CLKR (`PUKAR_CLKR_EXTRA_FF=40 signoff sim ... loop --corner tt`, 2026-12-22): a1's pre-window error 8.35 ps against 9.33 ps without (0.98 ps, under the 2 ps asked); the loop locked at all five corners (`signoff sim`, the same day) | met (the run is not a CI row: it is one more whole loop) |
| F13 the pump bench can print a wrong figure that passes | `bench/pfdcp.sp`: two warm-up periods before the measured ones (the start-up charge, 119 fC in the ref flop's first period at ff, 1.26 V, 125 C, no longer reaches them) and a consistency check: the zero-charge point bracketed by +-50 ps, each small-offset slope within 0.5-1.5 of its large-offset current, mismatch within +-20 %, the second warm-up period within 40 ps of the measured zero-offset period; a run that fails it prints 9999 for spe_ps and spe_abs_ps, which fails every row (`docs/notes/pfdcp-bench-warm-up.md`). Project rows `static_phase_error_hot` (ff 1.26 V and fs at 125 C) and `static_phase_error_vctrl` (tt, VCTRL 0.3 and 0.7 VDD), 10 samples each; the planted fault `pfdcp_no_warm_up` (the deck without its warm-up) against `static_phase_error_hot_ff` (ff, 1.26 V, 125 C, samples 1-3: the three-sigma row's own runs, so the fault reruns three, not the first row's 20). The 0.7 VDD row missed on the first pass (42.4 +- 6.3 ps, worst 52.1): the pump's switch pairs pass their edge charge through the sources' drain nodes P and N (`bench/pfdcp_switch_charge.py`: 1.25 fC a period at 0.7 VDD with the sources off); each output switch is now half its off-path twin's width (`ip/cp.spice`, `docs/notes/pfdcp-three-sigma.md`, VCTRL 0.7 attempt 2) | the failing case on the bench: ff, 1.26 V, 125 C, 3 samples: 9999 in 2 of 3 without warm-up, 10.4-18.8 ps with it (Icp 37.0-37.7 uA, 6.7 before); `signoff sim` of 002000a: static_phase_error_vctrl 5.3 +- 7.2 ps at 0.3 VDD (worst 17.0), 1.2 +- 6.7 at 0.7 VDD (worst 11.2), static_phase_error_hot worst 21.2 ps; CI: see the README's results table | met |
| F15 the sign-off does not pass CI on a slower machine of this kind | the lock's rows in the order of their runs (copied unchanged); time-outs at least twice the slower machine's longest run (ring 40, fit 120, loop 170, spur 240, startup 8, wingen 12 minutes; the loop's and spur's pipes 165 and 230); since F19 the loop and the spur have 110 minutes, their pipes 105, within CI's own 120; `.ci/run` prints each bench's minutes (`.ci/bench_minutes.py`) and its CPU time; cuts that keep every printed figure: the fit bench's loops with the controller and ring points on one parse, the spur deck at 2.3 us from the realigned loop's rest, run B and the first operating point of the ring bench, wingen's tails, the wingen fault's row at one N, one start-up run fewer, KLU in four short decks, rlg_core's sign-off beside pukar's; the loop's RLG_EN at the controller's clock edge (`docs/notes/ci-time.md` and the bench notes it names) | clean-clone `.ci/run` of 7de5642 on this session's machine (2026-12-22, 17:50-18:50): 60.2 minutes and 416.5 CPU-minutes of user time, 473.2 run-minutes (loop 181.2, fit 77.9, ring 73.7, dcc 38.8, spur 37.7, startup 30.8), every run under half its time-out (the loop's longest 38.9 of 170 minutes); every loop corner locked; spec OPEN, every miss pending (README, CI time per bench). the final commit 8af5f75 the same way with nothing beside it: 51.8 minutes, 397.3 CPU-minutes. Before: the run of f75114d on the previous session's machine, 106.0 minutes and 816.3 CPU-minutes for nearly the same work | met on this session's machine: within F15's 75 minutes and 500 CPU-minutes; the margin is the machine's (the loop 28.3-32.5 CPU-minutes of ngspice a corner against 54.3-63.7 on the previous one), not a cut of the work, so on a machine of the previous session's speed the arithmetic of `docs/notes/ci-time.md` (The budget's arithmetic) still holds |

## Review of the calibration and the clock domain (F16 to F20)

F17 and F18 (ofscal's search with realignment on and its period detector) are the calibration issue's
work and stand in `signoff/pending` (ofscal, review_F10).

| finding | fix in this build | run that covers it | state |
|---|---|---|---|
| F16 RLG_EN withholds the window of the edge that changes it, not the next one | RLG_EN's flop on clk_ref's falling edge (`rtl/pukar_ctrl.sv`): it changes 10 ns from every window at every corner, so the window it withholds is that of the next reference edge, E1; ctrl_ofscal counts E1's vote (tag[2]; its header walks the edges); `docs/controller.md` and wingen's header say so. The logic bench's plant is clocked by CLKR and decides each window at A3B's rise from the core's delays: REF to A3B's rise 1.31 ns (1.16-1.47 ns, the ring bench's `refd_delay_ps`), REF to CLKR 0.143 ns (0.109-0.196 ns at 15 points, `bench/clkr_delay.sp` on the extracted rlg_core), RLG_EN's clock-to-Q 0.3 ns; a check that the period of every counted vote is the period whose window the plant withheld. The loop and spur benches move their behavioural RLG_EN 0.3 ns after CLKR's falling edge. The flow times the half-period path (`flow.rlg_en_setup_ns`) and fails unless one negative-edge flop drives RLG_EN (`docs/notes/controller-rlg-en-falling-edge.md`) | logic bench: 0 failures of 490 checks, also at both ends of each delay's range and with an 8 ns clock-to-Q; the RTL before the change fails 15 (every tracking vote on the wrong period); flow (`signoff sim`, 2026-12-23): RLG_EN's half-period path 7.162 ns of setup slack at the slow corner, 9.106 ns of hold at the fast one (7.284 and 9.087 ns with the routing settings of 92acdd8, clean-clone CI run of 583e4f4); loop at tt locked (`signoff sim` on the branch, 2026-12-22: judged PFD error 39.3 / 46.3 ps before the pump's changes) | built; the transistor-level check that the period with no WIN pulse is the period voted waits for ofscal (`signoff/pending`, review_F16) |
| F18 (its spur part) the detector nulls the wrong quantity; the other 50 MHz source | the spur bench prints CLK_ADC's per-edge pattern (each rising edge's mean deviation from a uniform grid) and the spur it predicts (`model/spur.py`, edge_pattern); REF's path into the ring traced with the ring bench's realignment part on copies of the extraction (`bench/ring_ref_path.py`): the injector's outputs ji and jib couple to na1, na1b and na4 across the open switch (22.85 fF drawn: the switch row's wiring and the transmission gates' interleaved strips); REF's rising edge moves a1 by -16.4 ps and its falling edge by +13.9 ps at ss_hot 27 C. Not removed: shielding the wiring leaves 5.6 ps of pattern (-43 dBc); coupling mirrored onto the complements (dummy off gates) leaves 1.0 ps (-58 dBc) but moves offset_ps by about +30 ps and slows the ring 1.3 %, a change of the drawn block left to the calibration issue (`docs/notes/ref-path-disturbance.md`) | spur bench at ss_hot (attempt 5, run D): pattern 14.6, 4.1, -0.7, 0.0, -0.4, -5.1, -6.4, -6.1 ps, -42.49 dBc; ring bench's realignment part at ss_hot 27 and 125 C and tt 27 C, 19 cases (2026-12-23): disturb_off_ps -37.6 ps as extracted, -1.7 ps with the injector's coupling taken away | traced; the removal pending with the calibration (ofscal, review_F10) |
| F19 F15 was met by the machine, not by the work | every time-out within CI's 120 minutes: loop and spur 110 minutes, their own pipes 105 (`signoff/pukar.toml`, `model/run.py`, `model/spur.py`), each over twice its longest run in the clean-clone CI runs of 7de5642 and 8af5f75; the flow's 40 minutes (over twice its 18.2 in the clean-clone CI run of 49fd3f9); `.ci/run` prints each bench's minutes | the README's CI table (the clean-clone CI run of 583e4f4, 2026-12-23: 74.2 minutes, 555.5 CPU-minutes, every run under half its time-out) | time-outs met; the budget of 60 minutes and 450 CPU-minutes not met (`signoff/pending`, ci_budget; `docs/notes/ci-time.md`, fourth round) |
| F20 the static phase error passes on its worst sample while its three-sigma spread does not | the locked rows `static_phase_error_3sigma` (15 points) and `duty_3sigma` copied unchanged. The spread split by device group with signoff's own runs (`bench/pfdcp_split.py`: each group's mismatch alone, every other device keeping its draw): at ss, 1.14 V, 27 C the PFD's flops and reset NAND made 14.3 ps of 20.3 ps rms, the A3B and REF clock paths 6.5 and 5.8, the pump's sources 5.1, its switches 4.0, the op-amps 0.1-0.8. The PFD's two flops, reset NAND and five drivers, the ref flop and the divider's retime flop are now the kit cells' devices at m = 4 (each device's mismatch halved; the input buffers unchanged, so REF's and A3B's loads stay equal, F11) (`ip/pfd.spice`, `ip/divider.spice`, `docs/notes/pfdcp-three-sigma.md`) | `signoff sim` of the pfdcp bench, 520 runs (002000a): static_phase_error_3sigma worst +40.2 ps (ss, 1.14 V, 27 C; +73.7 before), static_phase_error worst 22.9 ps; the split at that point after the change: flops and NAND 7.7 ps; CI: see the README's results table | met |

## Second review

| case | what was run | state |
|---|---|---|
| 1 Replica fed the ring's current but switching at 50 MHz does not have the ring's delay | held for the plan. The replica (two shaping stages and two ring stages, band-loaded like ring nodes) and the injector run from `vrr`, a follower of the ring's shared-node voltage (review F4) whose pass device's gate rides a fixed step above its loop node, so that vrr sits on vr at the fast, hot corner too (`docs/notes/rlg_core-vrr-follower.md`). The ring bench prints `offset_ps`, the error at which one window leaves a1's phase unchanged against the lock point, measured with REF running at 50 MHz (figures in the README) | row `replica_offset` (within the +-40 ps trim) at every corner and temperature; N = 7 and 9 are not run (the bench takes the band nearest 400 MHz) |

## Review of the first cut (F1 to F8)

| finding | fix in this build | run that covers it | state |
|---|---|---|---|
| F1 the ring latches in its even mode; nothing starts it from power-up | RST in rlg_core: two NMOS pull-downs hold a1 and a4 low (a1b high through stage 4); PD opens the whole vti, its VCTRL branch too (`ip/rlg_core.spice`, `docs/notes/rlg_core-power-up-latch.md`, `docs/notes/rlg_core-reset-strength.md`) | `startup` bench: VDD and the bias cell ramped from 0 V, no `.ic`, PD then RST released as the sequencer does, bands 16 and 31; rows `ring_startup`, `ring_start_time`, `ring_reset_holds`, `ring_reset_state`, `ring_pd_current` at every corner and -40/27/125 C, `ring_startup_mismatch` (10 samples at tt); planted fault `ring_reset_never_holds` | built; figures in the README's results table |
| F2 the ring rows and the band pick used an ideal 10 uA | the ring bench feeds rlg_core from the bias cell (IB1); vti mixes IB with a Vgs/R current so that the drift at fixed VCTRL and band is 6-12 % with the bias cell's real current (`docs/notes/rlg_core-drift-bias-cell.md`); the loop bench finds its band on the core itself | `ring` bench at 15 points, row `ring_drift` and the locked ring rows; `loop` bench's band search | built; misses in `signoff/pending` |
| F3 nothing drives VCSET | `vcbuf` (`ip/vcbuf.spice`): current-mirror OTA follower of VC_MID, fed by the bias cell's new IB5, on only while PRESET is high; vcwin keeps the string's own VCLO and VCHI | `vcbuf` bench (bias cell, vcbuf, real lpf, from VC_LO and from VC_HI): rows `vcbuf_settle`, `vcbuf_offset`, `vcbuf_offset_mismatch`, `vcbuf_off_current`; planted fault `vcbuf_tenth_current`; the loop bench presets through it | built |
| F4 the vrr regulator rang and was the largest device | vrr is a PMOS flipped-voltage follower of vr, its pass device's gate one fixed step (XMUP, XRS, XCS) above the loop node, 19.2 pF plus 0.5 pF (`docs/notes/rlg_core-vrr-follower.md`); the ring bench measures beta and `offset_ps` with REF running at 50 MHz after vrr has settled (`docs/notes/rlg_core-realign-with-ref.md`) | `ring` bench, rows `realign_beta` and `replica_offset` at 15 points | built; on the extracted netlist (signoff sim, 2026-12-21) beta 0.654-0.846 at the 15 points and the replica offset -58.3 to +3.3 ps, three points outside +-40 ps (pending, `docs/notes/rlg_core-extracted-offset.md`) |
| F5 `locked` could not fail on the cases it is meant to catch | the loop bench starts as the controller does: RST released, band searched on the core at VC_MID through vcbuf (five probes, the nearer of the pair that brackets the target), ALIGN for two periods, PRESET released at VC_MID with the pump on, the reference at a phase the bench does not choose, realignment on only after 32 periods within +-100 ps; `locked` needs that lock first, exactly one window in every judged period and the PFD error within +-100 ps over the last 50. An acquisition from an arbitrary phase, and then from the search's residual frequency error, does not fit the 2.5 us with the locked loop's pump (`docs/notes/loop-acquisition-time.md`): the product gains a phase-aligned start (`phalign`, the controller's ALIGN; `docs/notes/phalign-armed-window.md`) and an acquisition gear (the controller's GEAR: 9 x Icp and R1/3 until lock; `docs/notes/loop-acquisition-gear.md`) | `loop` bench at five corners (rows `lock`, `lock_tt`); pytest `tests/test_judge.py` (pump-off waveform held by injection, two windows in a period, realignment never on: each reads 0); logic bench checks ALIGN and GEAR at the pins; `make loop N=7` and `N=9` at tt (README) | built; locked at five corners and at N = 7 and 9 (README) |
| F6 the window opened at a1, not before it | wingen clocked from A3B (two stages ahead of a1) and closed by REFI in one stage; the tap buffers kept, REFI from its own faster tap `rlg_tapr` (`docs/notes/rlg_core-tap-speed.md`, `docs/notes/wingen-clocked-from-a3b.md`, `docs/notes/rlg_core-refi-tap.md`) | `wingen` bench on rlg_core itself (real taps, switches, injector), N = 7, 8, 9, rows `wingen_lead`, `wingen_close`, `wingen_reopen` at tt, ss_hot, ff_cold; planted fault `wingen_close_without_refi`; the loop bench prints `win_lead_core_ps` and `win_close_core_ps` | built; figures in the README |
| F7 the corrector did not hold while disabled | while EN is low, SENSE's filter is cut from RF and held at the VDD/2 reference, and the amplifier is parked (its output cut from vc, o1 and the output tied to the mirror node), so XCC keeps the integrator's charge (`ip/dcc.spice`, `docs/notes/dcc-hold-while-disabled.md`; pulling o1 to VDD, as the review proposed, left the duty at 47.3-47.8 % for 80 ns) | `dcc` bench: EN low 150 ns from the settled loop, duty printed 100, 200 and 300 ns after re-enable; row `duty_reenable` (300 ns, 25 samples x 5 corners); planted fault `dcc_amp_not_parked`, checked by hand on a patched copy and out of the sign-off for its cost (`signoff/pending`, dcc_fault_out) | built; the bench costs 2.1-2.7 times its former CPU time (`docs/notes/dcc-bench-reenable-cost.md`) |
| F8 the loop's simulation cost had no room | one continuous loop deck a corner (ngspice in pipe mode, stopped and resumed where the controller acts), at most 2.5 us of whole-core transient, ending 54 periods after realignment comes on (2.1-2.5 us); no piece simulated twice; faults aimed at short benches; the operating point at ss_hot found with the divider's own DC state (`docs/notes/loop-op-ss-hot.md`) | CPU-minutes per bench in the README, from the final CI run | built |
| Issue 31: the corrector's loop rang at ss, 1.14 V, -40 C | degenerated input pair, larger XRZ (`docs/notes/dcc-slow-cold-ringing.md`) | bench `dcc_settle`, rows `duty_settled`, `duty_settled_low_gain` (signoff sim, 2026-12-24) | met: 50.58 %, 50.08 % |
