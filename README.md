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
REF ─► refbuf ─ REFD ─┬──────────────────────────────────────────► pfd (ref flop) ─┐
                      ├─► replica (2 ring stages on vrr) ─► injector ─► rlgsw ═► a1/a1b  (while WIN)
                      └─► REFI (the injected edge, logic copy) ─► wingen (reset)     │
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

Every figure below is printed by a bench of `signoff/pukar.toml`. "CI run" is the whole of
`.ci/run` (pytest, then `signoff run signoff/pukar.toml`) on a clean clone, 2026-12-20, at commit
2bc8f3b; its report was `build/signoff/pukar/report.json`. That run ended SIGNOFF FAIL: the
startup bench's PD current, a dcc row that its deck cannot run without mismatch models, and two
planted faults whose rows also failed on the clean copy; the commits after it fix or re-aim those
(below) and were not run through the whole CI again. All blocks are schematics (no layout yet).
Rows not met or not built stand in `signoff/pending`, with their reasons.

| row (limit) | figure (CI run) | where | state |
|---|---|---|---|
| lock: locks at every corner | not locked at tt, sf, fs, ff_cold within the bench's 2.5 us; ss_hot: the operating point of the first piece failed | loop bench, 5 corners | pending |
| lock_tt (project row) | 0 (band 13; a cycle slip after the release) | loop bench, tt | pending |
| power <= 12 mW (tt) | 2.63 mW over the last 50 periods of the unlocked run; since then the bench prints the locked loop's power only (nan unlocked) | loop bench, tt | pending |
| ring_fmin <= 340 MHz | 317.6 MHz worst (ff_cold, -40 C) | ring bench, 5 corners x -40/27/125 C, bias cell | met |
| ring_fmax >= 460 MHz | 555.8 MHz worst (ss_hot, 125 C) | ring bench, 15 points | met |
| band_step <= 5 % | 4.34 % worst (ss_hot, 27 C) | ring bench, 15 points | met |
| band_overlap >= 3 % | 4.55 % worst (ss_hot, 125 C) | ring bench, 15 points | met |
| realign_beta 0.6-0.9 (D3, D7, F4) | 0.657-0.889, REF running | ring bench, 15 points | met |
| replica_offset within +-40 ps (second review, case 1) | -54.0 ps (ff_cold, 125 C) to +26.8 ps | ring bench, 15 points | pending |
| ring_drift 6-12 % (D5, F2; project row) | 7.57-9.55 % | ring bench, 15 points | met |
| bw_off 0.8-3 MHz (model) | 1.65-2.71 MHz, N = 7, 8, 9 x -40/27/125 C, band in use | fit bench, 5 corners | met |
| pm_off >= 55 deg (model) | 58.9 deg worst (ff_cold) | fit bench, 5 corners | met |
| static_phase_error <= 50 ps | 31.8 ps worst (ss_hot) | pfdcp bench, 25 mismatch samples x 5 corners | met |
| duty 48.5-51.5 % | 49.69-50.30 % | dcc bench, 25 mismatch samples x 5 corners, 45 % input | met |
| duty_reenable 48.5-51.5 %, 300 ns after re-enable (F7; project row) | 49.95-50.26 % at tt (25 samples; the row now runs at every corner) | dcc bench | met |
| wingen_lead >= 150 ps (D2, F6) | 187.4 ps worst (ss_hot) | wingen bench on rlg_core, N = 7, 8, 9, tt/ss_hot/ff_cold | met |
| wingen_close <= 300 ps (D2, F6) | 332.8 ps at ss_hot, 300.0 at tt, 292.6 at ff_cold | wingen bench | pending |
| wingen_reopen = 0 | 0 | wingen bench | met |
| ring_startup >= 90 % (F1; project row) | 99.2-101.3 % | startup bench, 15 points, power-up with the bias cell | met |
| ring_startup_mismatch >= 90 % | 98.9-100.2 % | startup bench, tt, 10 samples | met |
| ring_start_time <= 1 period | 0.34 periods worst | startup bench, 15 points | met |
| ring_reset_holds = 0, ring_reset_state >= 60 % | 0; 92.4 % worst | startup bench, 15 points | met |
| ring_pd_current <= 5 uA | 111-532 uA in the CI run; fixed after it, DC checks 0.04-5.5 uA (5.5 at ff, 1.26 V, 125 C) | startup bench | pending |
| vcbuf_settle <= 200 ns (F3) | 96.3-112.0 ns | vcbuf bench, 5 corners | met |
| vcbuf_offset +-3 mV / with mismatch +-5 mV | -0.95 to +1.60 mV / -4.00 to +3.74 mV | vcbuf bench (25 samples x tt, ss_hot, ff_cold) | met |
| vcbuf_off_current <= 100 nA | 10.4-65.2 nA | vcbuf bench | met |
| logic_bench 0 failures; logic_checks >= 343; lint 0; latches 0 | 0 of 343; 0; 0 | logic bench | met |
| jitter, ramp rows, spur, step_agreement, flow rows | not built | | pending |

Planted faults in the CI run: ring_reset_never_holds, vcbuf_tenth_current, band_search_one_off,
blanking_never_ends caught; wingen_close_without_refi aimed at wingen_close, which failed on the
clean copy too, so it is now aimed at a one-run ff_cold row; dcc_amp_not_parked aimed at a row the
deck cannot run, now out of the sign-off (its cost, `signoff/pending`). After those edits, with
`signoff sim`: the startup bench at ff_cold, 125 C (ring_pd_current 5.46 uA, every other startup
row met), and the two re-aimed faults on patched copies (wingen_close_ff 376.6 ps at ff_cold,
ring_reset_holds_tt 208 crossings at tt: both caught; clean: 292.6 ps and 0 in the CI run).

