# flow: the controller through OpenROAD on ihp-sg13g2

**What it is.** `flow/` takes the controller (`rtl/`, top `pukar_ctrl`) from RTL to GDS with OpenROAD
flow scripts ($FLOW_HOME, platform ihp-sg13g2), then checks the result. `flow/run.sh` is the
signoff command bench `flow` and `make flow`:

| step | tool | figures |
|---|---|---|
| flow | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, SDC `flow/constraint.sdc` | |
| timing, area | OpenROAD on `6_final.odb`, `6_final.sdc`, `6_final.spef` (OpenRCX), slow and fast Liberty in one session (`flow/report.tcl`) | `setup_slack_ns` (slow), `hold_slack_ns` (fast), `setup_slack_fast_ns`, `hold_slack_slow_ns`, `core_area_um2`, `cell_count` (fill cells aside) |
| DRC | the kit's `run_drc.py` on `6_final.gds`, `--mp` and `--density_thr` from `nproc` | `drc_errors` (default rule set without density), `density_errors` (density rules alone) |
| equivalence | Yosys (`flow/equiv.tcl`) builds a miter of the RTL and `6_final.v`; `yosys-abc` `dprove` decides it | `equiv_fail` |
| LVS | the kit's `run_lvs.py --run_mode=deep` on `6_final.gds` against the routed netlist as CDL (`write_cdl`, then `flow/cdl_nocase.py`) | `lvs_mismatch` |

It prints its figures only once every step has run. A missing tool or file, a crash, an unparsed
report, a `check_setup` finding, a DRC part that failed, an undecided proof or an LVS run with no
verdict all exit non-zero. The work folder is `$SIGNOFF_DIR` under signoff: signoff empties it
before each run, so no figure can come from an older run, and the flow's logs sit beside signoff's.
Outside signoff it is `build/flow`, which `run.sh` empties first for the same reason.

The flow's own `make lvs` was not run. The issue reports that it fails as installed, and the
platform's config.mk leaves KLAYOUT_LVS_FILE commented out (read, not run). The kit's deck serves in
its place.

**Choices (reasons beside each number in the files).**
- Clock: 50 MHz, timed at 18 ns with both phases 9 ns. The 2 ns are kept for the reference's jitter
  and for the gap between the flow's parasitics and the silicon. A half-period path (RLG_EN's flop
  on the falling edge, fed from rising-edge logic) then still holds with a reference duty of 45 to 55 %.
