# controller: RLG_EN launched on clk_ref's falling edge (the design review, F16)

## Failure
The design review, F16: "RLG_EN now withholds the window of the edge that changes it, not the next
one." ctrl_ofscal counted the vote of the window at E2 on the reasoning that RLG_EN, changed by a
rising-edge flop at clk_ref edge E1, moves only after E1's window has opened. That held while
clk_ref was REFD. Since F11 clk_ref is CLKR, which rises 0.11-0.20 ns after REF (below), so the flop
moved RLG_EN a clock-to-Q and a clock tree after REF, while E1's window opens at A3B's rise, with
REFD at lock, 1.16-1.47 ns after REF (the ring bench's `refd_delay_ps` over its 15 points, as the
review quotes it). So the window withheld was E1's and the vote counted was E2's, a windowed
period's toss; with a slow corner and a routed clock tree's latency, a race. The logic bench's
plant sampled RLG_EN at clk_ref's rising edge, restating the RTL's assumption, so it could not see
this.

Cause: the RTL timed RLG_EN against the reference edge that clocks the controller, and the bench
took that timing over instead of the core's.

## Fix
- `rtl/pukar_ctrl.sv`: RLG_EN's output flop takes clk_ref's falling edge (same asynchronous reset,
  realignment off). Every other output flop stays on the rising edge; GEAR is not moved.
- `rtl/ctrl_ofscal.sv`: the vote is tag[2] (was tag[3]); its header is worked edge by edge again.
- `tb/pukar_plant.sv`: the plant decides each window from the core's timing (below).
- `tb/tb_pukar_ctrl.sv`: the period voted must be the period whose window the plant withheld, and
  each one-period dip of the RLG_EN pin must withhold the window of the reference edge inside it.
- `model/run.py` (loop bench) and `model/spur.py`: the behavioural RLG_EN moves T_CLK_Q after
  CLKR's falling edge.
- `docs/controller.md` (Ports, the output flops, Offset tracking, The logic bench) and
  `ip/wingen.spice`'s header (comment only; no device moved).

## Edge by edge
clk_ref edges E0, E1, ... (CLKR rising, t_clkr after REF); E0.5 the falling edge after E0. A window
opens at A3B's rise after its reference edge, where wingen samples RLG_EN (through its NAND with
EOC, which must settle half a ring period, 1.25 ns, before A3B rises).

Before (rising-edge flop, tag[3]):

| edge | what |
|---|---|
| E0 | ofscal's skip rises; ctrl_seq's rlg_en low from E0 to E1 |
| E1 | RLG_EN falls at E1 + t_cq, 0.4-0.5 ns after REF with t_cq 0.3 ns, 0.7-1.1 ns before E1's window opens, less than the half ring period (1.25 ns) that wingen's header gives its NAND to settle: E1's window withheld, or with a later clock tree E2's (the race) |
| E2 | RLG_EN rises again: E2's window opens; the controller's assumption was that this one was withheld |
| E3, E4 | ctrl_sync's two flops take E2's EARLY, a toss |
| E5 | the toss counted as a vote (tag[3]) |

After (falling-edge flop, tag[2]):

| edge | what |
|---|---|
| E0 | ofscal's skip rises; ctrl_seq's rlg_en low from E0 to E1; E0's window opens with RLG_EN high |
| E0.5 | RLG_EN falls at E0.5 + t_cq: about 9 ns after E0's window opened and 11 ns before E1's opens |
| E1 | wingen samples RLG_EN low at A3B's rise: E1's window, and only it, is withheld; ofscal's flop takes the valid EARLY at the injected edge after E1; ctrl_sync's first flop still takes E0's toss |
| E1.5 | RLG_EN rises: E2's window opens |
| E2 | ctrl_sync's first flop takes E1's EARLY |
| E3 | its second flop: `early` carries E1's EARLY from E3 to E4 (tag[2] high) |
| E4 | the vote counted |

The margin either side is half a period less the delays, at every corner; a clock-tree latency up
to about 10 ns gives the same windows. Every output decoded from the same state now follows RLG_EN
by half a period: at lock RLG_EN rises half a period before GEAR falls, and the first window it lets
open is the one at the edge where GEAR falls, which opens after GEAR has fallen; where realignment
stops (loss of lock, a drift step, a commanded relock) RLG_EN falls half a period before PRESET,
the pump or GEAR moves.