The loop bench starts the core as the controller does (review F5): ring held by RST at the
operating point, released; band search on the core at VC_MID through vcbuf (five probes; the
steps, frequencies and counts are printed); ALIGN (the ring stopped at its end of count and
restarted by the reference, `phalign`); PRESET released, pump on, reference at a phase the bench
does not choose; realignment on only after 32 periods within +-100 ps. In the CI run the first
PFD error after the restart was +0.84 ns at tt, +0.18 ns at sf, +0.70 ns at fs, and the 0.5-1.5 %
frequency error of the band found then built it up faster than the loop took it down within
2.5 us (`docs/notes/loop-acquisition-time.md`). With the first-cut rlg_core, the same bench locked
at tt (working-tree run: lock with realignment off at 1.07 us, realignment on at 1.17 us, PFD
error -43 ps mean and 52 ps peak over the last 50 periods, 2.41 mW, window lead on a1 in the core
60 ps). N = 7 and 9 were not run.

Other figures (CI run): Kvco 102-143 MHz/V at the band nearest 400 MHz (ring bench, 15 points);
fit: Icp and the oscillator fit per corner (`fit` bench's output); CLK_ADC edges 80-84 ps at tt,
111-121 ps at ss_hot (dcc bench).

Plots: `docs/plots/lock_tt.png` (the CI run's tt loop: VCTRL, PFD error, WIN and RLG_EN; not
locked), `docs/plots/tuning_tt.png` (tuning curves from the CI run's ring bench at tt, 27 C, drawn
by `model/plot_tuning.py`), `docs/plots/model_lock.png` (the behavioural loop; `python3 model/behav.py`).


## Commands

Two commands do all on a fresh machine (Debian, with the tools below):

    make loop    # the main job: the transistor loop at tt, writes docs/plots/lock_tt.png
    make test    # the tests: pytest on the model, then the whole sign-off (signoff run)

`make loop N=7` and `make loop N=9` run the loop at 350 and 450 MHz (plots `lock_tt_n7.png`,
`lock_tt_n9.png`); `make logic` runs the controller's lint, synthesis and self-checking bench.

Tools the project needs: `ngspice` (45), `openvaf`, Python 3.11 (the Makefile makes a venv with
numpy, scipy, control, matplotlib and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5,
Icarus Verilog and a Yosys with `read_slang` built in (the logic bench), and
**`signoff`**, the project's sign-off command (`signoff run signoff/pukar.toml`). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

Other entry points: `signoff sim signoff/pukar.toml BENCH --corner tt` runs one bench
(ring, pfdcp, dcc, wingen, startup, vcbuf, fit, loop, logic) at one corner; `python3 model/behav.py` runs the behavioural loop
and writes `docs/plots/model_lock.png`; `python3 model/rpll.py` prints the linear model's figures.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the leaf cells, hand-written SPICE, and `pukar_core.spice` |
| `bench/` | ngspice decks: ring, pfdcp, dcc, wingen, startup, vcbuf |
| `model/` | `rpll.py` (linear RPLL model, band pick), `va/` and `behav/` (behavioural loop; `behav/ctrl_loop.sp` with the controller), `cosim/` (the controller's wrapper for ngspice's d_cosim), `run.py` (the loop and fit benches), `fit.py` (the fit bench), `acquire.py` (acquisition time, with and without the gear) |
| `rtl/`, `tb/` | the controller in SystemVerilog (register map: `docs/controller.md`), its behavioural plant, self-checking bench and `run_logic.sh` (the logic bench) |
| `tests/faults/` | planted faults: patches that signoff applies to a copy (each says so in its first lines) |
| `signoff/` | `pukar.toml`, the locked `pukar.limits.toml`, `pending` |
| `docs/` | blocks, review table, notes of design failures, plots |
| `tests/` | pytest |

## CI time per bench

The CI run above (8 cores, `signoff run` with 8 workers, one ngspice thread a run): 93.9 minutes wall
and 434 CPU-minutes for the whole of `.ci/run`; the planted faults took 38 of those minutes, run one
after another (the startup fault reran its row's 15 points twice). Since then the startup and
wingen faults aim at one-run rows and the dcc fault is out, which takes most of those 38 minutes
off; that was not measured. Wall minutes a run, from each run folder's file times, eight runs side
by side:

| bench | runs | minutes a run (mean / most) | minutes in all |
|---|---|---|---|
| loop (one continuous transient, at most 2.5 us of the whole core; 1.42 us in this run) | 5 | 29.1 / 38.1 (ss_hot ended at its operating point) | 145.3 |
| ring (bias cell; bands, drift over three temperatures, beta and offset with REF running) | 15 | 8.4 / 9.9 | 125.4 |
| dcc (mismatch, re-enable sequence) | 125 | 0.41 / 0.51 | 51.3 |
| fit (ring, pump, filter, delays at three temperatures; model) | 5 | 10.1 / 10.6 | 50.3 |
| startup (power-up, bands 16 and 31) | 25 | 1.39 / 1.72 | 34.8 |
| pfdcp (mismatch) | 125 | 0.15 / 0.19 | 19.1 |
| wingen (rlg_core, divider, wingen; N = 7, 8, 9) | 3 | 2.04 / 2.28 | 6.1 |
| vcbuf (nominal and mismatch) | 80 | 0.06 / 0.08 | 4.7 |
| logic (lint, synthesis, bench) | 1 | 0.05 | 0.1 |

On a 2-core machine this CI would not fit in 120 minutes.
