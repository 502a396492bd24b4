# controller: a 7-bit trim with background offset tracking

The issue "The static error at the realigned node", part 2, the controller's part (the design
review, D3 and F10): TRIM widens from 5 to 7 bits and the controller follows the offset's drift
with realignment on. The ofscal cell itself (the trim delay, the EARLY flop) is not built; this is
the controller, its bench and its register map (`docs/controller.md`, sections Sequence, Offset
tracking, Register map).

## What was chosen, and why

**The trim.** Codes 0 to 127, 64 at the centre and at reset: the analog trim is to be a delay in
the PFD's reference path of about +-100 ps in steps of at most 3 ps. The bench's plant takes 1.6
ps a step (+-102 ps) and, in two calibration cases, 3 ps.

**The search.** Seven successive-approximation trials (32 periods to settle, 16 EARLY samples, a
strict majority), then two final trials at c and c + 1 (32 periods, 32 samples each), keeping the
code whose count is nearer an even toss; 464 periods (9.3 us) in all. The final pair was added
after the first run; see "Design failure" below.

**The register.** CALEN and the tracking controls sit in a new register, 6 CALCFG: [0] CALEN,
[1] OTEN, [4:2] KSEL, [6:5] VSEL, [7] TEND (read-only). LOCKCFG has no free bit (LKN, LOSN,
BLANK fill it), and TRIM's eight bits now carry a 7-bit code, so the controls need a register of
their own; one register holds them all, and the flag sits beside the controls that cause it.
TRIM's bit 7 is not ignored: a written value of 128 to 255 would be a code beyond the trim, so the
write is refused (STATUS.ERR, nothing changes), as NSEL = 3 is. Every CALCFG value is meaningful,
so none is refused.

**K, the periods from one withheld window to the next: 16 << KSEL, 16 to 2048, 256 at reset.**
A withheld window lets one period in K run with the loop's residual static error instead of being
realigned: a disturbance at fref / K (195 kHz at reset). After the trim the residual is a step or
two (a few ps); a phase pulse of 3 ps once every 256 periods puts its lines near -96 dBc by
estimate (2 pi 400 MHz x 3 ps / 256 = 3e-5 rad, half of it in each sideband), against the -39 dBc that the fit bench predicts
from the untrimmed pump offset (the README, jitter rows). The lower end, 16, leaves the
synchroniser's four-edge latency and the realignment's recovery (0.4^n at beta 0.6, under 1 % in
five periods) inside one interval; the upper end, 2048 (24 kHz), keeps the line below the loop's
bandwidth without making tracking slow (below).

