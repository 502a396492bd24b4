# rlg_core: clk_ref from its own buffer, and equal loads on REFD and A3B (the design review, F11)

## Failure
The plan routed the controller's clock clk_ref from REFD. REFD is also the PFD's reference, and the
PFD locks when REFD and the divider's edge (from A3B) coincide, so whatever REFD drives moves the
lock point against the realignment point, as the replica offset r does (about 1.5-2 ps a fF by
the review's estimate). In the product REFD then drove the controller's clock tree, which no bench
loaded, while the ring bench measured r with 10 fF on REFD and on A3B.

## Attempt 1 (branch `clkr`, commit 25b238c; not merged: one ring point's operating point fails; the branch did not survive the session, and attempt 2 rebuilt it from this record)
- rlg_core has a pin CLKR: its own inverter (XMR4N/XMR4P, 1 and 2 um) on rn, the first node of the
  refbuf's full-swing REF copy, ahead of the replica stages; CLKR rises with REF. pukar_core passes
  it out as the port CLKR, and docs/controller.md takes clk_ref from it. REFD drives only the pfd's
  reference input and lksense. In the layout the inverter is two more devices in the refbuf row
  (its height grows by two channel tracks, one each side: 32,395 um2 against 32,146).
- REFD and A3B carry equal loads. The charge that a rising edge draws, over VDD, at tt, 27 C
  (a deck of the blocks alone, ideal 40 ps edges: A3B at 400 MHz into the divider at N = 8 and
  wingen; REFD at 50 MHz into the pfd and lksense, 2026-12-22):

  | pin | loads | charge / VDD |
  |---|---|---|
  | A3B | divider, wingen | 17.66 fF (15.6-21.3 over the divider's eight edges) |
  | REFD | pfd, lksense | 11.94 fF |
  | REFD | pfd, lksense, a kit inverter sg13g2_inv_1 as dummy | 15.68 fF |
  | REFD | the same with sg13g2_inv_2 | 18.66 fF |
  | REFD | pfd, lksense, dummy inverter 1.26 / 1.91 um (two fingers each) | 17.66 fF |

  The dummy (XMDN, XMDP in `ip/pfd.spice`, on the pfd's REF input; its output drives nothing) is
  the last row's.
- The ring bench loads A3B and REFD with 17.7 fF each (the core's own loads, as charge) and CLKR with
  20 fF, the controller's clock input until its flow is built; the loop and spur decks load CLKR
  with the same 20 fF and clock the controller (the bench's sources for ALIGN, PRESET, CPEN, GEAR,
  RLG_EN) from CLKR's rising edges. The other rlg_core fixtures (fit, noise, wingen, startup, the
  run bench) load CLKR with 20 fF.

## Runs of attempt 1 (2026-12-22, on top of the replica's r1 load, `docs/notes/rlg_core-extracted-offset.md`, attempt 2)
- `signoff run signoff/rlg_core.toml`: DRC, LVS and extraction pass; area 32,395 um2.
- `signoff sim ... wingen --corner tt --at wn=7`, `startup --corner tt --at temp=27`: every row met
  (wingen_close 263.7 ps; ring_startup 99.20 %).
- The loop bench at the five corners (`signoff sim ... loop`, one run each side by side): locked at
  all five.

  | corner | band | lock with realignment off complete | judged PFD error mean / peak | a1's pre-window error | pull at a1 | power | ngspice CPU-minutes |
  |---|---|---|---|---|---|---|---|
  | tt | 14 | 1.0292 us | 40.4 / 53.2 ps | 9.33 ps | -10.8 ps | 2.695 mW | 60.3 |
  | ss_hot | 8 | 1.1095 us | 25.6 / 31.7 ps | 43.7 ps | +9.5 ps | 2.279 mW | 57.9 |
  | ff_cold | 24 | 0.8890 us | 4.3 / 16.9 ps | 39.1 ps | +10.9 ps | 3.350 mW | 64.4 |
  | sf | 16 | 0.9092 us | 54.6 / 70.0 ps | 5.97 ps | -17.4 ps | 2.815 mW | 58.2 |
  | fs | 13 | 0.8893 us | 38.7 / 46.5 ps | 7.54 ps | -12.0 ps | 2.650 mW | 54.9 |

- The design review's F11 run: the loop at tt with 40 fF more on CLKR (`PUKAR_CLKR_EXTRA_FF=40`):
  locked; a1's pre-window error 8.35 ps against 9.33 (0.98 ps, within the 2 ps asked); the lock with
  realignment off complete two reference periods later (1.0692 us), the controller's edges moving
  with CLKR's.
- The ring bench at its 15 points: offset_ps -33.1 (ss_hot 125 C) to +23.7 ps (tt -40 C) at 14 of
  them, beta 0.646-0.846; at ss_hot -40 C one tuning run's operating point failed dynamic gmin,
  true gmin and source stepping (the run after band 18's centre-window run) and ngspice's
  transient operating point did not end within the bench's 40 minutes. The two MOSFETs that the
  CLKR inverter adds are the only change to the ring bench's DC circuit (the caps are open at DC):
  its tuning operating points are marginal (docs/notes/ci-time-ring.md: a quarter of them need
  gmin stepping), and this one tipped over. Not merged: the ring bench must find that operating
  point first (a start state for the refbuf's nodes in the deck's `.ic`, or the inverter's state
  held), then the 15 points again.

  offset_ps (beta) of attempt 1 at the ring bench's points:

  | point | -40 C | 27 C | 125 C |
  |---|---|---|---|
  | tt | +23.7 (0.765) | +11.4 (0.773) | -10.0 (0.803) |
  | ss_hot | no value (time-out) | -15.2 (0.680) | -33.1 (0.646) |
  | ff_cold | -23.3 (0.846) | +3.4 (0.831) | -6.5 (0.844) |
  | sf | +23.6 (0.780) | +19.4 (0.770) | +0.1 (0.793) |
  | fs | +21.5 (0.748) | +4.5 (0.771) | -19.5 (0.804) |

## Attempt 2 (the same design, rebuilt; the ring bench's operating points made robust)
The design is attempt 1's: CLKR's inverter (XMR4N/XMR4P) in rlg_core and in the layout's refbuf row
(area 32,395 um2; `signoff run signoff/rlg_core.toml`: DRC, LVS and extraction pass), pukar_core's
port CLKR after CLK_ADC, the pfd's dummy on REF, the ring bench's 17.7 fF on A3B and REFD and 20 fF on
CLKR, 20 fF on CLKR in every other rlg_core fixture, and the loop and spur decks' controller clocked
from CLKR's rising edges.

What failed first, and why (copies of the ring bench's run folder at ss_hot -40 C, `ngspice -b`,
2026-12-22):
- With the refbuf's logic nodes added to the deck's `.ic` (rn, rp, rn2 and CLKR at their REF-low
  values), the run stopped at band 6's centre-window operating point instead: dynamic gmin, true gmin
  and source stepping failed, and ngspice's transient operating point (by default 10 us of
  pseudo-transient) ran on. With spice3 gmin stepping in 100 steps (`gminsteps=100`) 59 of the
  first 61 points took it, and band 8's high-end point failed it and source stepping too.
- The same deck with CLKR's two transistors taken out of the extracted netlist (CLKR held by the
  `.ic`) failed at the same point, after the same 61 runs: the inverter is not the cause. Nor is the
  bias cell (its nodes held at their solved values changed nothing), and a single operating point
  cut out of the deck converges by gmin stepping: the failure depends on the run's history.
- With `set ngdebug`, spice3 gmin stepping's last step (gmin 1e-12) met a singular KLU matrix
  (numerical rank short by one node): at ss, -40 C a node between a bank capacitor and its open
  switch is held by sub-fA leakage alone, so the point is near-singular wherever the stepping ends.
  The tuning points were marginal before CLKR as well (a quarter took gmin stepping at tt,
  `docs/notes/ci-time-ring.md`); attempt 1 and this attempt only moved where one tips over.

Fix: `.option rshunt=1e12 gminsteps=100` in the ring bench (1 TOhm from every node to ground, 1 pA a
volt; spice3 gmin stepping in 100 steps).
- First with 10 GOhm (as the loop deck has): the whole deck at ss_hot -40 C ran through (76 tuning
  runs, 6 of them by source stepping after gmin stepping, none by the transient operating point;
  beta 0.683, offset_ps +0.52 ps), but in `signoff sim` of the 15 points (2026-12-22) the realignment
  transient at fs -40 C stopped on a time step too small at 415 ns (trouble at vi5's branch), so
  every ring row had no value there.
- Copies of the two points' decks (`ngspice -b`): fs -40 C with 10 GOhm stopped again; with 1 TOhm,
  and with no shunt, it ran through; ss_hot -40 C with 1 TOhm ran through with no transient
  operating point.
- `signoff sim signoff/pukar.toml ring` at the 15 points with 1 TOhm (commit 5afa619, 2026-12-22):
  every point ran, no transient operating point and no step too small; every ring row met: fmin
  320.2 MHz worst (ff_cold -40 C), fmax 576.6 (ss_hot 125 C), overlap 4.67 %, step 4.55 %, drift
  7.64-9.39 %, beta 0.646-0.846, offset_ps -33.1 to +23.7 ps. At tt 27 C the shunt moved offset_ps
  from +11.29 ps (no shunt, same design) to +11.26 ps.

  offset_ps (beta) at the ring bench's points:

  | point | -40 C | 27 C | 125 C |
  |---|---|---|---|
  | tt | +23.7 (0.766) | +11.3 (0.773) | -9.7 (0.803) |
  | ss_hot | +0.4 (0.682) | -15.5 (0.680) | -33.1 (0.646) |
  | ff_cold | -23.3 (0.846) | +3.3 (0.830) | -6.6 (0.843) |
  | sf | +23.6 (0.778) | +19.4 (0.771) | +0.4 (0.794) |
  | fs | +21.7 (0.750) | +4.4 (0.769) | -19.6 (0.803) |

- The loop bench at the five corners and the F11 run (the same design; `signoff sim`, 2026-12-22):
  every figure equal to attempt 1's table above to its printed digits (tt 40.45 / 53.20 ps, a1's
  pre-window error 9.33 ps; with 40 fF more on CLKR 8.35 ps, 0.98 ps from it). Met: merged.
