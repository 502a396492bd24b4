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
pfd ─UP/DN─► cp (30 uA) ─► lpf (R1 rppd; C1, C2 cap_cmim; PRESET to VCSET) ─ VCTRL ─► vti
bias VCMID ─► vcbuf ─ VCSET (while PRESET; review F3)
ALIGN, EOC, REF ─► phalign ─► RST: the ring stopped at its end of count, restarted by REF
VCTRL ─► vcwin (VC_LO / VC_HI)     UP/DN ─► lksense (LK, slips)     A1 ─► fcnt (/2, count)
A2/A2B ─► dcc (threshold-moved buffer, RC integrator, error amp) ─► outbuf ─► CLK_ADC (0.5 pF)
bias (constant-gm, start-up) ─► IB1..IB5, VCLO/VCMID/VCHI
controller (rtl/, clk_ref): PD, RST, ALIGN, band, PRESET, CPEN, RLG_EN, GATE, OEN, NSEL; reads
   LK, slips, VC_HI/VC_LO, the count; register block (docs/controller.md)
```

Cells and ports: `docs/blocks.md`. One block a file under `ip/`; `ip/pukar_core.spice` wires them.

## Results

Every figure below is printed by a bench of `signoff/pukar.toml`; "CI run" is the whole sign-off
(`signoff run signoff/pukar.toml`, the last step of `make test`) on a clean clone, 2026-12-20, whose
report is `build/signoff/pukar/report.json`. All blocks are first-cut schematics (no layout yet).
Rows not yet built or not yet met stand in `signoff/pending`, with their reasons.

| row (limit) | figure | where | state |
|---|---|---|---|
| lock_tt: whole loop locks at tt (project row) | locked = 1: over the last 50 reference periods with realignment on, PFD error -8.3 ps mean, 20.8 ps peak; 399.999 MHz; a window in every period | loop bench, tt, N = 8, band 15 | met |
| lock: locks at every corner | locked at tt, sf, fs; not at ff_cold (PFD error -88 ps mean, 118 ps peak); ss_hot: the core's operating point does not converge | loop bench, 5 corners | pending |
| power <= 12 mW (tt) | 2.41 mW | loop bench, tt, locked loop, 0.5 pF on CLK_ADC | met |
| ring_fmin <= 340 MHz | 323.8 MHz worst (ff_cold, -40 C) | ring bench, 5 corners x -40/27/125 C | met |
| ring_fmax >= 460 MHz | 582.4 MHz worst (ss_hot, 125 C) | ring bench, 15 points | met |
| band_step <= 5 % | 4.10 % worst (ss_hot, 27 C) | ring bench, 15 points | met |
| band_overlap >= 3 % | 2.28 % worst (ss_hot, 125 C); 2.28-9.72 % | ring bench, 15 points | pending |
| replica_offset within +-40 ps (second review, case 1) | -25.7 to +26.9 ps | ring bench, 15 points | met |
| realign_beta 0.6-0.9 (D3, D7) | 0.582-0.663 (0.582 at fs, -40 C) | ring bench, 15 points | pending |
| static_phase_error <= 50 ps | 31.8 ps worst (ss_hot) | pfdcp bench, 25 mismatch samples x 5 corners | met |
| duty 48.5-51.5 % | 49.68-50.31 % | dcc bench, 25 mismatch samples x 5 corners, 45 % input | met |
| wingen_lead >= 150 ps (D2) | 2.7 ps (tt), -13.0 ps (ss_hot), 12.7 ps (ff_cold) | wingen bench, N = 7, 8, 9, with rlg_core's tap lags | pending |
| wingen_close <= 300 ps (D2) | 324 ps (tt), 378 ps (ss_hot), 286 ps (ff_cold) | wingen bench | pending |
| wingen_reopen = 0 (D2) | 0 | wingen bench, tt, ss_hot, ff_cold | met |
| bw_off, pm_off, jitter, ramp rows | not built (fit bench) | | pending |
| spur, step_agreement | not built (loop bench parts) | | pending |
| logic_bench, flow rows | not built (controller) | | pending |

The loop bench picks the band from the ring alone (ideal 10 uA bias), moves the VCTRL preset by a
30 ns probe of the whole core (at tt: 403.6 MHz at 0.626 V, so 0.589 V with the band's 96.6 MHz/V),
starts the reference phase-aligned from a second probe, runs 0.3 us with realignment off (the PFD
error stood near +150 ps when RLG_EN rose, so `locked_off` is 0) and 1.1 us with it on. With
realignment on, the ring's own a1 edge came 18.9 ps before the injected edge's logic copy and each
window moved a1 by 6.5 ps (tt, `a1_pre_err_ps`, `a1_shift_ps`; review D1).

Other figures: Kvco 96.6 MHz/V at band 15 (loop bench's ring pick, tt); rlg_core 1.24 mW and
beta 0.63 at tt 27 C (ring bench); Icp 31.0-32.6 uA and Icp R1 0.55-0.58 V at tt (pfdcp bench);
CLK_ADC edges 78-84 ps at tt, 109-120 ps at ss_hot (dcc bench). The linear model (`model/rpll.py`,
architecture defaults, not yet fitted): crossover 1.04 MHz, margin 60.7 deg, -3 dB bandwidth
1.65 MHz with realignment off.

Plots: `docs/plots/lock_tt.png` (the loop at tt: VCTRL, PFD error, WIN; the CI run's tt loop, as
`make loop` makes it), `docs/plots/tuning_tt.png` (tuning curves from the CI run's ring bench at tt,
27 C; `make plots` draws it from the newest such run),
`docs/plots/model_lock.png` (the behavioural loop; made by `python3 model/behav.py`).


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
| `model/` | `rpll.py` (linear RPLL model, band pick), `va/` and `behav/` (behavioural loop), `run.py` (the loop and fit benches), `fit.py` (the fit bench) |
| `rtl/`, `tb/` | the controller in SystemVerilog (register map: `docs/controller.md`), its behavioural plant, self-checking bench and `run_logic.sh` (the logic bench) |
| `tests/faults/` | planted faults: patches that signoff applies to a copy (each says so in its first lines) |
| `signoff/` | `pukar.toml`, the locked `pukar.limits.toml`, `pending` |
| `docs/` | blocks, review table, notes of design failures, plots |
| `tests/` | pytest |

## CI time per bench

Measured in the CI run of the final code (8 cores, `signoff run` with 8 workers, one ngspice thread
a run): 46 minutes wall and 339 CPU-minutes for the whole of `.ci/run`. Wall minutes a run, from
each run folder's file times, with eight runs side by side:

| bench | runs | minutes a run (mean / most) | minutes in all |
|---|---|---|---|
| loop (ring pick, two probes, 1.4 us of the whole core) | 5 | 36.5 / 45.5 (ss_hot ends when its first probe runs over 15 minutes) | 182.6 |
| ring (32 bands at the window centre, ends of the bands near range, realignment runs) | 15 | 6.0 / 6.6 | 90.2 |
| pfdcp (mismatch) | 125 | 0.22 / 0.28 | 27.5 |
| dcc (mismatch) | 125 | 0.34 / 0.40 | 42.2 |
| wingen | 3 | 0.76 / 0.80 | 2.3 |

The loop bench is far over the plan's 16 CPU-minutes a run (review D11,
`docs/notes/loop-simulation-time.md`): on a 2-core machine this CI would not fit in 120 minutes.
