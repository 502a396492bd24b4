# rlg_core: where REF's edge enters the ring while WIN is low (design review F18)

What was seen: the ring bench's `disturb_off_ps` (a1 moved by a REF edge with WIN held low) reads
-37.6 ps at ss_hot 27 C and -40.4 ps at 125 C, and the spur bench's record shows a 50 MHz pattern
in CLK_ADC's edges that the window's own pull does not explain (the issue "The step agreement at
every corner and the spur judged on a settled record", part 2).

## Runs (2026-12-23, one core, one ngspice thread each)

- `signoff sim signoff/pukar.toml ring --corner ss_hot --at temp=27` (5.5 minutes wall, one CPU),
  the same at temp=125 (4.0 minutes) and `--corner tt --at temp=27` (5.0 minutes): the baselines.
- `python3 bench/ring_ref_path.py RUN` on each run folder: the bench's realignment part (runs A, B,
  L unchanged, the band, its frequency and vr read from the run's log, run L two REF periods longer)
  on copies of the extracted rlg_core, one path taken away in each. Its case `a` (the extraction
  unchanged) gives signoff's own `disturb_off_ps`, `beta` and `offset_ps` (the script checks it).
  ss_hot 27 C, 11 cases: 24.9 minutes; ss_hot 125 C, 5 cases: 11.2 minutes; tt 27 C, 3 cases: 7.3
  minutes (about 2.5 CPU-minutes a case). Coupling capacitors are split to VSS on both sides, never
  deleted, so each node keeps its load.

## 1. The figure is two steps, not one

The bench's `disturb_off_ps` is a1's shift over the four periods around the withheld window's
injected edge less four "free" periods, taken from the three periods that end 2.5 periods before it.
Those three periods hold the injector's falling edge of the period before (REF's falling edge, half a
REF period = four ring periods earlier, ji falling about 20 ps after a1's own rising crossing). From
the waveform of REF period kc at ss_hot 27 C, a1's periods against tper/8 (ps):
-2.3 -8.1 -5.8 -0.2 | +13.3 +8.0 -6.3 -1.1: the **rising edge moves a1 by -16.4 ps, the falling
edge by +13.9 ps**. The bench reads -13.2 ps over its four periods and adds four times the +6.1 ps
by which its free period is long (the falling step), -24.4 ps: -37.6. With t0s (= tper/8, run A's
settled period) as the free period the same waveform gives -17.2 ps. The same contamination sits
in every measured window (the free period is 5.1 ps long at ks, ka, kb and kc): `beta`, a ratio of
differences, is unchanged (0.6813 against 0.6823), but x, s, e_n, `offset_ps` and `disturb_on_ps`
carry it: `offset_ps` -15.3 ps with the bench's free period, +4.5 ps with t0s (reconstructed from
the same waveform, which gives the bench's figures within 0.2 ps). With the coupling of section 2
taken away the two agree (21.5 and 20.8 ps). The bench is not changed here (row `replica_offset`
judges `offset_ps` at 15 points).

Each REF period repeats the pattern. a1's eight crossings after a REF edge against a uniform grid
(steady window periods): +4.4 -4.9 -10.5 -10.7 +3.2 +10.7 +4.4 +3.3 ps, fundamental 8.97 ps, -38.9
dBc at a1 by 20 log10(pi f0 a); with no window at all 9.34 ps, -38.6 dBc.

## 2. Where REF enters: the injector's outputs across the open switch

| case (ss_hot 27 C) | disturb_off_ps | rise step | fall step | fundamental, spur at a1 | beta | offset_ps |
|---|---|---|---|---|---|---|
| a: as extracted | -37.6 | -16.4 | +13.9 | 8.97 ps, -38.9 dBc | 0.680 | -15.5 |
| nowin: no window in run L | -38.1 | -17.1 | +14.2 | 9.34 ps, -38.6 dBc | - | - |
| refbuf_cc: REF, rn, rp, rn2, CLKR, r000-r0, REFD, REFI uncoupled (0 capacitors) | -37.6 | -16.4 | +13.9 | 8.97 ps | 0.680 | -15.5 |
| inj_cc: r1, ji, jib and their nodes uncoupled (13 capacitors, 22.85 fF) | **-1.7** | -1.4 | -1.9 | **0.88 ps, -59.1 dBc** | 0.687 | +21.6 |
| fol_cc: vrr follower's nodes uncoupled (19 capacitors, 14.82 fF) | -36.9 | -16.4 | +13.8 | 8.96 ps | 0.682 | -14.4 |
| vrr_ideal: refbuf, r1 and injector on an ideal vrr | -36.4 | -16.5 | +13.9 | 9.32 ps | 0.746 | -79.0 |
| vrr_refbuf: the refbuf's three stages alone on it | -38.6 | -16.7 | +14.1 | 9.10 ps | 0.719 | -64.5 |
| pb_ideal: the ring source XMPO's gate on an ideal pb | -40.4 | -17.0 | +14.4 | 8.87 ps | 0.677 | -12.9 |
| tg_out: the four rlgsw devices out, their strips kept | -38.4 | -17.1 | +14.3 | 9.39 ps | - | - |

At ss_hot 125 C: a -40.4 (rise -18.0, fall +13.7, 8.95 ps, -39.1 dBc); inj_cc -3.4 (-2.3, -2.3,
1.26 ps, -56.1 dBc). At tt 27 C: a -22.4 (rise -13.1, fall +12.0, 7.61 ps, -40.3 dBc); inj_cc +7.7
(-0.3, -1.3, 0.99 ps, -58.0 dBc).

So REF's edge enters the ring through the drawn capacitance between the injector's outputs and the
switch's ring side: Magic's extraction joins ji to na1 by 9.27 fF, jib to na1b by 10.98 fF and ji to
na4 by 2.49 fF. ji rises (and jib falls) on a1's own rising crossing, as the replica is timed to:
with WIN low the 0.93 V swing pushes na1 up and na1b down, both towards the crossing, and a1 comes
early; half a REF period later the falling edge pushes it late. No capacitor joins the refbuf to a
ring node or to vr; the follower's coupling (g2-vr 6.24 fF, vrr-vr 6.01 fF), vrr's 69 mV droop and
the bias line pb move the fundamental by under 0.4 ps. They carry a smaller term that is the same
for both edges (about -6 ps two periods after each edge, a 100 MHz term, not 50 MHz): it goes with
vrr held ideal. The off switches' own device capacitances carry none of it (tg_out).

The 22.85 fF lies in two places of the switch row (layout/rlg_core.tcl, drow of the switch row and
the Metal3 lines of the gap), estimated from Magic's coupling of two parallel 10 um wires with the
kit's rules (Metal2 0.26 um at 0.34 um: 0.132 fF/um; Metal3 0.3 um at 0.5 um: 0.082 fF/um):
- wiring, about 8 fF: line C (ji, jib) beside line D (na1, na1b) and, on the left, B (na4) over the
  switch row's 15.3 um; the channel tracks p,ji|p,na1 (9.6 um), p,jib|p,na1b (8.2), n,jib|n,na1b
  (6.2) and n,na4|n,ji (7.8), adjacent at 0.34 um;
- the rest, about 15 fF: the transmission gates' interleaved source and drain strips (ji and na1
  alternate on Metal1 at 0.25 um, PMOS 8 fingers and NMOS 4 of 2 um; likewise jib and na1b).