- Inputs and outputs: the register port keeps 40 % of the period on each side. LK, SLIP_UP and
  SLIP_DN are given against the falling edge (lksense launches them on REFD's falling edge).
  CNT is given 6 ns from the rising edge (fcnt has stopped counting when it is read). VC_HI, VC_LO
  and EARLY are asynchronous, so the SDC bounds the wire into the synchroniser's first flop
  (set_max_delay 3 ns, no hold check). Outputs must arrive 4 ns before the next rising edge, which
  is one ring period for wingen's A3B sample and the wire. rst_n's release is timed as if it came
  from a synchroniser on clk_ref. The controller has no reset synchroniser of its own, so the chip's
  reset must be made that way.
- CORNERS = slow fast (1.08 V 125 C, 1.32 V -40 C, the kit's stock Liberty: outside the
  specification's 1.2 V +-5 %), HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.1 ns, CTS_CLUSTER_SIZE 8,
  CTS_BUF_DISTANCE 100 um, tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, a global
  routing layer adjustment of 0.3, FILL_CELLS sg13g2_fill_1 and _2 (no decaps), OR_SEED 7,
  NUM_CORES from `nproc`, CORE_UTILIZATION 40 %.
- SYNTH_ARGS = -nofsm: synthesis keeps the RTL's state encoding (see the equivalence below).
- DRC rule set: the kit's default deck, that is its main tables and its extra rules
  (`sg13g2_maximal`), with the antenna deck off as by default. The density rules run apart. They are
  global minimum densities (Activ, Metal1 to Metal5, TopMetal1 and 2, each at least 35 %), which
  the chip's own fill is to meet; a block with no fill can never meet them. `drc_errors`
  (locked row flow_drc) counts the default deck without density. `density_errors` is printed, and
  no row judges it (proposed to the lead as an open item; see below).

**What failed on the way, and the fixes.**
1. The equivalence with `dsec` alone proved nothing. Given one network, it checks that network
   against its own file: it showed 2294 latches for a miter of 1147, and said "equivalent". Fix: the
   miter's single output is proved constant by `dprove`. A swapped gate (one nor2_1 made nand2_1
   in a copy of `6_final.v`, by hand) then gave "Output 0 ... asserted in frame 5. Networks are not
   equivalent."
2. With every register zero at the start, the miter failed in frame 0. The gate netlist's
   reset-to-1 registers are reset-to-0 flops with inverters, and the RTL's are not. Fix: both
   netlists are legalised the same way (`dfflegalize` to reset-to-0 flops on either edge), so that
   all-zero is the reset state of both.
3. Then `dprove` was UNDECIDED after 131 s. Register correspondence took the miter's 1134 latches
   only to 1048, because synthesis had re-encoded the state machines (FSM_RECODE). Fix:
   SYNTH_ARGS = -nofsm. Correspondence then takes 1101 latches to 520, and the proof closes in
   about 2 s.
4. Under `yosys -c` with `-import`, Tcl's own `proc` and `rename` shadow Yosys's: the first full
   run.sh stopped at "wrong # args: should be proc name args body". Fix: every Yosys command in
   `equiv.tcl` is called as `yosys CMD`.
5. In this OpenSTA, `sta::worst_slack_corner` no longer exists. `sta::worst_slack -max|-min -corner C`
   returns ns.
6. `run_drc.py` gives its density part as many threads as the machine has cores, unless
   `--density_thr` says otherwise: run.sh passes `nproc`. In its parallel mode, a part that throws
   is logged and left out of the merged report. So run.sh fails on such a log line, and does not
   trust the exit status, which is 1 for violations as well.
7. The first LVS run did not match: 42 subcircuits and 44 nets. The deck reads SPICE names case-blind,
   and it drops the backslash of an escaped bracket. So the internal net `align` (the D of the
   output flop `ALIGN$_DFF_PN0_`) merged with the port `ALIGN` (that flop's Q, through its output
   buffer). The same happened to `band\[0\]` and BAND[0], and to 16 more such pairs. Fix:
   `flow/cdl_nocase.py` renames the non-port twin of each such pair, which is 18 nets. The run then
   gave "Comparison mode: PASS (netlists match)" in 31 s.
8. The kit's filler (`tech/scripts/filler.py` with its `sg13g2_filler_*.lym` macros) did not fill
   in batch mode. With `-zz`, it wrote a GDS of the input's size. With `-z`, the Metal macro raised
   an error in its dialog (`exec`) and did not finish; it was stopped. No fill is made here (choice
   above).

**Runs.** All were on cores 6-7 of an 8-core machine shared with two other jobs. `nproc` was 2
outside signoff.
- Current RTL (RLG_EN on the rising edge), `taskset -c 6,7 bash flow/run.sh`, 2026-12-22 23:33.
  The flow, timing, DRC and density ran; the equivalence stopped at failure 4 above (8.1 min wall,
  14.1 CPU-min). LVS was not in run.sh yet. Its report: setup 1.174 ns (slow), hold 0.110 ns (fast), setup at fast 2.506 ns,
  hold at slow 0.145 ns, core 85641.5 um2, 2503 cells; `drc_errors` 0 (217 s), `density_errors` 8.
  The equivalence on that run's `6_final.v` was run by hand after the fix: equivalent, in 1.7 s.
- RLG_EN on the falling edge, in a scratch copy outside the repository: the one-flop change in
  `pukar_ctrl.sv` (its own `always_ff @(negedge clk_ref or negedge rst_n)`), and
  `taskset -c 6,7 bash flow/run.sh`, 23:46. Wall 8.3 min, CPU 14.3 min (user 13.96, sys 0.32).
  The flow took 218 s, of which detailed routing was 172 s; DRC 207 s; density 8 s; LVS 34 s.
  setup 1.420 ns, hold 0.114 ns, setup at fast 1.583 ns, hold at slow 0.168 ns, drc_errors 0,
  density_errors 8, equiv_fail 0, lvs_mismatch 0, core 85501.8 um2, 2414 cells.
  - The half-period path into RLG_EN's flop (from `u_seq.st[3]`, rising edge, to the falling edge):
    slack 6.682 ns at slow. Its hold at fast: 9.163 ns.
  - RLG_EN's output: launched at 9 ns, arriving at 10.050 ns; slack 3.700 ns against the 4 ns budget.
  - Recovery of rst_n at the falling-edge flop: 1.583 ns at fast, the worst check at that corner.
    rst_n's release, at most 7.2 ns after a rising edge, must reach that flop within the half
    period.
- `taskset -c 6,7 signoff sim signoff/pukar.toml flow -j 1` on the committed tree (current RTL),
  2026-12-22 23:55. signoff read every figure: setup_slack_ns 1.174, hold_slack_ns 0.11,
  setup_slack_fast_ns 2.506, hold_slack_slow_ns 0.145, drc_errors 0, density_errors 8, equiv_fail 0,
  lvs_mismatch 0, core_area_um2 85642, cell_count 2503. Rows flow_setup, flow_hold, flow_drc and
  flow_equiv were met (flow_lvs was written after this run started). Under signoff, `nproc` gave 1,
  so OpenROAD used one thread ("Using 1 thread(s)") and run_drc.py ran in its single-process mode.
  The routed database was the same as in the 2-thread run of 23:33: the flow's log gives the same
  sha1 for placement, the tree, and global and detailed routing. So the figures were equal too. Wall 13.9 min, CPU 14.0 min (user 13.79, sys 0.19). The flow took 402 s
  (detailed routing 334 s), the DRC deck 339 s (main tables 89 s, the extra rules `sg13g2_maximal`
  245 s), density 9 s and LVS 45 s.
- `taskset -c 6,7 signoff sim signoff/pukar.toml flow -j 2`, with row flow_lvs, 2026-12-23 00:10.
  OpenROAD again used one thread. The figures were the same as above, and all five rows
  (flow_setup, flow_hold, flow_drc, flow_equiv, flow_lvs) were met. Wall 14.7 min, CPU 14.8 min
  (user 14.56, sys 0.23). The flow took 430 s (detailed routing 357 s), DRC 354 s and LVS 46 s. This
  is the longest run; the bench's time-out is twice it, 30 minutes.

**CPU time and the issue's 10 minutes.** Each run costs about 14 to 15 CPU-minutes, on 1 thread
or 2. On one thread that is 13.9 to 14.7 wall minutes, past the issue's 10 minutes of CI time if those are one
worker's minutes. The two largest parts are detailed routing (3 to 6 min) and the kit's extra DRC
rules (4 min of 5.6). The kit's DRC README (Usage) says those rules "have not been verified or tested
and may be slower", and `--disable_extra_rules` turns them off. They stay in because they are part of the kit's default deck.

A denser floorplan does not help. CORE_UTILIZATION 55 % and PLACE_DENSITY 0.70, on a scratch copy
(flow only, 2 threads, 00:26), gave a core of 62510 um2 (85642 at 40 %) but a longer detailed routing: 242 s
against 185 s, and 298 s for the flow against 235 s. The flow keeps 40 %.

**With 8 cores (estimate, not run).** Detailed routing (172 s on 2 threads) and the DRC parts
(207 s for about 40 parts on 2 workers) take most of the time, and both spread over threads. With
`nproc` = 8 on an idle machine, the run should take about 4 minutes. Under signoff, `nproc` is what
signoff leaves the command: 1, with `-j 1` and with `-j 2` alike.

**Plot.** `docs/plots/flow_pukar_ctrl.png` (`make flow-plot`, layout/plot_layout.py) shows the final
GDS of the run of 23:33 on the current RTL (`build/flow`). Its routed database equals the signoff
sim run's, step by step.

**RLG_EN on the falling edge, on main (2026-12-23).** With the controller's RLG_EN flop on clk_ref's
falling edge (review F16) merged, `signoff sim signoff/pukar.toml flow` (one thread, 12.8 wall
minutes): setup slack 1.293 ns (slow), hold slack 0.100 ns (fast), 1.571 and 0.147 ns at the other
corners, drc_errors 0, density_errors 8, equiv_fail 0, lvs_mismatch 0, core 84,943 um2, 2,425 cells
and 13,678 fill cells. `flow/report.tcl` now finds RLG_EN's flop by its name (`RLG_EN$_DFF_NN0_`:
negative-edge clock and reset), fails unless there is exactly one, and prints its half-period path's
slacks: rlg_en_setup_ns 7.162 (clk_ref's rise at 0 to its fall at 9 ns of the SDC's 18 ns period;
data at 1.902 ns, the flop's clock at 9.318 ns) and rlg_en_hold_ns 9.106 (the second signoff sim run,
build/flow2). A first version read both paths with two calls of find_timing_paths before reading
either slack, and OpenROAD stopped with signal 11 in getProperty: a later search frees the earlier
path ends, so each slack is read before the next search.

