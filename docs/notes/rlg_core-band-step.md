# rlg_core: band step over 5 % at the bank's fast end

## What failed

The specification's block list asks that each band step be at most 5 % of frequency; the locked
row band_step reads the ring bench's step_max_pct. The bench took that step only for the adjacent
pairs whose overlap reaches 340-460 MHz, so bands 0-5 were never judged. Taken over every adjacent
pair of the 32 bands at the window centre (bench/ring.sp, first change), the ring bench on the
extracted rlg_core as on main (`signoff sim signoff/pukar.toml ring --corner C --at temp=T
--samples 0`, 2026-12-24) gave step_max_pct 5.228 at ss_hot -40 C (bands 1 to 2, 589.10 to 559.84
MHz) and 5.138 at ss_hot 27 C; 4.115-4.977 at the other 13 points.

## The bench's fast end

Two readings of the bench hid part of the fault; both are fixed in bench/ring.sp.
- Each sweep's first run starts from another control voltage's vr and settled 4 periods; at
  ss_hot -40 C vr was still rising there and band 0 read 611.7 MHz against 617.4 settled (a
  scratch deck of the same netlist timing each period from the 2nd to the 21st: settled from the
  9th). The first run now settles 9 periods: step_max_pct 5.338 at ss_hot -40 C (bands 1 to 2).
- Every other band is timed over its 2nd-3rd period from the previous band's vr, which reads the
  fast bands 0.2-0.4 % above their settled frequency (the scratch deck, 4 periods timed from the
  10th: codes 1-8 +0.37 to +0.14 %, codes 15-16 equal). Band 0 timed settled against band 1 timed
  early read the 0-to-1 step 0.4 point short (4.62 against 5.05 % settled). The first band of each
  sweep now runs twice: once to settle vr, then timed as every other band is.

## Cause

Two parts, both at the fast end, where the node's total capacitance is least:
- B0's own step is its share of the fast end's whole node capacitance: 5.05 % (settled, scratch
  deck) between bands 0 and 1 at ss, 1.14 V, -40 C on main's bank. No choice of B1-B4 moves it.
- The bank is not binary in the period that each bit adds. An open bit leaves its MIM in series
  with its bottom plate's own capacitance (switch drain, Metal5 tab and Metal3 drop, about 2 fF
  drawn), so a bit adds its MIM less a near-fixed share, and B0 loses the largest part of its 7.4
  fF. On the ring bench (ss_hot -40 C, means over the bank) B1 added 2.10 times B0's period, B2
  4.19, B3 8.47, B4 16.8, so each step where B0 turns off and a higher bit on is larger than B0's
  own: bands 1 to 2 5.34 %, 3 to 4 4.86 %.

Shrinking the bits alone cannot meet both: B0's step needs B0 smaller, and a bank scaled down as a
whole raises fmin at ff_cold -40 C (320.2 MHz, 340 the limit) past 340.

## Attempts