## The plant's delays and their sources
The plant's clock is clk_ref (CLKR). Each step takes the controls at the rising edge, waits
t_a3b - t_clkr to A3B's rise, and samples RLG_EN as the core sees it, the pin delayed by t_cq
(a transport delay): that sample decides the window (the realignment and whether EARLY is a toss).

| delay | default | range | source |
|---|---|---|---|
| t_a3b, REF to A3B's rise | 1.31 ns | 1.16-1.47 ns | at lock A3B rises with REFD. Default: REF to REFD over the judged periods of the loop bench at tt, below (1307.6-1311.5 ps, mean 1310.3; WIN rose 1433.6-1452.8 ps after REF). Range: the ring bench's `refd_delay_ps` at its 15 points as the design review, F16, quotes it (no run of those 15 points was repeated here) |
| t_clkr, REF to CLKR's rise | 0.143 ns | 0.109-0.196 ns | `bench/clkr_delay.sp` (below); the loop bench at tt read 0.142 ns rising and 0.149 ns falling |
| t_cq, RLG_EN's flop and clock tree | 0.3 ns | run to 8 ns | the loop bench's T_CLK_Q; the kit's sg13g2_dfrbp_1 alone, CLK to Q into 23 fF, reads 0.15-0.17 ns (fast, 1.32 V, -40 C), 0.22-0.25 (typical), 0.35-0.39 (slow, 1.08 V, 125 C) in the kit's Liberty. The routed tree's latency is the flow's |