**V, votes a step: 8 << VSEL, 8 to 64, 16 at reset.** More than V/2 early votes move the code up
one step, fewer move it down, exactly V/2 moves nothing. One step at most every K V periods: 82 us
at reset, 2.6 us (16 x 8) to 2.6 ms (2048 x 64) over the fields. The drift to follow is about 40
ps over -40 to 125 C (the extracted replica_offset: 33.9 ps at tt, 41.1 ps at fs, about 25 steps),
which takes minutes in the product; even the slowest setting could follow a drift a thousand times
faster. The fastest, 128 periods a step, still leaves the loop its 32 periods of settling (the
search's WAIT) four times over. At the crossing the majority tosses, so the code dithers by a step
every K V periods or so; larger V makes that rarer.

**The EARLY timing** (the comment at the head of `rtl/ctrl_ofscal.sv`). With clk_ref edges E0,
E1, ...: skip rises at E0, the RLG_EN pin falls at E1 for one period; wingen samples RLG_EN at A3B
just before each injected edge, and RLG_EN changes only after the window in progress opened (the
wingen cell's note), so the window at E1's reference edge still opens and the one at E2 is
withheld. ofscal's flop takes the valid EARLY at that injected edge, a little after E2; ctrl_sync's
first flop takes it at E3 and its second at E4; the vote is counted at E5 (a 4-flop tag beside the
synchroniser). At E2 and E4 the first flop takes the tosses of the windows at E1 and E3, and those
are never counted. This rests on EARLY changing after E2 has reached the synchroniser: the
injected edge lags CLKR through the reference buffers and the injector, but the margin is that lag
less the controller's clock insertion; a cell that launched EARLY before the controller's edge
would move the valid value to E2 and make the tag one edge late. The ofscal cell should hold it
so, or retime EARLY on REFD's falling edge as lksense does for LK, which keeps E3 with half a
period of margin either side.

**The flag.** CALCFG.TEND is live: high while the code is 0 or 127. A sticky flag would need a
clear and would keep reporting an end that the drift has since left; the live one clears by itself
when the offset comes back inside the range (the bench checks both).

**STATUS.RLG** is flopped from the state alone (realignment on), not from the RLG_EN pin, so the
withheld windows do not make it blink; with tracking off it is what it was.

**Pauses.** Tracking runs only in LOCK with RLGEN and OTEN. Elsewhere (band steps, loss of lock,
a relock's search, RLGEN off) the K count restarts and the votes in flight are dropped; the tally
is kept. A TRIM write restarts the tally.

## Design failure: the 7-step search missed a step

**What failed.** Logic bench, first run with the 7-bit search (the two final trials not yet
there): at an offset of +45 ps (1.6 ps a step, EARLY noise 1 ps rms) the search ended at code 91,
the plant's zero at 92.12: 1.12 steps, outside the one step the search must land in. The other
eleven offsets passed.

**Cause.** The successive approximation keeps the highest code that votes early. The trial at 92
sat 0.2 ps below the crossing, where EARLY is early 58 % of the time and a strict majority of 16
fails about four times in ten; the bit was dropped and the search ended a step lower. With the
noise now near a step (0.63 step rms, against 0.4 step with 2.5 ps steps), a trial just below the
crossing is often misjudged. A Monte Carlo of the algorithm (20000 offsets uniform
over codes 5 to 120, sigma 0.625 step, Python, not kept in the tree) put 10.7 % of searches more
than a step from the zero, 1.63 steps at worst.

**Fix.** Two final trials, c and c + 1, each with 32 samples, and the code whose count is nearer
16 of 32 is kept (a tie keeps c). The crossing lies near one of them, and that one's vote is the
nearer to an even toss whatever the noise's size, as long as it is symmetric. The same Monte
Carlo: 0 of 20000 beyond a step at sigma 0.625 step (0.85 at worst), 0.1 % at sigma one step. Cost:
128 periods (2.6 us) at each calibration. Logic bench: all twelve calibration cases pass, in-range
codes within 0.50 step of the zero.

## What ran

- `cd /work/wt-ctrl && SIGNOFF_DIR=/tmp/ctrl-logic bash tb/run_logic.sh`, 2026-12-22, the
  committed RTL and bench: failures 0, checks 486, lint_warnings 0, latches 0, synth_cells 1983
  (1481 before); 714748 reference periods simulated, 28 s on one core (about 4 s before: the two
  temperature ramps take most of it).
  - search: the nine in-range offsets land at 0.00 to 0.50 step from the plant's zero; 120 ps,
    -120 ps and 200 ps (3 ps steps) end at 127, 0 and 127 with TEND.
  - tracking, tt law (+24.5 ps at -40 C to -9.4 ps at 125 C), reset values (K 256, V 16), -40 ->
    125 C in 400000 periods (8 ms): code 79 -> 58, zero 79.31 -> 58.12, 97 steps, at most 1.35
    steps from the zero in the ramp and 0.88 in the 20000-period hold; 1638 windows withheld; two
    band steps, no trim step while paused; no loss of lock, no slip.
  - tracking, fs law (+21.9 to -19.2 ps), K 64, V 8, 125 -> -40 C in 100000 periods (2 ms): code
    52 -> 77, zero 52.00 -> 77.68, 207 steps, at most 1.53 steps in the ramp and 1.32 in the hold;
    1871 windows withheld; two band steps.
  - the bench's ramps run 10^4 to 10^5 times faster than the product's minutes of drift, and the
    code still follows within two steps.
- The same bench on a copy with the vote taken one edge early (`tag[2]` for `tag[3]`, a trial in
  /tmp, not committed): 14 failures, among them every vote flagged as a windowed period's toss
  and the ramps 13 to 26 steps off; the vote check does see a timing slip.
- `model/cosim/pukar_cosim.sv` (the fit bench's wrapper): it now writes CALCFG = 0x30 (calibration
  and tracking off) where it wrote TRIM = 0x10; TRIM keeps its reset code 64. Built as the fit bench
  builds it (`ngspice vlnggen pukar_cosim.v` and the eight rtl/ files, in /tmp, as
  `model/behav.py`'s build_ctrl does): no %Error or %Warning, pukar_cosim.so written (ngspice-45,
  Verilator 5.046). Its outputs compared under Icarus against the previous commit's wrapper and
  RTL, driven by the bench's plant (power-up at -40 C, a ramp to 125 C over 20000 periods, three
  band steps, a forced loss of lock; 30000 periods): all 31 output bits identical every period.
  The fit bench's deck (`model/behav/ctrl_loop.sp`) was not run.