1. B1-B4 at 0.93 of binary in area, nothing else (scratch deck: main's extraction with the MIMs'
   l scaled, ss -40 C, VCTRL 0.5 VDD, settled): bands 1 to 2 4.63 %, 3 to 4 4.16 %, but 0 to 1
   still 5.05 %; ff -40 C band 31 at VCTRL 0.35 VDD 338.2 MHz (fmin's own point). Not taken.
2. A fixed MIM on every ring and replica node, 2.2 x 6 um (about 20 fF; twice on ji and jib, in
   r1's XCR1 on r1), drawn over the taps (layout as now, CFL 6). Its first draw failed DRC:
   J's MIM 0.53 um from rlg_bankj's TopMetal1 node strip (MIM.e, TM1.b) and a 0.8 um TopMetal1
   step where row 8's strap met the bank's pad (TM1.a); the MIMs moved 0.2 um off the bank, J's
   strap covers its MIM's length and every strap runs to the pad's far edge. Then DRC and LVS
   passed (`signoff run signoff/rlg_core.toml`), area unchanged. (With 2.2 x 3 um, row 8's MIM
   and strap overlapped only 0.3 um, a TopMetal1 neck under TM1.a: it is centred 1.4 um up, not
   2.9.) Ring bench at all 15 points: every row met,
   step_max_pct 3.68-4.64 (worst ss_hot -40 C), fmin 194.5-303.1, fmax 500.8-732.7 MHz, overlap
   4.49-11.48 %, drift 7.64-9.39 %. But the realignment part of the fit bench (model/realign.py's
   deck run alone by a scratch driver on the ring bench's run folder, band nearest 400 MHz at
   VCTRL 0.5 VDD, that band's vr and period) at ss_hot 125 C: beta 0.6003 and offset_ps -37.36 at
   band 5 (396.27 MHz), against 0.6464 and -33.20 for main's rlg_core at band 8 (395.80 MHz) with
   the same driver (the fit bench's own run of 0dce10b: 0.6473, -32.92). Bands 4 and 6 gave 0.591
   and 0.614: beta follows the frequency smoothly, so the drop is the change's, not the
   measure's. What-ifs on main's extraction with ideal MIMs at ss_hot 125 C, band 5: all nodes
   0.6015 / -36.18 ps; without ji's and jib's 0.6187 / -64.91 ps; without a1's, a1b's, ji's and
   jib's 0.6065 / -36.50 ps. Left out: realign_beta (at least 0.6) kept no margin.
3. Both halves, smaller: B1-B4 at 0.93 of binary in area (l 4.13 and 8.26 um for 4.44 and 8.88,
   w unchanged, switches unchanged; rlg_bankj likewise) and a fixed MIM of 2.2 x 3 um (about 10
   fF) on every ring and replica node, 2.2 x 6 um on ji and jib, r1's in XCR1 (2.2 x 7.4 um).
   Scratch deck with ideal MIMs first: ss -40 C steps 4.69 % (0 to 1) and at most 4.31 % after,
   ff -40 C band 31 at VCTRL 0.35 VDD 328.8 MHz, and at ss_hot 125 C beta 0.6446 and offset_ps
   -32.04 at band 7 (396.5 MHz). Taken; drawn and run below.

## Attempt 3 drawn

rlg_bank's C1-C4 at 0.93 of binary in area and the nodes' fixed part (XCF1..XCF4B, XCF00,
XCF00B, XCF0, XCF0B, XCFJ, XCFJB, and XCR1 2.2 x 7.4 um) in ip/rlg_core.spice and
layout/rlg_core.tcl (fixnode: each MIM over its row's tap, its top plate on TopMetal1 to the
bank's node pad, its bottom plate down to the row's VSS rail; rlg_core's bounding box unchanged).
On the drawn bank the bits add 1.94, 3.86, 7.82 and 15.5 times B0's period (ring bench, ss_hot
-40 C, means), and the largest step is B0's own at the fast end.

Runs on attempt 3 (commit 8de8eff; `make layout`; `signoff run signoff/rlg_core.toml`: DRC and LVS pass, area
32,395 um2 as before, pending; the rows' runs by `signoff sim`, 2026-12-24):

Ring bench at the 15 points (bench/ring.sp as committed, with the first band run twice); in
brackets main's rlg_core on the bench's first change (every pair, first band settled 4 periods):

| point | step_max_pct (pair) | fmin_mhz | fmax_mhz | overlap_min_pct | drift_pct | f400_band, f400_mhz, kvco_mhz_v |
|---|---|---|---|---|---|---|
| tt -40 C | 4.209 (0) [4.806] | 267.9 [264.5] | 684.7 [724.5] | 9.71 [9.34] | 8.25 [8.31] | 15, 400.0, 139.9 [16, 395.4, 138.5] |
| tt 27 C | 4.115 (0) [4.700] | 259.7 [256.4] | 656.0 [692.5] | 8.71 [8.73] | 8.27 [8.32] | 14, 396.4, 132.0 [14, 401.8, 133.7] |
| tt 125 C | 3.982 (0) [4.535] | 252.1 [248.9] | 620.3 [653.5] | 7.36 [6.69] | 8.29 [8.34] | 12, 400.9, 118.4 [13, 397.1, 117.5] |
| ss_hot -40 C | 4.658 (0) [5.228] | 225.0 [221.9] | 604.0 [646.3] | 7.08 [6.64] | 9.40 [9.39] | 9, 405.0, 129.8 [10, 402.9, 129.2] |
| ss_hot 27 C | 4.577 (0) [5.138] | 217.3 [214.3] | 576.5 [616.0] | 6.49 [6.04] | 9.39 [9.38] | 8, 402.8, 121.5 [9, 402.1, 121.5] |
| ss_hot 125 C | 4.432 (0) [4.977] | 209.2 [206.4] | 540.4 [576.6] | 4.89 [4.67] | 9.39 [9.38] | 7, 397.3, 103.7 [8, 395.8, 103.4] |
| ff_cold -40 C | 3.833 (0) [4.644] | 324.0 [320.2] | 778.7 [818.2] | 11.68 [11.44] | 7.65 [7.64] | 23, 401.2, 142.5 [23, 400.6, 142.4] |
| ff_cold 27 C | 3.815 (0) [4.318] | 315.0 [311.3] | 747.0 [782.3] | 10.91 [10.55] | 7.68 [7.68] | 22, 396.4, 133.6 [22, 395.8, 133.4] |
| ff_cold 125 C | 3.595 (0) [4.115] | 307.0 [303.5] | 707.4 [738.8] | 9.00 [8.93] | 7.72 [7.72] | 20, 398.2, 118.1 [20, 398.9, 118.3] |
| sf -40 C | 4.190 (0) [4.759] | 279.1 [275.6] | 703.9 [745.1] | 9.11 [9.05] | 8.65 [8.62] | 17, 395.1, 129.5 [17, 398.9, 130.7] |
| sf 27 C | 4.095 (0) [4.668] | 270.2 [266.8] | 674.0 [711.7] | 8.25 [7.89] | 8.67 [8.64] | 15, 399.5, 124.4 [15, 404.9, 126.1] |
| sf 125 C | 3.947 (0) [4.480] | 261.2 [257.9] | 635.2 [669.4] | 6.61 [6.66] | 8.71 [8.67] | 13, 401.7, 111.0 [14, 397.6, 110.0] |
| fs -40 C | 4.236 (0) [4.890] | 256.0 [252.7] | 663.1 [702.1] | 10.42 [10.40] | 7.84 [7.80] | 13, 404.7, 152.1 [14, 400.4, 150.7] |
| fs 27 C | 4.161 (0) [4.738] | 248.6 [245.5] | 636.4 [671.8] | 9.72 [8.99] | 7.84 [7.81] | 12, 402.6, 143.7 [13, 398.8, 142.6] |
| fs 125 C | 4.014 (0) [4.571] | 242.5 [239.5] | 603.9 [636.1] | 8.20 [7.51] | 7.85 [7.81] | 11, 397.9, 125.9 [12, 395.5, 125.2] |

Realignment part (model/realign.py's deck alone, the scratch driver of attempt 2 on these runs'
folders): ss_hot 125 C beta 0.6402, offset_ps -33.82 (band 7, 397.34 MHz; main's 0.6464 and
-33.20 with the same driver); ff_cold -40 C 0.8471, -23.86 ps (band 23; the fit bench's run of
0dce10b on main: 0.8495, -32.37); tt -40 C 0.7627, +22.38 ps (band 15; 0.7630, +23.86); sf
-40 C 0.7801, +20.99 ps (0.7763, +23.58); ss_hot -40 C 0.6832, -1.58 ps (0.6825, +0.17); ss_hot
27 C 0.6842, -17.01 ps (0.6825, -15.16). The other nine points were not run.

Wingen bench (`signoff sim ... wingen --corner C`): lead_min_ps 226.83 / 179.86 / 250.21, close_max_ps
260.22 / 245.43 / 252.83, reopen 0 at tt, ss_hot, ff_cold (the CI run of dff4966 on main: lead
225.4 at tt and 181.4 at ss_hot, close 260.0 at tt).

Not run: the fit bench as a whole (its ring points, lksense's bound, the ramp), the startup, loop
and spur benches (about an hour a corner each for the last two), so step_agreement and the spur
are not measured on the fix; the realignment part only at the points named above.

The clean-clone CI run of 393d021 (main with attempt 3 and with the duty corrector's mend of
issue 31, 2026-12-24 from 07:50, stopped at 08:47 once the loop bench had given four corners) gave
the loop bench's step_error_pct (step_agreement's figure): tt 19.950, ss_hot 69.701, ff_cold 15.476,
fs 19.550; sf had not ended. Against the CI run of dff4966 (main's bank, the corrector before issue
31: 19.37, 47.59, 18.25, 23.57) ss_hot's looked 46 % worse, and attempt 3 was reverted on main
(ed99341) as a change that worsened a listed miss by over a tenth. That comparison was wrong: the
corrector's mend also lies on the loop bench's path (dcc loads the ring's taps), and the clean-clone
CI run of ed99341 (main's bank with the corrector's mend, the right baseline) gave tt 18.586, ss_hot
71.352, ff_cold 15.354, fs 13.669, sf 42.539. Against it attempt 3 moved tt +7 %, ss_hot -2 %,
ff_cold +1 % and fs +43 % (13.67 to 19.55, both within the limit of 20); sf was not measured on it.
The row's worst (71.35, ss_hot) is not worsened by what was measured, but fs's figure is by over a
tenth and sf's is unknown, so attempt 3 is not shown to keep the listed miss; it was not restored in
this stop, which had no time for the whole CI run that it needs. The fit bench of the 393d021 run met
realign_beta and replica_offset at all 15 points on it (beta 0.6424-0.8508, offset_ps -33.65 to
+22.24 ps); the startup bench met its rows at its 15 points without mismatch (signoff sim, 2026-12-24).

## Attempt 3 restored, and left out for the loop's lock at sf

Restored on main as 9c28b4d (8de8eff's ip/rlg_core.spice, layout/rlg_core.tcl and plots) for the
whole CI run it needed.
- The clean-clone CI run of 9c28b4d (2026-12-24, 11:40-13:28) ended SIGNOFF FAIL: the loop bench at
  sf stopped on its operating point within a minute (gmin and source stepping failed, then
  "timestep too small"), so lock and step_agreement had no value there. The caps are open at DC; the
  failure is the stepping's path, not the circuit's DC state (docs/notes/loop-op-sf.md). Every other
  row gave the figures of the stopped run of 393d021: step_error_pct tt 19.950, ss_hot 69.701,
  ff_cold 15.476, fs 19.550; band_step met at all 15 points; the fit, startup and ring rows met. The
  spur record (not judged): blocks within 1.02 ps, 1.30 ps still to move, the estimator's noise
  1.22 ps (ed99341: 2.17, 8.01 and 1.35 ps).
- 77e1bd7 gave the loop bench a second start where the deck's own operating point fails (the plain
  operating point as .nodeset). The clean-clone CI run of 77e1bd7 (from 13:50, stopped by hand at
  14:44 once the loop bench had ended) ran sf from it: the search took band 15 (401.65 MHz; on main's bank it takes 16
  and locks with realignment off at 0.889 us, the clean-clone CI run of 91a7584), the pump was released at 0.188 us, and in the gear the PFD error came from -170 ps
  (0.29-0.33 us) towards -75 ps (-114 at 0.45 us, -88 at 0.85 us, -74 at 1.19 us). It stayed within
  the 100 ps bound from 0.709 us, but 32 periods in a row would end about 1.33 us, after the 1.18 us
  by which the bench's schedule needs lock with realignment off; locked 0, no steps. The other four
  corners gave the same figures as above (their first operating point converged, so their decks were
  unchanged).

lock is met on main's bank at all five corners (the clean-clone CI run of ed99341). With attempt 3
it fails at sf, so attempt 3 is left out as a change that makes a met row fail; main's bank is back
(91a7584). Why the gear's tail at sf is slower on this bank (band 15 against 16, the ring's Kvco
there, the injector's coupling with 10 fF more on each node) was not traced.

## State

The bench change stands (every adjacent pair, the first band of each sweep settled and timed as
the others); the bank on main is as before this issue, and the row band_step is missed at ss_hot
(the clean-clone CI run of ed99341: 5.403 % at -40 C, 5.344 % at 27 C, 5.201 % at 125 C, bands 1
to 2; the other points 4.14-4.94 %) and stays pending with three attempts: 1 (weights alone) cannot
reach B0's own 5.05 % step; 2 (a 20 fF fixed MIM a node) left realign_beta no margin (0.6003 at
ss_hot 125 C); 3 (both, smaller; commit 8de8eff) meets band_step and every ring, realignment and
startup row, but the loop at sf does not lock with realignment off within the bench's schedule.
A fourth try would start from attempt 3 with the gear's acquisition tail at sf traced first.
