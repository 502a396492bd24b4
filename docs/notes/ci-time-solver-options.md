# Solver options for CI time (the design review, F15)

## Failure
CI on a slower 8-core machine of this kind ran 163.6 minutes and 973 CPU-minutes (the design review,
"Review of the drawn loop", F15): cost, not design. Among the levers that keep every judgement are
ngspice's solver options, taken only where no printed figure moves beyond its last printed digit.

## What was run (2026-12-21, this machine, 8 cores shared with other runs)
1. A whole-core test: the loop deck at tt (extracted rlg_core) with RST released at 5 ns, PRESET
   holding VCTRL at VC_MID, the reference running, 80 ns of transient (`tran 10p 80n 0 50p`), four
   variants side by side. Figures: Newton iterations, the 20th rising edge of a1 (`ta`), the second
   rising edge of DN (`td`).

   | options added to reltol=1e-3 | iterations | ta (ns) | td (ns) |
   |---|---|---|---|
   | none | 10,019 | 55.88971 | 34.93980 |
   | trtol=20 | 9,116 (-9 %) | 55.88974 | 34.93054 |
   | abstol=1e-10 vntol=1e-5 trtol=20 | 8,961 (-11 %) | 55.88942 | 34.93054 |
   | reltol=3e-3 abstol=1e-10 vntol=1e-5 trtol=20 | 8,464 (-16 %) | 55.89033 | 34.93173 |
   | klu | 10,017 | 55.88971 | 34.93980 |

   trtol moves DN's edge by 0.9 ps. KLU gives the same iterations and edges to every printed digit,
   its matrix factored in 7.0 s against 18.3 s (Sparse) over the 80 ns. Its cost, Sparse and KLU run
   side by side, twice: 175.8 and 153.9 s of user time, then 174.1 and 153.5 s: 12 % less.
2. The loop bench at tt (`signoff sim ... loop --corner tt`, three runs side by side on a loaded
   machine): without options (before), with trtol=20, and with abstol=1e-10 vntol=1e-5 trtol=20.

   | figure | before | trtol=20 | abstol, vntol, trtol |
   |---|---|---|---|
   | band | 14 | 14 | 14 |
   | first_err_ps | -200.0 | -186.0 | -184.5 |
   | t_lock_off_us | 1.0292 | 1.0092 | 1.0092 |
   | pfd_err_mean_ps / max | 34.43 / 43.93 | 38.43 / 48.09 | 35.62 / 46.42 |
   | a1_pre_err_ps | 10.85 | 8.97 | 5.91 |
   | power_mw | 2.696 | 2.569 | 2.570 |
   | ngspice CPU-minutes | 67.9 | 61.8 | 60.7 |

   trtol saves 9-11 % of the loop's CPU and moves its judged PFD error by 1-4 ps and its power by
   5 % (the supply current's average over coarser steps): not taken.
3. The ring bench at tt, its three temperatures: with abstol=1e-10 vntol=1e-5 (5 % less CPU)
   replica_offset at 27 C moved from -9.63 to -9.92 ps and beta from 0.7737 to 0.7741; with trtol=20
   as well (6 % less), band_step, band_overlap, fmax and beta moved in their third digit: not taken.
   With klu every figure of the 21 rows' values equalled the run without it to all printed digits.

4. The short benches at tt, Sparse and KLU (signoff sim, one point each): vcbuf (its 28 values: 25
   mismatch samples, settle, offset, off current), pfdcp and dcc (2 mismatch samples each) equal to
   every printed digit but the tenth or later; startup at 27 C: ring_startup 99.1977 -> 99.1906 %,
   ring_start_time 0.29549 -> 0.29552 periods, the others equal; wingen: wingen_lead 227.17 ->
   227.86 ps, the others equal. On those two the step control follows the solver's rounding
   closely enough to move an edge by a fraction of a step.

5. The whole of `.ci/run` on a clean clone (commit 87cce7e, KLU in every bench but startup, wingen
   and the .noise decks): the loop at tt against item 2's "before" (Sparse): band 14, first_err_ps
   -204.1 (-200.0), t_lock_off_us 1.0292 (the same), pfd_err_mean_ps / max 33.75 / 43.52 (34.43 /
   43.93), win_lead_core_ps 324.98 (323.93), win_close_core_ps 207.45 (207.48), power_mw 2.6951
   (2.6956); ngspice 64.9 CPU-minutes against 67.9 (both on a loaded machine). The fit bench at tt
   against its after-run under Sparse (docs/notes/fit-bench-cost.md): 118 of its 124 measurement
   lines equal; the pump at 125 C moved in its last digit (icp_ua 31.312 -> 31.311,
   icp_mismatch_pct 0.663 -> 0.662, pump_offset_ps 14.38 -> 14.41) and with it loop_gain_mhz and
   fc_off_mhz by one unit of their fourth decimal.

6. The loop bench at tt after its RLG_EN moved to the controller's clock edge (commit 4c3275c),
   three runs side by side (`signoff sim ... loop --corner tt` in three work trees, 2026-12-21,
   18:38-19:50, the machine loaded 4-10): Sparse; KLU (`.option klu` in the loop's deck); and
   Sparse with a null source (`vnoop noop 0 0`, an unconnected 0 V source: one more node and branch
   in the matrix, nothing else), to see whether the step control follows any change of the matrix.

   | figure | Sparse | Sparse with the null source | KLU |
   |---|---|---|---|
   | first_err_ps | -200.0 | -200.0 | -204.3 |
   | t_lock_off_us | 1.0292 | 1.0292 | 1.0092 |
   | t_rlg_on_us | 1.0489 | 1.0489 | 1.0289 |
   | pfd_err_mean_ps / max | 34.8317 / 44.651 | 34.8317 / 44.651 | 34.0524 / 49.2081 |
   | a1_pre_err_ps | 10.7128 | 10.7128 | 10.9497 |
   | win_lead_core_ps | 321.642 | 321.642 | 320.072 |
   | power_mw | 2.69294 | 2.69294 | 2.69388 |
   | ngspice CPU-minutes | 63.62 | 64.39 | 59.26 |

   The null source leaves every figure equal to its last printed digit: under Sparse the loop's
   figures are repeatable, not at a noise floor that any change of the matrix would move. KLU
   moves the lock by one reference period (the acquisition's 32nd period within the bound came
   one period earlier) and the peak PFD error over the judged periods by 4.6 ps, for 7 % less CPU here. Not taken.

## Fix
KLU only where every printed figure was shown equal to Sparse's: the ring, pfdcp, dcc and vcbuf
decks (`.option klu` in each). The loop and spur (whole core), fit, startup and wingen benches keep
Sparse, the project's [spice] options (reltol 1e-3) unchanged: under KLU the loop's judged PFD
error moved 0.7 ps and its window lead 1 ps (item 5), wingen's lead 0.7 ps (item 4), the fit
bench's pump offset 0.03 ps. trtol, abstol, vntol and reltol stay at their defaults. ngspice stops
a .noise analysis under KLU with an error, so a deck that selects KLU must not run .noise (none of
the four does).

The saving is therefore small: the ring bench's share of KLU's 12 % (its factor time is about 7 %
of its run), a few percent of pfdcp, dcc and vcbuf; the whole-core benches, where KLU saved 12 %,
keep Sparse.