`bench/clkr_delay.sp` (driver `bench/clkr_delay.sh`; 2026-12-22, on the extracted rlg_core of
`make layout` in this tree, the ring held by RST at VCTRL = 0.5 vdd in band 16, A3B and REFD at
17.7 fF and CLKR at 20 fF as in the ring bench; mean of three edges; the 15 points in about 13 wall-minutes on a core shared with the fit bench, 23:25-23:38 UTC).
With the ring running the ss_hot -40 C point's operating point failed gmin and source stepping and
the transient operating point did not end in 4 minutes, so the ring is held (CLKR's inverter is off
the replica's path and does not depend on the ring).

| corner | CLKR rise, ps (-40 / 27 / 125 C) | CLKR fall, ps |
|---|---|---|
| tt | 140.6 / 143.0 / 147.5 | 146.6 / 149.0 / 152.2 |
| ss_hot | 188.1 / 191.6 / 196.0 | 197.3 / 201.0 / 203.5 |
| ff_cold | 109.1 / 111.4 / 115.9 | 111.3 / 113.5 / 117.1 |
| sf | 141.5 / 143.7 / 148.0 | 144.7 / 147.3 / 150.7 |
| fs | 140.4 / 143.6 / 148.8 | 147.9 / 150.9 / 154.4 |

The deck also prints REF to REFD for information: 1.31-2.14 ns here, with the ring held and not at
its lock point (REFD passes the ring's replica stages, which move with the ring's bias and state);
the window's figure is the ring bench's at lock, not this.

## Runs (2026-12-22, cores 4-5 of this machine, other work beside them)
- Logic bench, `SIGNOFF_DIR=/tmp/rlgen-logic bash tb/run_logic.sh` on this tree: failures 0, checks
  490 (486 before: four new checks, the vote's period in each drift ramp and through every case,
  and the pin's dips through every case), lint_warnings 0, latches 0, 1976 generic cells; 14.3 ms
  simulated (714747 periods), 25 s on one core. Search: codes within 0.50 step of the plant's zero
  at the nine in-range offsets (as before). Tracking: at most 1.44 steps from the zero in the tt
  ramp (101 steps, 1638 windows withheld, 2 band steps) and 1.39 in the fs ramp (206 steps, 1871
  windows), 1.12 and 1.32 in the holds.
- The same bench's build run at the ends of the delays (`vvp -n tb.vvp +t_a3b_ps=A +t_clkr_ps=C`):
  A = 1160 and 1470 with C = 109 and 196 (four runs), and t_cq 8 ns with A = 1160, C = 196: failures
  0, checks 490 in each, about 24 CPU-s each.
- The same bench on the RTL before this change (`git archive` of d8680a3, this bench copied in): 15
  failures of 490. Every tracking vote is for another period (1638 and 1871 in the ramps, 8848 in
  all), the code walks 30.5 and 38.0 steps off in the ramps and 28.9 and 39.7 in the holds, and the
  cases of offsets beyond either end and of tracking off (the code after a loss of lock) fail too. With t_cq = 1.5 ns (a late flop: the
  race lost) the old RTL's votes are for the withheld period again, and only the dip check fails (1
  failure): which window a rising-edge RLG_EN withholds depends on the delays.
- Planted faults, each applied with `git apply` to a copy of this tree: `band_search_one_off` 39
  failures, `blanking_never_ends` 4 failures (of 490; lint 0, latches 0): both caught. Both patches
  apply unchanged.
- Loop bench, `taskset -c 5 signoff sim signoff/pukar.toml loop --corner tt` (extracted rlg_core of
  `make layout`): locked 1, locked_off 1, band 14, lock with realignment off complete 1.0292 us,
  RLG_EN on 1.0378 us (CLKR's falling edge + 0.3 ns), GEAR low 1.0478 us, first window 1.0487 us;
  judged PFD error 39.3 / 46.3 ps mean / peak, a1's pre-window error 8.44 ps, window lead on a1
  319.9 ps and close 208.1 ps, 400.013 MHz, 2.697 mW; ngspice 28.4 CPU-minutes, 35.8 wall-minutes.
  Against the run of b5ac7d4 (the README's loop section: RLG_EN with GEAR at the rising edge):
  the same lock time, 40.4 / 53.2 ps, 9.33 ps, 2.69 mW. The judged window ends at t_on + 54
  periods in both runs, and t_on moved from just after CLKR's rising edge to just after the falling
  edge before it, so both judge the same 50 reference edges. The one change in the circuit's drive
  is RLG_EN's edge: about 0.9 ns before the first window's A3B edge before (less than the half ring
  period wingen's header gives its NAND), 10.9 ns now. The earlier run's waveform was not kept, so
  whether its first window differed was not read. The row step_agreement is not measured by this
  bench (no `step_error_pct`; it stands in pending).
- Fit bench, `taskset -c 4 signoff sim signoff/pukar.toml fit --corner tt` (the controller through
  d_cosim, built from this RTL): every row met; model_powerup 1 (STATUS 65, RLG_EN on at 6.175 us
  against 6.185, half a period sooner), model_bandfail 1, ramp_lol 0, ramp_slips 0,
  ramp_band_steps 2 (16 -> 14), ramp_settle 0.68 us, ramp_err_rlg_max 37.0 ps, bw_off 2.43 MHz,
  pm_off 59.2 deg, jitter 4.80 ps, realign_gain 11.39 dB; ngspice 11.5 CPU-minutes (6.58
  measurements, 3.60 noise, 1.31 the three loops), 21.8 wall-minutes. The wrapper's clock is still
  REFD (`model/behav/ctrl_loop.sp`; the controller's clock is CLKR since F11): not changed here.
- Spur bench's start with the new RLG_EN edge, `PUKAR_SPUR_PERIODS=10 taskset -c 4 signoff sim
  signoff/pukar.toml spur --corner tt` (a 0.5 us transient, a short record, to run the changed
  start only): the pump released at 67.8 ns (CLKR's rising edge + 0.3 ns), RLG_EN high at 77.8 ns
  (CLKR's falling edge at 77.50 ns + 0.3 ns), the first window at 89.0 ns, the next reference
  edge's; locked 1 over the 10 periods; the row not judged (the record is not settled after
  0.5 us, as expected of so short a run); ngspice 9.2 CPU-minutes.
- Spur bench at its row's corner, `taskset -c 4 signoff sim signoff/pukar.toml spur --corner ss_hot`
  (2.3 us, the full record of 100 periods): RLG_EN high at 77.9 ns, 10 ns after the release;
  locked 1, one window a period, mean PFD error 12.16 ps (peak 18.26), a1's pre-window error
  29.3 ps, 2.279 mW; not settled: blocks within 2.75 ps of the record's mean, slope +1.23 ps/us,
  6.75 ps still to move at tau 5.50 us against 2.00 ps, so spur_dbc is nan and the bench exits 1 as
  before; the unjudged record reads -42.2 dBc at CLK_ADC (-50.1 dBc predicted from the residual);
  ngspice 31.7 CPU-minutes, 31.8 wall-minutes. Against the CI run of 7de5642 (RLG_EN with the
  release, at the rising edge): 12.1 ps mean, 4.64 ps still to move (slope +0.84 ps/us), -42.1 dBc.
  The realigned loop now starts one window later, from the same aligned restart; the record moves
  more, and the row stays unmet as it was (pending).