**Run time on one thread (2026-12-23, branch flowfast).** In the clean-clone CI run of 49fd3f9
(build/signoff/pukar/spec/flow/tt of that run) the bench took 18.2 wall minutes on one thread:
global routing 63 s, of which its pin access was 51 s; detailed routing 478 s (pin access again
61 s, then iterations of 148, 124, 112 and 25 s with 892, 332, 223 and 0 violations, nearly all
Metal2 spacing and shorts); the DRC deck 393 s (main tables 85 s, extra rules 304 s); density 10 s;
LVS 70 s. Tries, each `OMP_NUM_THREADS=1 /usr/bin/time -v bash flow/run.sh` on a copy of the tree
under /tmp (the machine loaded by other jobs, so times vary by some tens of per cent), one
setting added at a time; violations after each detailed-routing iteration, then the time of
detailed routing's pin access and iterations:
- A, PLACE_DENSITY 0.45: 713, 279, 204, 0; 59 + 124, 82, 92, 27 s; routing 390 s. Stopped after
  routing.
- B, PLACE_DENSITY 0.65 with CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT 1: pin access
  17 s in global routing; 804, 169, 147, 4, 0; 23 + 136, 82, 68, 35, 1 s; routing 348 s. Setup
  0.924 ns, hold 0.102 ns, 2444 cells. Stopped in the DRC deck.