## 3. What would remove it

| what-if (ss_hot) | 27 C: disturb_off_ps, rise, fall, fundamental | 125 C | f_settled |
|---|---|---|---|
| shield: the wiring part above to VSS (ji-na1 9.27 to 6.74 fF, jib-na1b 10.98 to 7.83, ji-na4 2.49 to 0.20), strips kept | -25.0, -11.0, +8.3, 5.63 ps (-43.0 dBc); beta 0.683, offset_ps -1.5 | -27.7, -12.5, +8.1, 5.59 ps (-43.2 dBc); 0.649, -18.4 | 401.66 MHz |
| neutral: each coupling mirrored onto the complement (ji-na1b 9.27, jib-na1 10.98, ji-na4b 2.49 fF added) | -1.5, -0.7, -1.3, 1.00 ps (-58.1 dBc); beta 0.706, offset_ps +13.3 | -3.9, -2.1, -1.9, 1.41 ps (-55.2 dBc); 0.669, -2.4 | 396.45 MHz |

Neutral at tt 27 C: +8.4, rise +0.2, fall -0.8, 1.23 ps (-56.2 dBc), beta 0.789, offset_ps +31.0.
(The baseline's f_settled is 401.66 MHz.)

- Shielding and rerouting the switch row's wiring (a VSS track between each injector track and its
  ring-node track, line C moved off B and D) removes only the wiring's share: the pattern falls from
  9.0 to 5.6 ps, still -43 dBc at a1.
- Neutralising the coupling removes it: each injector node coupled equally to a ring node and to its
  complement moves both together, which the differential crossing does not see. Drawn, that is a
  pair of dummy transmission gates, jib to na1 and ji to na1b, permanently off (NMOS gate on VSS,
  PMOS gate on VDD), of rlgsw's sizes, mirror twins of XMG1/XMG2 in the switch row with the same
  track order, so that the strips' coupling is mirrored by construction, and ji's Metal3 line
  mirrored beside na4b. The what-if models only their coupling: the dummies also add an off switch's
  drain junctions to na1, na1b, ji and jib. The coupling alone slows the ring by 1.3 % and moves
  `offset_ps` by +29 ps at ss_hot 27 C and +31 at 125 C (+20 at tt 27 C, to +31.0, near the row's
  +40), so the replica's timing (XCR1, rlg_bankj) has to be set again with it.
- A series-shunt switch (two series gates, their middle node held by a shunt while WIN is low) would
  also isolate it; it doubles the switch's series resistance (beta) and was not tried.

None of these is a small change of the drawn block: each moves the schematic and the layout
together and the ring's and the replica's timing with them, so every ring row at the 15 points and
the loop would have to run again. No layout change is made here; the removal is left to the
calibration issue with these figures. The bench's free-period estimate (section 1) is a separate
fix of bench/ring.sp that moves `offset_ps` at every point.

Plot: `docs/plots/ref_path_ss_hot_27.png` (a1's periods in REF period kc for cases a, inj_cc,
vrr_ideal, pb_ideal, shield and neutral at ss_hot 27 C; drawn by `bench/ring_ref_path.py --plot`
from the run of 2026-12-23 above).
