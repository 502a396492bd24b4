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
   vrr = buffered copy of the ring's shared node vr (review D7; second review, case 1)  │
ring: a1 → a2 → a3 → a4 → (crossed) → a1, all stages on vr fed by vti(VCTRL, IB)       │
A3B ─► divider (3 × extended-range 2/3, N = 7/8/9) ─► DIVRT (retimed by A3B) ─► pfd ◄──┘
A4 ─► wingen (samples EOC, reset by REFI) ─► WIN (and RLG_EN)
pfd ─UP/DN─► cp (30 uA) ─► lpf (R1 rppd; C1, C2 cap_cmim; PRESET to VCSET) ─ VCTRL ─► vti
VCTRL ─► vcwin (VC_LO / VC_HI)     UP/DN ─► lksense (LK, slips)     A1 ─► fcnt (/2, count)
A2/A2B ─► dcc (threshold-moved buffer, RC integrator, error amp) ─► outbuf ─► CLK_ADC (0.5 pF)
bias (constant-gm, start-up) ─► IB1..IB4, VCLO/VCMID/VCHI
```

Cells and ports: `docs/blocks.md`. One block a file under `ip/`; `ip/pukar_core.spice` wires them.

## Results

RESULTS_TABLE

## Commands

Two commands do all on a fresh machine (Debian, with the tools below):

    make loop    # the main job: the transistor loop at tt, writes docs/plots/lock_tt.png
    make test    # the tests: pytest on the model, then the whole sign-off (signoff run)

Tools the project needs: `ngspice` (45), `openvaf`, Python 3.11 (the Makefile makes a venv with
numpy, scipy, control, matplotlib and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, and
**`signoff`**, the project's sign-off command (`signoff run signoff/pukar.toml`). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

Other entry points: `signoff sim signoff/pukar.toml BENCH --corner tt` runs one bench
(ring, pfdcp, dcc, wingen, loop) at one corner; `python3 model/behav.py` runs the behavioural loop
and writes `docs/plots/model_lock.png`; `python3 model/rpll.py` prints the linear model's figures.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the leaf cells, hand-written SPICE, and `pukar_core.spice` |
| `bench/` | ngspice decks: ring, pfdcp, dcc, wingen |
| `model/` | `rpll.py` (linear RPLL model, band pick), `va/` and `behav/` (behavioural loop), `run.py` (the loop bench) |
| `signoff/` | `pukar.toml`, the locked `pukar.limits.toml`, `pending` |
| `docs/` | blocks, review table, notes of design failures, plots |
| `tests/` | pytest |

## CI time per bench

CI_TIMES