- C, the CI setting with TopMetal1 and TopMetal2 tracks on the Metal1-5 grid (make_tracks.tcl):
  894, 344, 222, 6, 0; 38 + 127, 102, 89, 24 s; routing 385 s. Stopped after routing.
- D, B and C together: pin access 13 s in global routing; 830, 165, 114, 2, 0; 11 + 84, 54, 53,
  14 s; routing 221 s. The placement is B's (the same global wirelength), and each iteration took
  a fifth to two fifths less time than B's; C's took 14 to 18 % less than the CI run's (the loads
  differed). Setup 0.924 ns, hold 0.102 ns. Stopped in the DRC deck.
- E, D with Metal2's global-routing adjustment at 0.5 (the others 0.3, fastroute.tcl): global
  routing 19 s (pin access 12 s); 634, 125, 94, 0; 10 + 64, 54, 45, 8 s; routing 185 s. The whole
  bench ran: wall 13.5 min, CPU 13.1 min (user 776.7 s, sys 9.9 s); flow 4.6 min, DRC 439 s (main
  tables 121 s, extra rules 311 s: the deck's time did not fall, the GDS has as many polygons),
  density 10 s, equivalence 2.4 s, LVS 64 s. setup_slack_ns 0.930, hold_slack_ns 0.102,
  setup_slack_fast_ns 1.576, hold_slack_slow_ns 0.110, drc_errors 0, density_errors 8,
  equiv_fail 0, lvs_mismatch 0, core_area_um2 84943.0, cell_count 2444, rlg_en_setup_ns 7.284,
  rlg_en_hold_ns 9.087.
E is the flow's setting. The padding costs 0.36 ns of setup slack (1.293 to 0.930 ns at slow) and
19 cells; the core is the same. No setting tried started the router near zero: its first pass still
left 600 to 900 violations, Metal2 spacing and shorts, so it still took three or four iterations. The DRC deck,
now the largest part, is the kit's and runs unchanged.
Validation: `OMP_NUM_THREADS=1 /usr/bin/time -v signoff sim signoff/pukar.toml flow --corner tt
--out build/signoff/flowfast` with setting E, 2026-12-23 06:21, beside try E's own run: the same
routing (634, 125, 94, 0 violations), global routing 36 s, detailed routing 268 s, the flow 6.7 min,
DRC 415 s (main tables 103 s, extra rules 308 s), density 14 s, LVS 48 s; wall 14.9 min, CPU
14.8 min (user 873.6 s, sys 13.8 s). Figures: setup_slack_ns 0.93, hold_slack_ns 0.102,
setup_slack_fast_ns 1.576, hold_slack_slow_ns 0.11, drc_errors 0, density_errors 8, equiv_fail 0,
lvs_mismatch 0, core_area_um2 84943, cell_count 2444, rlg_en_setup_ns 7.284, rlg_en_hold_ns
9.087; rows flow_setup, flow_hold, flow_drc, flow_equiv and flow_lvs met.
In the clean-clone CI run of 583e4f4 (2026-12-23, setting E) the bench took 9.0 wall minutes
(18.2 in that of 49fd3f9 before it), within the issue's 10 minutes of CI time; the pending row
flow_time is removed. The same bench took 13.5-14.9 minutes on the loaded machine above, so the
figure follows the machine's load.
