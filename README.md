# PUKAR

PUKAR is a 400 MHz realigned phase-locked loop: the sampling clock of an 8-bit, 400 MS/s SAR ADC
on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C). Its oscillator is a four-stage
pseudo-differential current-fed ring with a 5-bit switched-capacitor band bank. Once every 20 ns
reference period, during a short window, a buffered copy of the 50 MHz reference is shorted onto
one ring node (a1); this removes the ring's accumulated phase error below the reference frequency.
N is 7, 8 or 9 (350, 400, 450 MHz). A duty-cycle corrector and an output buffer drive the ADC.

The limits are the PUKAR specification's (locked in `signoff/pukar.limits.toml`); the plan is the
PUKAR architecture, and the faults found in it are the design review's D1 to D12
(`docs/review.md` says which run covers each).

## Block diagram

```
REF ─► refbuf ─┬─ CLKR ─► controller's clock clk_ref (own inverter; review F11)
               └─ REFD ─┬────────────────────────────────────────► pfd (ref flop) ─┐
                        ├─► replica (2 ring stages on vrr) ─► injector ─► rlgsw ═► a1/a1b (while WIN)
                        └─► REFI (the injected edge, logic copy) ─► wingen (reset)   │
   vrr = follower of the ring's shared node vr (review D7, F4; second review, case 1)  │
ring: a1 → a2 → a3 → a4 → (crossed) → a1, all stages on vr fed by vti(VCTRL, IB)       │
      RST holds a1 low and a1b high, PD turns vti off (review F1)                       │
A3B ─► divider (3 × extended-range 2/3, N = 7/8/9) ─► DIVRT (retimed by A3B) ─► pfd ◄──┘
A3B ─► wingen (samples EOC, reset by REFI) ─► WIN (and RLG_EN)   (review D2, F6)
pfd ─UP/DN─► cp (30 uA; 9 x with GEAR) ─► lpf (R1 rppd, R1/3 with GEAR; C1, C2 cap_cmim; PRESET to VCSET) ─ VCTRL ─► vti
bias VCMID ─► vcbuf ─ VCSET (while PRESET; review F3)
ALIGN, EOC, REF ─► phalign ─► RST: the ring stopped at its end of count, restarted by REF (ALIGN: two periods)
VCTRL ─► vcwin (VC_LO / VC_HI)     UP/DN ─► lksense (LK, slips)     A1 ─► fcnt (/2, count)
A2/A2B ─► dcc (threshold-moved buffer, RC integrator, error amp) ─► outbuf ─► CLK_ADC (0.5 pF)
bias (constant-gm, start-up) ─► IB1..IB5, VCLO/VCMID/VCHI
controller (rtl/, clk_ref): PD, RST, ALIGN, band, PRESET, CPEN, GEAR, RLG_EN, GATE, OEN, NSEL; reads
   LK, slips, VC_HI/VC_LO, the count; register block (docs/controller.md)
```

Cells and ports: `docs/blocks.md`. One block a file under `ip/`; `ip/pukar_core.spice` wires them.

## Results

Every figure below is printed by a bench of `signoff/pukar.toml` (or `signoff/rlg_core.toml`).
rlg_core is drawn (`layout/rlg_core.tcl`, `make layout`: Magic with the kit's generators; DRC and LVS
clean in `signoff run signoff/rlg_core.toml`, 32,395 um2; `docs/plots/layout_rlg_core.png`,
`docs/notes/rlg_core-layout.md`), and every bench simulates its extracted netlist: Magic's
capacitance-only extraction through `signoff extract`, its 569 MOSFET fingers merged into 251
devices with the multiplier m (`layout/merge_fingers.py`; the same ring-bench figures to every
printed digit at tt, 27 C, in half the time). The other blocks are schematics.

