# ofscal: the offset trim delay and the EARLY detector (the design review, F10)

The cell `ofscal` holds a 7-bit trim delay in the PFD's reference path (REFD in, the pfd's REF
out), a copy of it fixed at the centre code 64 in the divider's path (DIVRT in, the pfd's FB out),
and the EARLY detector that the controller's search and tracking read (the PUKAR controller
document, ofscal). Schematic only; no layout yet.

## Trim: topology and sizes (ip/ofscal.spice, subcircuit ofscal_dly)
RIN -> inverter 0.9 / 1.8 um -> driver 8 / 16 um -> rppd 0.5 x 2.2 um (about 0.9 kohm) -> node x
-> receiver 1 / 2 um -> output inverter 1 / 2 um -> ROUT. x carries 96 unit MIMs fixed and seven
binary banks of the same unit MIM (cap_cmim 1.14 x 1.14 um, the smallest the rules allow: TopVia1
0.42 um plus 0.36 um enclosure each side), bank k being 2^k units switched to VSS by 2^k NMOS of
0.3 um. Only rising edges are trimmed (the PFD's flops take those); RIN rising makes x rise
through the driver's PMOS and the resistor.

Why an RC: the step is R x Cunit x ln 2, and R and C are passives whose corner spread is +-10 %
each (rsh_rppd 234-286 ohm/sq, cap_carea x 0.9-1.1), so the mean step at ss, 1.14 V, 125 C is 1.57 x
the one at ff, 1.26 V, -40 C (2.69 against 1.71 ps), inside the 1.89 that "at most 3 ps" and "+-100 ps over 64 codes"
leave. Binary weights are built of the one unit (m = 2^k, switches likewise), so that each bit's
on and off capacitance is exactly its weight times the unit's; the schematic has no weight error.

### Measured (signoff sim, schematic, ideal 40 ps edges; 2026-12-22)
`signoff sim signoff/pukar.toml ofscal --corner C [--at temp=T] --out /work/scratch-ofscal/run3-...`,
with the cell's RIN dummy at 0.72 / 1.44 um and the bench's proposed pfd REF dummy at 0.42 / 0.63 um
(the trim as committed; the g1 dummy flop came after these runs and does not touch the trim, whose
bench holds A1 and JT low):

| corner | d(0) | d(63) | d(64) | d(65) | d(127) ps | range below / above centre | step max / min | monotonic | fb_match | fb_match, pfd as it stands | refd_load_ff | divrt_load_ff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 500.54 | 638.48 | 640.60 | 642.74 | 774.37 | 140.07 / 133.77 | 2.282 / 2.082 | 1 | +0.007 | +8.05 | 17.62 | 5.43 |
| tt -40 C | 510.19 | 651.07 | 653.26 | 655.50 | 789.25 | 143.08 / 135.99 | 2.330 / 2.112 | 1 | -0.052 | +7.61 | 17.61 | 5.44 |
| tt 125 C | 501.56 | 638.59 | 640.71 | 642.83 | 774.31 | 139.14 / 133.61 | 2.263 / 2.086 | 1 | +0.065 | +8.60 | 17.69 | 5.41 |
| ss 1.14 V 125 C | 652.83 | 825.26 | 827.94 | 830.60 | 994.69 | 175.10 / 166.75 | 2.838 / 2.605 | 1 | -0.034 | +10.49 | 16.83 | 5.19 |
| ff 1.26 V -40 C | 390.19 | 499.56 | 501.22 | 502.91 | 607.80 | 111.03 / 106.58 | 1.839 / 1.641 | 1 | +0.053 | +6.31 | 18.58 | 5.69 |

Every code's delay is in trim.txt in each run folder. The load figures are specified at tt 27 C
(17.62 fF against 17.66); the other rows show how the charge moves with the corner, as A3B's does.
The tightest margins: the range above centre at ff_cold (106.6 ps against 100) and the largest step
at ss_hot (2.84 ps against 3). The trim's own mean delay (501-828 ps at code 64) is cancelled by the
FB copy; what is left, fb_match_ps, adds directly to the static error: within +-0.07 ps at all five
points with the pfd's REF dummy changed as proposed, 6.3-10.5 ps with the pfd as it stands.

Earlier runs of the same trim (run-C folders, commit 84b7967: RIN dummy 0.6 / 1.2 um, proposed pfd
dummy 0.48 / 0.72 um): refd_load_ff 16.91 fF and fb_match_ps +0.71 ps at tt (+0.91 ss_hot,
+0.58 ff_cold); then 0.74 / 1.48 um and 0.40 / 0.60 um (run2-tt): 17.74 fF and -0.23 ps; the sizes
now are interpolated between those.

### What was tried and failed (scratch decks under /work/scratch-ofscal/tune, tt/ss_hot/ff_cold)
- Driver 4 / 2 um, rppd 2.4 um, no fixed MIM: steps 3.3 ps at tt, and 4.5 ps at ss_hot against
  2.5 ps at ff_cold (ratio 1.84: the 4 um PMOS's share of R moves with the corner).
- Driver 12 / 6 um, rppd 1.5 um, no fixed MIM: ratio 1.71, but the steps fell along the code (at
  tt 2.65 ps near code 0, 1.8 ps near 127) and the range above centre was 90.6 ps at ff_cold.
  Cause: with x lightly loaded the RC's time constant was shorter than the driver's own edge, and
  the delay grew by nearly R x C a unit there, against 0.69 R x C once the time constant dominates.
  Fix: 96 unit MIMs fixed on x (time constant about 0.2 ns at code 0); steps now within 2.08-2.29 ps
  at tt over all 128 codes.
- 32 fixed units, driver 8 / 4 um: first steps 3.33 ps at ss_hot (over 3).

### Loads and the match at the centre code
Charge of one rising edge over VDD, ideal 40 ps edges, tt 27 C (scratch deck
/work/scratch-ofscal/tune/load.sp, and the bench):

| pin | load | fF |
|---|---|---|
| the pfd's REF pin as it stands | sg13g2_buf_2 and the REF dummy 1.26 / 1.91 um | 9.03 |
| the pfd's REF pin without dummy | sg13g2_buf_2 | 3.30 |
| the pfd's FB pin | the down flop's clock and sg13g2_dlygate4sd1_1 | 5.47 |
| lksense's REFD (UP, DN low) | | 8.45 |
| ofscal's FBIN (bench divrt_load_ff) | the trim's input inverter | 5.43 |
| REFD with ofscal (bench refd_load_ff) | ofscal's RIN (trim input and its dummy 0.72 / 1.44 um) and lksense | 17.62 |

- REFD's load: with ofscal between REFD and the pfd, REFD drives ofscal's RIN and lksense only;
  the pfd's REF dummy then hangs on ROUT and no longer loads REFD. ofscal carries REFD's dummy itself
  (XMDN/XMDP on RIN, 0.72 / 1.44 um): REFD then draws 17.62 fF at tt 27 C, against A3B's 17.66.
- DIVRT's load: ofscal's FBIN draws 5.43 fF, what the pfd's FB pin drew (5.47 fF), so DIVRT's edge
  does not move against the pfd's own ref flop output, which keeps its load.
- The pfd's REF dummy must change: with it as it stands, ROUT carries 9.03 fF and FBOUT 5.47 fF, and
  the REF path is 6.3-10.5 ps later than the FB copy at code 64 (fb_match_pfd_now_ps above). Cut
  to 0.42 / 0.63 um, the two paths match within +-0.07 ps at the five points run.

## EARLY: the detector
A mutual-exclusion element of two kit NAND2 (each with its own signal on pin A, the other's output
on pin B) between A1 and a tap on ji; a kit flop clocked by that tap through two
sg13g2_dlygate4sd1_1 captures it. Two options were compared on the extracted rlg_core
(build/extracted/rlg_core_sim.spice from `make venv layout`, WIN held low, IB 10 uA, VCTRL 0.5 VDD,
band 14 / 8 / 24 at tt / ss_hot / ff_cold, REF stepped in phase a period at a time; scratch deck
/work/scratch-ofscal/det/det.py on a scratch copy of the extracted netlist with a tap on ji):

- the pins that exist: a kit flop with D = A1, clock = REFI;
- a tap on ji built as A1's (rlg_tap, pin JT, the same cell on jib as its dummy, wiring capacitance
  copied from A1's extracted net), with the mutex on A1 and JT, and a kit flop D = A1, clock = JT.

Pin lags against the node crossings (a1 - a1b and ji - jib zero crossings), the same runs, flat
over the sweep except at ss_hot where A1's lag grew with the error:

| corner | A1 after a1 | REFI after ji | JT after ji | REFI - A1 | JT - A1 |
|---|---|---|---|---|---|
| tt 27 C | 254.4-257.0 | 182.5-189.3 | 255.0-263.8 | -65.6 | +8.7 |
| ss 1.14 V 125 C | 265.3-273.0 | 182.0-184.6 | 260.7-264.3 | -82 to -89 | -3 to -10 |
| ff 1.26 V -40 C | 250.1-251.2 | 171.1-173.4 | 234.5-237.3 | -79.5 | -16.5 |

A detector on the pins decides where the pin edges coincide (plus its own offset), that is at a
true error of about -(pin skew): REFI's flop flips near +66 to +89 ps plus the flop's setup time,
and that point moves by about 24 ps over the corners. The matched tap does better but not well
enough: its lag differs from A1's by +8.7 ps at tt, -3 to -10 ps at ss_hot and -16.5 ps at ff_cold,
so that a symmetric arbiter on them would decide at a true error of about -8.7 ps at tt and
+16.5 ps at ff_cold, a 25 ps spread over the corners against the 5 ps allowed. The cause lies in the
inputs, not in the arbiter: ji's edge (the injector, 2.5 x a ring stage, its bank 2 x, on vrr)
has a different shape from na1's, and a single-ended tap turns a different shape into a different
lag. Neither option meets the 5 ps; the tap on ji is the better of the two and is what the cell
now takes (port JT in REFI's place), pending a detector that compares the differential
crossings (below).

### Decision points measured, and what is not yet measured
The sweeps (run L of det.py: REF stepped about +1.2 ps a period at tt and +1.5 ps at ff_cold after 16
periods of settling; at ss_hot the ring's period was still lengthening and the error ran from +9 to
+551 ps, so ss_hot's sweep missed the region) recorded the pin lags above. The EARLY flop itself did
not give a usable decision point:
- In the first sweeps the capture flop (one sg13g2_dlygate4sd1_1 after JT) was clocked 60 ps after
  the element had settled and kept its old state; two delay cells now.
- In the second sweep at tt (x from -14 to +10 ps after one period at -58 ps) the element's own
  output g2 shows the decision: JT won at x = -58 ps, A1 won at every x from -14 ps on, although at
  x = -14 ps JT led A1 at the pins by about 5 ps. The element was not symmetric in that deck: its
  capture flop's D input loaded g2 only; the cell now carries the same flop on g1 as a dummy (not
  yet run). So at tt the decision point lies between -58 and -14 ps of true error; it was not
  located more closely.
- The capture flop in that deck never went high (EARLY stayed 0 in every period), while the same
  flop and element driven by a replay of that run's A1 and JT waveforms (a separate deck, Sparse,
  2 ps step) captured 0, 1, 1, 1 as the element decided. The cause in the long deck (KLU, 20 ps
  step ceiling, rshunt) is not found.

The figure that does not depend on those faults: even an ideal symmetric arbiter on the two
single-ended taps decides at a true error equal to minus the pins' skew, -8.7 ps at tt, +3 to +10
ps at ss_hot and +16.5 ps at ff_cold, a spread of 25 ps against the 5 ps allowed. The pins that
exist (REFI) are worse: 66-89 ps plus the flop's setup, moving by about 24 ps.

## What must change outside the cell (exact)
1. ip/rlg_core.spice: a tap on ji for the detector, rlg_tap as A1's, with the same cell on jib as
   its dummy, and a pin JT:
   `XTJ2 ji JT VDD VSS rlg_tap` and `XTJ2B jib tj2b VDD VSS rlg_tap`; JT added to rlg_core's
   ports (after CLKR). JT's load must equal A1's: A1 drives fcnt's clock and ofscal's detector, so
   JT needs a dummy equal to fcnt's CLK input beside ofscal's detector input (fcnt's clock stage
   is not a kit cell; a copy of fcnt_tff0's clock input or a measured MOS dummy). With the pin
   skews above, this tap alone does not meet 5 ps (see the EARLY section).
2. ip/pfd.spice: the REF dummy XMDN/XMDP from 1.26 / 1.91 um (two fingers) to 0.42 / 0.63 um (its
   role now: the pfd's REF pin draws what its FB pin draws, so that ofscal's two outputs carry
   equal loads); REFD's share moves into ofscal (XMDN/XMDP there).
3. ip/pukar_core.spice: `xofs refd divrt refp fbp a1 jt T6 T5 T4 T3 T2 T1 T0 early VDD VSS ofscal`,
   the pfd as `xpfd refp fbp up upb dn dnb VDD VSS pfd`, lksense stays on refd; T6..T0 and EARLY
   become pukar_core ports for the controller; rlg_core's new JT pin wired to ofscal.
4. The ring bench's REFD load (17.7 fF) stays as it is; its A1 load should become fcnt plus
   ofscal's detector input when the detector is settled.

## Open
- The detector's 5 ps is not met by either option measured; the next try is a differential
  detector: one equal comparator on (na1, na1b) and one on (ji, jib), each a differential pair that
  switches at its pair's zero crossing, into the same mutex, so that the decision follows the
  crossings that define the error rather than single-ended thresholds.
- The mismatch of the two trims (random, not in these schematic runs) adds to fb_match; the bench
  runs no mismatch samples yet.

## State on main
`ip/ofscal.spice`, `bench/ofscal.sp` and this note are on main; the cell is not wired into
pukar_core and not a sign-off cell, and the deck is not listed in `signoff/pukar.toml` (the runs
above listed it as a row-less bench in a working tree of its own). Both go in with their rows when
the detector meets its target and the cell is wired (the static-error issue, part 2); until then
`signoff/pending` (ofscal) says so.