Sources, in the table's third column: "CI run" is the whole of `.ci/run` on a clean clone with an
empty HOME, 2026-12-20, at commit 839ae7c (schematic rlg_core; 68.2 minutes; its one failure, the
vcbuf deck's lpf port, was fixed after it and the vcbuf bench met at five corners with `signoff sim`).
"extracted, signoff sim" is `signoff sim` on the extracted rlg_core, 2026-12-21: the ring bench at
all 15 points, the wingen and startup benches at all their points, the loop at tt (`make loop`).
"CI run of 2026-12-21" is the whole of `.ci/run` on a clean clone with an empty HOME at commit
1462f54, the extracted rlg_core in every bench (see the loop section for its one failure, fixed
after it). "schematic, signoff sim" marks runs on the schematic rlg_core on 2026-12-21 before the
layout was merged (the noise budget's method check, the spur bench's first runs). Rows not met or
not built stand in `signoff/pending`, with their reasons.

| row (limit) | figure | where (source) | state |
|---|---|---|---|
| lock: locks at every corner | 1 at tt, sf, fs, ff_cold, ss_hot on the extracted rlg_core, RLG_EN on CLKR's falling edge; after lock with realignment off a +40 ps reference step and 20 periods, then realignment on and a 50-period record holding a +40 and a -40 ps step: the PFD error judged on the record's 10 periods that no step disturbs, 30.9 / 33.2 / 29.0 / -9.4 / 7.2 ps mean and 34.0 / 45.8 / 33.5 / 18.3 / 12.5 ps peak (over the stepped periods at most 61.7 ps); lock with realignment off complete 1.11 / 0.89 / 0.89 / 0.89 / 0.95 us; 2.38-2.60 us of transient | loop bench, 5 corners (the clean-clone CI run of b1cd72d, 2026-12-23: printed at all five, but at ff_cold, fs and sf the bench then exited non-zero in its model part, so that run's sign-off read no value there; the cause, the model's start time, fixed in 7a42848 and checked on those runs' folders, not by a whole CI run) | met at tt and ss_hot in that run; the figures at the other three |
| lock_tt (project row) | 1 | loop bench, tt | met |
| power <= 12 mW (tt) | 2.78 mW over the judged periods (2.31-3.48 mW at the five corners) | loop bench, tt (the clean-clone CI run of b1cd72d, 2026-12-23) | met |
| ring_fmin <= 340 MHz | 320.2 MHz worst (ff_cold, -40 C) | ring bench, 5 corners x -40/27/125 C, bias cell (extracted, signoff sim) | met |
| ring_fmax >= 460 MHz | 576.6 MHz worst (ss_hot, 125 C) | ring bench, 15 points (extracted, signoff sim) | met |
| band_step <= 5 % | 4.55 % worst (ss_hot, -40 C) | ring bench, 15 points (extracted, signoff sim) | met |
| band_overlap >= 3 % | 4.67 % worst (ss_hot, 125 C) | ring bench, 15 points (extracted, signoff sim) | met |
| realign_beta 0.6-0.9 (D3, D7, F4) | 0.647 (ss_hot, 125 C) - 0.850 (ff_cold, -40 C), REF running | fit bench (the realignment moved there from the ring bench, `docs/notes/fit-realignment.md`), 15 points (signoff sim of the fit bench at five corners, 0dce10b, 2026-12-23) | met |
| replica_offset within +-40 ps (second review, case 1) | -32.9 ps (ss_hot, 125 C) to +23.9 ps (tt, -40 C), the replica's r1/r1b loaded as a1, clk_ref from CLKR, A3B and REFD at 17.7 fF | fit bench, 15 points (signoff sim of the fit bench at five corners, 0dce10b, 2026-12-23) | met (`docs/notes/rlg_core-extracted-offset.md`, attempt 2) |
| ring_drift 6-12 % (D5, F2; project row) | 7.64-9.39 % | ring bench, 15 points (extracted, signoff sim) | met |
| bw_off 0.8-3 MHz (model) | 1.61-2.63 MHz, N = 7, 8, 9 x -40/27/125 C, band in use | fit bench, 5 corners (signoff sim of the fit bench at five corners, 41653ae's fit, 2026-12-23) | met |
| pm_off >= 55 deg (model) | 58.7 deg worst (fs) | fit bench, 5 corners (signoff sim of the fit bench at five corners, 41653ae's fit, 2026-12-23) | met |
| ramp_lol = 0, ramp_slips = 0 (model with the controller) | 0 and 0 at every corner | fit bench: 200 us, -40 to 125 C, controller through d_cosim | met |
| ramp_band_steps >= 1 | 2 at every corner | fit bench | met |
| ramp_settle <= 5 us | 0.52-0.70 us | fit bench | met |
| model_powerup, model_bandfail (project rows) | 1 and 1 at every corner | fit bench: the same loop from power-up, and with a target beyond a bank end | met |
| static_phase_error <= 50 ps | 22.9 ps worst (sf) | pfdcp bench, 25 mismatch samples x 5 corners, two warm-up periods and the consistency check (F13) (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| static_phase_error_3sigma within +-50 ps (F20) | +40.2 ps worst (ss, 1.14 V, 27 C; mean + 3 sigma), -38.2 ps the lowest | pfdcp bench, 25 samples x 5 corners x -40/27/125 C (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| static_phase_error_hot <= 50 ps (F13; project row) | 21.2 ps worst (fs, 125 C) | pfdcp bench, ff 1.26 V and fs at 125 C, 10 samples each (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| static_phase_error_vctrl <= 50 ps (F13; project row) | 17.0 ps worst (tt, VCTRL 0.3 VDD) | pfdcp bench, VCTRL 0.3 and 0.7 VDD, 10 samples each (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| static_phase_error_hot_ff <= 50 ps (F13; project row, the planted fault pfdcp_no_warm_up's target) | 12.4 ps worst (sample 3) | pfdcp bench, ff 1.26 V at 125 C, samples 1-3 (the three-sigma row's own runs); with the fault's patch 9999 in all three (the clean-clone CI run of 583e4f4 (2026-12-23)) | met; the fault caught |
| duty 48.5-51.5 % | 49.69-50.30 % | dcc bench, 25 mismatch samples x 5 corners, 45 % input (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| duty_3sigma 48.5-51.5 % (F20) | 49.51 % lowest (ss_hot, mean - 3 sigma), 50.39 % highest | dcc bench, 25 samples x 5 corners (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| duty_reenable 48.5-51.5 %, 300 ns after re-enable (F7; project row) | 49.78-50.31 % | dcc bench, 25 samples x 5 corners | met |
| wingen_lead >= 150 ps (D2, F6) | 178.7 ps worst (ss_hot) | wingen bench on rlg_core, N = 7, 8, 9, tt/ss_hot/ff_cold (extracted, signoff sim) | met |
| wingen_close <= 300 ps (D2, F6) | 261.3 ps worst (tt); 251.8 at ff_cold | wingen bench (extracted, signoff sim) | met |
| wingen_reopen = 0 | 0 | wingen bench | met |
| ring_startup >= 90 % (F1; project row) | 98.98-101.41 % | startup bench, 15 points, power-up with the bias cell (extracted, signoff sim) | met |
| ring_startup_mismatch >= 90 % | 98.79-101.29 % | startup bench, tt, 10 samples (extracted, signoff sim) | met |
| ring_start_time <= 1 period | 0.34 periods worst | startup bench, 15 points (extracted, signoff sim) | met |
| ring_reset_holds = 0, ring_reset_state >= 60 % | 0; 92.2 % worst | startup bench, 15 points (extracted, signoff sim) | met |
| ring_pd_current <= 5 uA | 3.96 uA worst (ff_cold, 125 C) | startup bench, 15 points (extracted, signoff sim) | met |
| vcbuf rows (F3) | no value in the CI run (the deck's lpf port); met at five corners after the fix, above | vcbuf bench | met after the CI run |
| logic_bench 0 failures; logic_checks >= 343; lint 0; latches 0 | 0 of 490; 0; 0 (RLG_EN on clk_ref's falling edge; the plant's window from the core's delays and the voted-period check, F16) | logic bench (the clean-clone CI runs of ce80bc1 and 583e4f4 (2026-12-23), the same figures) | met |
| jitter <= 9 ps (model and noise budget) | 6.14 ps worst (ss_hot); 5.16 tt, 4.37 sf, 4.88 fs, 4.21 ff_cold (the worst over beta 0.6-0.9) | fit bench, 5 corners (signoff sim of the fit bench at five corners, 41653ae's fit, 2026-12-23) | met |
| realign_gain >= 4 dB (stretch) | 11.0 dB worst (ff_cold); 11.8 at tt | fit bench, 5 corners (signoff sim of the fit bench at five corners, 41653ae's fit, 2026-12-23) | met |
| jitter_stretch <= 7 ps (stretch) | 6.14 ps worst (ss_hot 27 C): its periodic term, from the pump's untrimmed offset, 2.13 ps (6.28 in the CI run of 2026-12-21, before the pfd's m = 4 flops and the balanced switches) | fit bench, 5 corners (signoff sim of the fit bench at five corners, 41653ae's fit, 2026-12-23) | met |
| spur <= -35 dBc (ss_hot) | not judged: no record could be shown settled. The settling check reads the filter's C1 node (its drift times tau, in ps of PFD error) and needs its own noise at most half the 2.00 ps tolerance; the closest of attempt 5's four runs (run D, preset at the rest that four records show): locked, 2.47 ps still to move, the estimator's noise 1.79 ps, the unjudged record -42.47 dBc at CLK_ADC, its per-edge pattern 14.6, 4.1, -0.7, 0.0, -0.4, -5.1, -6.4, -6.1 ps (-42.49 dBc) | spur bench, extracted rlg_core, 2.8 us from the realigned loop's rest (signoff sim at ss_hot, 2026-12-23, `docs/notes/spur-bench.md`, attempt 5) | pending: with 100 periods and this PFD error's scatter the drift's standard error alone is 1.4-1.8 ps |
| rlg_core area <= 30,000 um2 (`signoff/rlg_core.toml`, the layout issue's 0.03 mm2) | 32,395 um2 (207.9 x 155.8 um) | signoff run signoff/rlg_core.toml | missed; pending |
| rlg_core runs (`signoff/rlg_core.toml`) | 383.3 MHz at tt, 307.2 at ss_hot, 474.9 at ff_cold (mid band, VCTRL 0.5 vdd, from RST) | run bench on the drawn rlg_core | met |
| flow_setup >= 0; flow_hold >= 0; flow_drc = 0; flow_equiv = 0 and flow_lvs = 0 (project rows) | 0.930 ns (slow Liberty corner); 0.102 ns (fast); 0; 0; 0; core 84,943 um2, 2,444 cells; RLG_EN's half-period path 7.284 ns of setup, 9.087 ns of hold; density_errors 8 (not judged, `signoff/pending`) | flow bench, `flow/run.sh` (the clean-clone CI run of 583e4f4 (2026-12-23): 9.0 minutes; 1.293 ns, 2,425 cells and 18.2 minutes in that of 49fd3f9, before the routing settings of 92acdd8, `docs/notes/flow.md`) | met |
| step_agreement <= 20 % (model against transistors on a phase step) | 19.37 % tt, 18.25 ff_cold, 23.57 fs, 60.99 sf, 47.59 ss_hot: the worst of three steps, each the rms difference of the PFD-error responses over the 20 periods after the step as a share of 40 ps; the +40 ps step with realignment off is the worst at every corner (tt: off 19.37, on +40 9.03, on -40 14.97); `docs/plots/step_tt.png` | loop bench, 5 corners (the clean-clone CI run of b1cd72d, 2026-12-23; at ff_cold, fs and sf the model part, which stopped there on its start time, rerun on the same runs' folders with the fixed `model/step.py` of 7a42848) | missed at fs, sf, ss_hot; pending after three attempts (`docs/notes/step-agreement.md`; attempt 3: the model from its own rest, 18.78-46.52 %, and a what-if with GEAR low before the off-step) |

In the CI run of 2026-12-21 (extracted rlg_core) band_search_one_off, blanking_never_ends,
vcbuf_tenth_current and wingen_close_without_refi were caught; ring_reset_never_holds gave no value:
its patch changes the schematic's reset gates alone, and signoff refuses the drawn layout's extraction
against the patched schematic (`signoff/pending` until the patch changes the layout script too).
Planted faults in the CI run of 2026-12-20: ring_reset_never_holds, band_search_one_off, blanking_never_ends and
wingen_close_without_refi caught (the last again on the extracted rlg_core, a patched copy with
`signoff sim` at ff_cold, 2026-12-21: 339.9 ps against 300); vcbuf_tenth_current could catch nothing there (its row gave no
value on the clean copy) and is caught on a patched copy after the fix (above). dcc_amp_not_parked
is out of the sign-off for its cost (`signoff/pending`).

The loop bench starts the core as the controller does (review F5): ring held by RST at the
operating point, released; band search on the core at VC_MID through vcbuf (five probes; the
steps, frequencies and counts are printed); ALIGN for two periods (the ring stopped at its end of
count and restarted by the reference, `phalign`); PRESET released, pump on in its acquisition gear
(GEAR: 9 x Icp and R1/3, `docs/notes/loop-acquisition-gear.md`), reference at a phase the bench does
not choose; realignment on, and GEAR off, only after 32 periods within +-100 ps; the last 50 periods
judged. CI run, five corners:

| corner | band | first PFD error | lock with realignment off complete | judged PFD error mean / peak | window lead on a1 / close after it (core) | power |
|---|---|---|---|---|---|---|
| tt | 14 | +937 ps | 1.01 us | 21.7 / 32.5 ps | 330 / 192 ps | 2.75 mW |
| sf | 15 | +373 ps | 0.91 us | 16.9 / 24.8 ps | 328 / 197 ps | 2.83 mW |
| fs | 13 | +1183 ps | 1.17 us | 22.2 / 31.0 ps | 341 / 183 ps | 2.69 mW |
| ff_cold | 23 | +268 ps | 0.89 us | -3.2 / 16.0 ps | 351 / 191 ps | 3.34 mW |
| ss_hot | 7 | +919 ps | 0.91 us | 39.5 / 51.9 ps | 303 / 202 ps | 2.25 mW |

On the extracted rlg_core at tt (`make loop`, 2026-12-21): band 14, first PFD error -200 ps, lock
with realignment off complete at 1.03 us, judged PFD error 34.4 / 43.9 ps (mean / peak; the replica's
offset on the extracted ring, above), window lead on a1 324 ps and close after it 207 ps, 2.70 mW.

The CI run of 2026-12-21 (commit 1462f54, extracted rlg_core) locked at tt, sf, fs and ff_cold (lock
with realignment off complete at 1.03, 1.35, 0.89 and 1.01 us; judged PFD error 34.4, 38.8, 33.7 and
0.0 ps mean) and not at ss_hot: the loop bench's band search took the nearer of its last two probes
(band 7, 2.9 % fast) where the controller takes the nearer of the two that bracket the target (band
8, 1.4 % slow), and lock with realignment off was still 0.1 us from complete when the deck's time for
it ran out. Fixed after that run (`model/run.py`, search_band); `signoff sim` of the loop at ss_hot
with the fix: band 8, locked, lock with realignment off complete at 1.11 us, judged PFD error 25.7 /
36.8 ps, 2.28 mW. The fix also changes the band at sf (16 for 15) and ff_cold (24 for 23), where the
bracketing band is nearer; those two corners were not rerun.

The clean-clone `.ci/run` of commit 14fff4e (2026-12-21, extracted rlg_core, Sparse; RLG_EN and
GEAR at the controller's clock edge after the 32nd in-bound period) locked at all five corners:
band 14 / 16 / 13 / 24 / 8 at tt / sf / fs / ff_cold / ss_hot, lock with realignment off complete
at 1.03 / 0.91 / 0.89 / 0.89 / 1.11 us and RLG_EN at 1.05 / 0.93 / 0.91 / 0.91 / 1.13 us, judged
PFD error 34.8 / 50.8 / 33.3 / -2.2 / 27.4 ps mean and 44.7 / 66.1 / 46.6 / 21.2 / 36.6 ps peak,
window lead on a1 322 / 319 / 328 / 344 / 286 ps and close after it 207 / 216 / 195 / 189 / 194 ps,
2.69 / 2.81 / 2.65 / 3.34 / 2.28 mW. (The CI run
of 87cce7e, KLU then in the loop deck and RLG_EN at the bench's 100 ns look: 33.7 / 50.7 / 32.3 /
-0.8 / 26.8 ps mean, 2.70 / 2.81 / 2.65 / 3.33 / 2.28 mW.)

With clk_ref from CLKR, REFD loaded as A3B and the replica's r1 load (review F10, F11; `signoff sim`
of the loop at the five corners on the extracted rlg_core, commit b5ac7d4, 2026-12-22): locked at all
five; band 14 / 16 / 13 / 24 / 8 at tt / sf / fs / ff_cold / ss_hot, lock with realignment off
complete at 1.03 / 0.91 / 0.89 / 0.89 / 1.11 us, judged PFD error 40.4 / 54.6 / 38.7 / 4.3 / 25.6 ps
mean and 53.2 / 70.0 / 46.5 / 16.9 / 31.7 ps peak, a1's pre-window error 9.33 / 5.97 / 7.54 / 39.07 /
43.69 ps, 2.69 / 2.82 / 2.65 / 3.35 / 2.28 mW. The design review's F11 run, the same at tt with 40 fF
more on CLKR (`PUKAR_CLKR_EXTRA_FF=40`): locked, a1's pre-window error 8.35 ps (0.98 ps from the run
without; at most 2 ps asked), lock with realignment off complete two reference periods later (the
controller's edges move with CLKR's). `docs/notes/rlg_core-clkr.md`.

The design review D1's check, run by hand (not a CI row): `bash bench/d1/run.sh` runs the spur bench at
ss_hot on a copy of the tree with a deliberate test bug, 9 fF on the PFD's reference path
(`bench/d1/pfd_forced_offset.patch`), which moved the pump deck's zero-charge point by +30.5 ps
(2026-12-23, the spur bench of 4912bfd, 33.1 CPU-minutes). a1's pre-window error went from 17.8 ps
(the clean-clone CI run of 583e4f4) to 37.4 ps, and the spur at CLK_ADC from -44.8 to -40.3 dBc;
20 log10(beta f0 dt) at that a1 error gives -40.3 dBc (beta 0.646), and -42.1 dBc for the forced
30.5 ps alone. Neither record settled (19.5 ps still to move with the patch), so both spurs are
unjudged records (`docs/notes/d1-forced-offset.md`).

N = 7 and 9 at tt (`make loop N=7`, `make loop N=9`, working trees of 2026-12-20 with the build
before rlg_core's last vrr and REFI-tap edits): locked, band 19 and 10, lock with realignment off
complete at 0.91 and 0.99 us, judged PFD error 14.0 / 23.3 ps and 13.1 / 23.6 ps (mean / peak),
2.69 and 2.78 mW (`docs/plots/lock_tt_n7.png`, `lock_tt_n9.png`).

Plots: `docs/plots/lock_tt.png` (the loop at tt, N = 8, on the extracted rlg_core: VCTRL, PFD
error, WIN, RLG_EN and GEAR; `make loop`, 2026-12-21: band 14, locked, 34.4 ps mean, 2.70 mW, 49.2
CPU-minutes of ngspice), `docs/plots/lock_tt_n7.png`, `lock_tt_n9.png` (above, schematic rlg_core),
`docs/plots/layout_rlg_core.png` (the drawn rlg_core, `make layout-plot`),
`docs/plots/phase_noise_tt.png` (phase noise by source with realignment on and off; the fit bench's
noise budget at tt, schematic rlg_core, signoff sim of 2026-12-21), `docs/plots/spur_ss_hot.png`
(the spur bench's record at ss_hot from the realigned loop's rest, locked and not settled: VCTRL,
PFD error and the folded timing error at CLK_ADC; extracted rlg_core, signoff sim of 2026-12-23, run D of attempt 5),
`docs/plots/step_tt.png` (the loop bench's three +-40 ps reference steps at tt, transistors and model;
`python3 model/step.py` on the loop bench's tt run folder, signoff sim of 2026-12-23),
`docs/plots/ref_path_ss_hot_27.png` (a1's periods around REF's edges with the window low at ss_hot,
27 C, as extracted and with each path taken away; `bench/ring_ref_path.py --plot`, 2026-12-23), `docs/plots/ramp_tt.png` (the fit bench's ramp at tt:
temperature, band, VCTRL, PFD error; `signoff sim` of 2026-12-20), `docs/plots/tuning_tt.png`
(tuning curves from an earlier CI run's ring bench at tt, 27 C, drawn by `model/plot_tuning.py`).

The noise budget's method, checked once at tt (`python3 model/noise_check.py` on the fit bench's tt
run folder, schematic rlg_core, 2026-12-21): a transient of the free-running ring with seeded
trrandom current sources on its eight nodes, sized from .noise, gave 0.528 ps of period jitter over
121 periods; the impulse-sensitivity method predicts 0.536 ps for the same sources (ratio 0.986,
+-6.4 % statistical).


## Commands

Two commands do all on a fresh machine (Debian, with the tools below):

    make loop    # the main job: the transistor loop at tt, writes docs/plots/lock_tt.png
    make test    # the tests: pytest on the model, then the whole sign-off (signoff run)

`make loop` passes only when the run printed `locked = 1` (signoff sim's own exit status is
non-zero while a loop row, step_agreement, is still pending). `make loop N=7` and `make loop N=9`
run the loop at 350 and 450 MHz (plots `lock_tt_n7.png`, `lock_tt_n9.png`); `make logic` runs the
controller's lint, synthesis and self-checking bench; `make flow` runs the controller's OpenROAD flow
and its checks (`flow/run.sh`, as the sign-off's bench `flow` runs it; results under `build/flow`) and
`make flow-plot` draws `docs/plots/flow_pukar_ctrl.png` from its GDS.

Tools the project needs: `ngspice` (45), `openvaf`, Magic and KLayout (rlg_core's layout, `make layout`), Python 3.11 (the Makefile makes a venv with
numpy, scipy, control, matplotlib and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5,
Icarus Verilog and a Yosys with `read_slang` built in (the logic bench), g++ (the fit bench builds
the controller for ngspice's d_cosim with `ngspice vlnggen`), OpenROAD flow scripts (`$FLOW_HOME`,
with OpenROAD), yosys-abc and KLayout with the kit's DRC and LVS decks (the flow bench), and
**`signoff`**, the project's sign-off command (`signoff run signoff/pukar.toml`). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

Other entry points: `signoff sim signoff/pukar.toml BENCH --corner tt` runs one bench
(ring, pfdcp, dcc, wingen, startup, vcbuf, fit, loop, spur, logic, flow) at one corner; `make layout` draws rlg_core
(`build/rlg_core.gds`) and writes the netlist that the benches simulate (`build/extracted/rlg_core_sim.spice`); `python3 model/behav.py beta` prints the behavioural
oscillator's realigning factor against the injected edge's error; `python3 model/rpll.py` prints the linear model's figures.
The behavioural loops are the fit bench's (model/behav/ctrl_loop.sp, with the controller) and the loop bench's step
agreement (model/behav/step.sp); the older stand-alone loop (model/behav/loop.sp), whose window was clocked from a4 and
which had no phase-aligned start or gear, is removed.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the leaf cells, hand-written SPICE, and `pukar_core.spice` |
| `bench/` | ngspice decks: ring, pfdcp, dcc, wingen, startup, vcbuf, rlg_core_run (the drawn block's own row) |
| `layout/` | `rlg_core.tcl` (Magic, the kit's device generators), `extblock.py` (EXTBlock over the rppd bodies), `merge_fingers.py` (the simulated netlist's fingers merged), `plot_layout.py` |
| `model/` | `rpll.py` (linear RPLL model, band pick), `va/` and `behav/` (behavioural loop; `behav/ctrl_loop.sp` with the controller), `cosim/` (the controller's wrapper for ngspice's d_cosim), `run.py` (the loop, fit and spur benches), `fit.py` (the fit bench), `noise.py` (its noise budget; `noise_check.py` the method's check), `spur.py` (the spur bench), `acquire.py` (acquisition time, with and without the gear) |
| `flow/` | the controller's OpenROAD flow (`config.mk`, `constraint.sdc`) and its checks (`run.sh`: routed timing at the slow and fast Liberty corners, the kit's KLayout DRC and LVS decks, equivalence of the routed netlist with the RTL; `docs/notes/flow.md`) |
| `rtl/`, `tb/` | the controller in SystemVerilog (register map: `docs/controller.md`), its behavioural plant, self-checking bench and `run_logic.sh` (the logic bench) |
| `tests/faults/` | planted faults: patches that signoff applies to a copy (each says so in its first lines) |
| `signoff/` | `pukar.toml`, the locked `pukar.limits.toml`, `rlg_core.toml` (the drawn block alone), `pending` |
| `docs/` | blocks, review table, notes of design failures, plots |
| `tests/` | pytest |

## CI time per bench

The latest clean-clone CI run, of b1cd72d (2026-12-23, the loop's steps and the spur's 2.8 us), took
about 92 minutes and 680 CPU-minutes (693.9 run-minutes: loop 230.0, its longest run 51.6 at ff_cold;
ring 118.3; pfdcp 99.8; fit 70.6; startup 47.0; dcc 45.2; spur 44.4; flow 15.1; wingen 9.1; vcbuf
5.0; faults 3.0) and ended SIGNOFF FAIL on the lock row: the loop bench's model part stopped at
ff_cold, fs and sf, fixed in 7a42848 (the whole of CI not rerun on it). Every run stayed under half
its time-out. The unchanged benches ran up to 1.9 times slower than in the run of 583e4f4 below, on
the same machine (`docs/notes/ci-time.md`, fifth round). The table below is that earlier run's.

The clean-clone `.ci/run` of 583e4f4 (2026-12-23, 06:43:24-07:57:36, this session's machine, 8
cores, nothing beside it, an empty HOME) passed: EXIT 0, pukar's sign-off OPEN (the spec group 51 of
53 items in 4380 s, the misses spur and step_agreement, both pending; the faults 5 of 6 in 45 s,
ring_reset_never_holds pending), rlg_core's OPEN on its area. It took 74.2 minutes of wall time and
555.5 CPU-minutes of user time (2.6 of system), 564.9 run-minutes: over the issue's 60 minutes and
450 CPU-minutes (`signoff/pending`, ci_budget). Every run stayed under half its time-out (the loop's
longest 43.5 of 110 minutes). The machine ran the same simulations slower than in the morning's run
of 49fd3f9: the loop bench's ngspice took 34.3-42.8 CPU-minutes a corner against 27.8-35.0 there,
for the same figures to every printed digit. Wall minutes of its runs, as `.ci/run` printed them
(`.ci/bench_minutes.py`):

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop (1.98-2.16 us of whole-core transient a corner) | 5 | 198.4 | 43.5 (ff_cold) |
| ring (15 points) | 15 | 84.4 | 7.3 (tt, -40 C) |
| fit | 5 | 84.0 | 22.1 (ss_hot) |
| pfdcp (the two static-error rows, 15 points of the three-sigma row, F13's rows) | 520 | 77.0 | 0.2 |
| spur | 1 | 41.4 | 41.4 |
| dcc | 125 | 29.5 | 0.3 |
| startup | 25 | 25.1 | 1.1 |
| flow | 1 | 9.0 | 9.0 |
| wingen | 4 | 5.3 | 2.0 |
| vcbuf | 80 | 3.6 | 0.1 |
| rlg_core's own run bench | 3 | 2.4 | 0.9 |
| planted faults (the groups under pukar/faults as printed; pfdcp_no_warm_up's 3 runs 0.5 of them) | 17 | 4.4 | 0.7 |
| logic | 1 | 0.4 | 0.4 |
| all | 802 | 564.9 | |

The same day's other clean-clone runs (`docs/notes/ci-time.md`, fourth round): ce80bc1, 59.8
minutes and 419.3 CPU-minutes with the fit bench stopped at its pump deck at four corners (fixed in
41653ae); 49fd3f9, 70.3 minutes and 496.5 CPU-minutes in CI at the previous stop (exit 2; the part of
its output that was kept ends after the sign-off, without the failing item) and 82.9 minutes and
548.6 CPU-minutes here in the morning (SIGNOFF FAIL on the spur bench's unsettled record: the row was
not pending then; it is again). The same benches cost up to 60 % more from one of these runs
to another (startup 24.7 to 40.3 run-minutes, the loop 144.7 to 198.4), so this machine's figures
say little about a machine of 8af5f75's speed. signoff hands out the runs in the order in which the
benches' figures first appear among the rows (the locked file's first), so the flow starts after
all pump and dcc runs; its routing now takes about a third of the time (92acdd8).

The runs before this session's work follow.

The whole of `.ci/run` on a clean clone beside the shared documents, with an empty HOME, at commit
7de5642 (2026-12-22, 17:50:40-18:50:51, this session's machine, 8 cores; a helper's small
simulations, at most three at a time, ran beside it for its first 34 minutes) took 60.2 minutes and
416.5 CPU-minutes of user time (3.2 of system), within F15's 75 minutes and 500 CPU-minutes: the
sign-off's spec group ended OPEN (41 of 46 items passed; the misses spur, step_agreement and the
three flow rows, every one on the pending list) after 3525 s, the planted faults OPEN after 54 s more
(4 of 5 caught; ring_reset_never_holds pending), rlg_core's sign-off (beside pukar's) OPEN on its area
row. Every loop corner locked, with every loop figure equal to the `signoff sim` runs of the same
design (README, loop section). Every run stayed under half its time-out (the loop's longest 38.9 of
170 minutes). Wall minutes of that run's runs (eight side by side), as `.ci/run` printed them
(`.ci/bench_minutes.py`, which judges nothing):

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop (1.99-2.21 us of whole-core transient a corner) | 5 | 181.2 | 38.9 (ff_cold) |
| fit (the measurements, noise budget and the three loops with the controller) | 5 | 77.9 | 20.6 (ss_hot) |
| ring (15 points) | 15 | 73.7 | 5.5 (sf, -40 C) |
| dcc | 125 | 38.8 | 0.4 |
| spur (2.3 us from the realigned loop's rest, ss_hot) | 1 | 37.7 | 37.7 |
| startup | 25 | 30.8 | 1.4 |
| pfdcp | 125 | 12.7 | 0.2 |
| wingen (three corners, and ff_cold for N = 7 alone: the planted fault's row) | 4 | 6.5 | 2.3 |
| vcbuf | 80 | 4.7 | 0.1 |
| rlg_core's own run bench (`signoff/rlg_core.toml`) | 3 | 4.6 | 1.6 |
| planted faults (the wingen fault's run 0.8 of them) | 5 | 2.0 | 0.8 |
| logic (7-bit trim and tracking: 486 checks) | 1 | 0.5 | 0.5 |
| all | 402 | 473.2 | |

The final commit of the same session, 8af5f75 (the run above's build with the ofscal cell's files
on main, not wired, and documents), ran `.ci/run` the same way with nothing beside it (2026-12-22,
19:12-20:04): 51.8 minutes, 397.3 CPU-minutes of user time (3.1 of system), 404.8 run-minutes (loop
148.2, its longest 32.9; ring 74.6, fit 65.1, dcc 34.2, spur 30.9, startup 25.1, pfdcp 11.0, wingen
5.2, vcbuf 3.9, rlg_core's run 2.5, the faults 1.8, logic 0.4), every run under half its time-out;
the same verdicts (spec OPEN, 41 of 46, every miss pending; faults 4 of 5; rlg_core OPEN on its area)
and the same spur record (4.64 ps still to move, -42.1 dBc unjudged).

The budget is met here because this session's machine runs the same simulations in about half the
CPU time, not because the work was cut by half: the loop bench took 28.3-32.5 CPU-minutes of
ngspice a corner in this run against 54.3-63.7 in the CI run of f75114d on the previous session's
machine, whose figures this build reproduces to their printed digits where the design did not
change. That run, the same work but for CLKR, the replica's r1 load, the ring bench's shunts and
the controller's tracking: 106.0 minutes and 816.3 CPU-minutes (2026-12-22, 01:46-03:33), 831.1
run-minutes (loop 295.8, its longest run 64.6; ring 159.2, fit 136.0, dcc 65.8, spur 61.3, startup
56.1, pfdcp 29.8, wingen 9.6, vcbuf 7.4, rlg_core's run 5.6, the faults 2.1, logic 0.1): on a machine
of that speed F15's budget is not met (below, and `docs/notes/ci-time.md`).

The previous session's machine ran the nearly same work 24 minutes slower the evening before f75114d: the CI run of
14fff4e (2026-12-21, 19:50-22:00) took 130.3 minutes, 906.8 CPU-minutes and 1000.2 run-minutes
(loop 369.6, its longest run 80.1; fit 170.6, ring 168.3, spur 77.9, startup 76.3, dcc 68.5, pfdcp
26.7, wingen 12.7, vcbuf 10.7; the faults 5.4, 4.4 of them the wingen fault's three-N run). This
round's cuts (the wingen fault's one N, the ring bench's first operating point) account for about
4 minutes of the difference; the rest is the machine: the loop bench took 54.3-63.7 CPU-minutes of
ngspice a corner against 60.8-71.0 the evening before, and its runs' wall time was 1.01 of their
CPU time against 1.13. The run of 87cce7e (the same machine, 2026-12-21, afternoon): 137.7 minutes,
952.6 CPU-minutes. CI's time on this machine is therefore not one figure: the same commit may take
105 or 130 minutes.

Time-outs (`signoff/pukar.toml`, `signoff/rlg_core.toml`, the loop's and spur's own pipes), each
within CI's 120 minutes and at least twice the longest run of this session's two clean-clone CI runs
(49fd3f9 and 583e4f4, 2026-12-23; the longer of the two in brackets): loop and spur 110 (their pipes
105; loop 43.5 minutes, ff_cold, and spur 41.4, both 583e4f4), fit 120 (22.1), ring 40 (7.3), flow 40
(18.2, 49fd3f9), wingen 12 (3.7), startup 8 (2.1), pfdcp, dcc, vcbuf and logic 5 (0.3, 0.4, 0.1,
0.9), rlg_core's run 6 (0.9).

What was cut (before-and-after runs at one point in the notes; the rule: every figure the bench
prints equal to all its printed digits there, the sequence, checks and the kit's steps unchanged):
- fit: the three loops with the controller from 21.5 to 4.4 CPU-minutes at tt (the Verilog-A
  oscillator's steps), ring points to their last timed crossing, 20 ISF kicks; then ring points
  that start from the same vr on one parse, the ring .noise's capacitance read once, the retime's
  short edge run: 27.61 -> 25.52 CPU-minutes at tt, all 187 figure lines equal
  (`docs/notes/fit-bench-cost.md`).
- ring: run B ends at its last measured edge, about 1 % (`docs/notes/ci-time-ring.md`).
- wingen: no op for the supply's value, the probes and the judged run halt after their last
  measured edge, 3-8 % (`docs/notes/ci-time-short-decks.md`); startup, dcc and pfdcp: no cut keeps
  their figures. The planted fault's target row runs N = 7 alone (the deck's parameter wn), whose
  figures are the three-N run's: the fault's run at the sign-off's end 1.2 minutes in place of 4.4.
- ring: the supply's value read from its source in place of a first operating point (about 1 %,
  every figure equal at the six points of tt and ss_hot).
- startup: the planted fault's row at ring_reset_holds' own tt 27 C point, one run fewer.
- spur: 2.3 us of whole-core transient from the realigned loop's rest, in place of 3 us from a
  realignment-off acquisition (`docs/notes/spur-bench.md`, attempt 4); in the CI run of 7de5642
  its record did not settle (4.64 ps still to move against 2.00 ps): pending.
- loop: the pieces read only the vectors they use; RLG_EN and GEAR move at the controller's clock
  edge after the 32nd in-bound period, not at the bench's next 100 ns look (a sequence change, so
  its figures moved: at tt judged PFD error 34.83 / 44.65 ps mean / peak, 34.43 / 43.93 before).
- `make signoff` runs rlg_core's sign-off beside pukar's.
- solver: KLU in the ring, pfdcp, dcc and vcbuf decks, where every printed figure equalled Sparse's.
  Not taken: trtol, abstol, vntol and reltol (the loop's PFD error 1-4 ps, its power 5 %); KLU in
  the loop (the lock one period earlier, the peak error 4.6 ps, where a null 0 V source moved no
  figure); the ring's tuning without re-parses (16 % of a ring run; its figures moved in the sixth
  and seventh digit, and at tt -40 C its operating points failed), runs A, B, L and the drift of the
  ring bench on one parse (vrr_settle_mv moved 2.7 %), a `.nodeset` for the fit bench's ring
  points (no CPU saved, the ring's current moved 2.2e-5) (`docs/notes/ci-time-solver-options.md`,
  `docs/notes/ci-time-ring.md`, `docs/notes/ci-time.md`).

What the budget asks on a machine of the previous session's speed, beyond such cuts
(`docs/notes/ci-time.md`, The budget's arithmetic): the locked rows' benches alone (loop, fit, ring, spur, dcc, pfdcp) took 881.6 run-minutes in the run of
14fff4e, 110 minutes of CI here before the project's own rows, and the whole core alone at the
architecture's limits costs 326-459 CPU-minutes. F15's 75 minutes and 500 CPU-minutes need the
block benches at about half their cost, or a cheaper whole core (its 1054 transistors: fcnt's 147
idle in both whole-core decks, 196 in six kit flip-flops), or fewer runs in the lock.
