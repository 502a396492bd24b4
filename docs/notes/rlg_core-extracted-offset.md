# rlg_core: the replica offset on the extracted netlist (attempt 1: the layout as first drawn)

What failed: row `replica_offset` (within +-40 ps) at three of its 15 points once every bench
simulated rlg_core's extracted netlist (`signoff sim signoff/pukar.toml ring`, all 15 points,
2026-12-21, the layout of commit 34e3ad9 with its fingers merged by `layout/merge_fingers.py`):

| point | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | +2.4 | -9.6 | -30.9 |
| ss_hot | -25.3 | **-40.6** | **-58.3** |
| ff_cold | -38.6 | -13.1 | -22.9 |
| sf | +3.3 | -1.1 | -20.9 |
| fs | -0.8 | -16.9 | **-40.9** |

The schematic with its 20 fF wiring allowance gave -30.4 to +23.7 ps at the same points (CI run of
839ae7c). Every other ring row holds on the extracted netlist: fmin 320.2 MHz worst (ff_cold -40 C,
at most 340), fmax 576.6 MHz worst (ss_hot 125 C, at least 460), overlap 4.67 % worst, step 4.55 %
worst, beta 0.654-0.846, drift 7.65-9.39 %.

Cause (from the extracted capacitances in `docs/notes/rlg_core-layout.md`): na1 and na1b carry
40.6 and 37.7 fF of drawn wiring and coupling (their line runs four rows into the switch row, where
the transmission gates' strips couple ji to na1 by 9.3 fF and jib to na1b by 11.0 fF), against
20.5-20.8 fF on na2, na2b, na3, na3b and 21-25 fF on the replica's r0 and r1. The replica and the
injector were timed against a1 with 20 fF on every node: a1 is now one stage-load later than they
expect, which the window reads as the injected edge being early (negative offset), most at the slow
and hot points where a stage's delay is longest. The drawn wiring does not move the offset's spread
(61.6 ps over the 15 points, against the row's 80 ps), only its centre.

Fixes not yet tried (the next attempts): the same fixed load on the replica's r1 and r1b (one
cap_cmim of about 12-20 fF each, drawn in row R1), so that the replica's second stage carries what
stage 4 carries; or a shorter a1/a1b line (the switch row moved next to stage 4). Either needs the
layout and the schematic changed together, and the 15 points run again.

## Attempt 2: r1 and r1b carry the load that the a1 line adds (the design review, F10)

Change (commit fbbb94f): a fixed MIM on each of the replica's second-stage nodes r1 and r1b (XCR1,
XCR1B: 2.2 x 4.4 um of cap_cmim to VDD, about 15 fF with its TopMetal1 strap), drawn over row 6's tap
on each side, mirror-equal, its top plate joined to the bank's node pad on TopMetal1 and its bottom
plate tabbed on Metal5 to the VDD strap beside it. r1 is the replica's copy of a4b
(r0 -> r1 -> ji copies a3b -> a4b -> a1); a4b and r1 carried the same drawn wiring (25.1 and 25.2
fF), while na1 carried 20 fF more than a ring node and ji (driven by the 2.5 x injector stage)
about 23 fF more, worth about 9 fF on a ring-stage node. The extracted r1 and r1b now carry 26.3
and 26.6 fF of wiring besides the MIM. The first two draws shorted: a MIM placed over the column's
middle merged with XCRR's sixteenth cap there (|x| < 14.73 um, rows 6-9), which LVS showed as the
top plates of r1, r1b and a well on one net and as MOSFETs missing (parallel devices counted once);
the caps now sit clear of it. DRC and LVS clean, area unchanged (`signoff run
signoff/rlg_core.toml`). The caps are open at DC, so every operating point is the earlier design's.

Runs (`signoff sim signoff/pukar.toml ring`, extracted rlg_core, 2026-12-22):
- ss_hot, three points: offset -58.3 -> -32.4 ps at 125 C, -40.6 -> -14.7 at 27 C, -25.3 -> +0.9 at
  -40 C; beta 0.648-0.683; fmin, fmax, overlap, step and drift equal to the earlier run to every
  printed digit (the replica does not load the ring);
- all 15 points (run m_ring):

  | point | -40 C | 27 C | 125 C |
  |---|---|---|---|
  | tt | +24.5 | +11.9 | -9.4 |
  | ss_hot | +0.9 | -14.7 | -32.4 |
  | ff_cold | -23.0 | +4.1 | -5.8 |
  | sf | +25.2 | +20.2 | +0.5 |
  | fs | +21.9 | +5.0 | -19.2 |

  replica_offset met at all 15 points (-32.4 to +25.2 ps); beta 0.648-0.846; ring_fmin 320.2, ring_fmax
  576.6 MHz, overlap 4.67 %, step 4.55 %, drift 7.65-9.39 %, all met as before.

The loop bench was not run on this commit alone: it ran at the five corners with attempt 1 of
`docs/notes/rlg_core-clkr.md` on top of it (locked at all five; that note), and the whole of
`.ci/run` on this commit was not completed in the session that made it.

After clk_ref's own buffer (CLKR) and the core's own loads on A3B and REFD (17.7 fF each) in the ring
bench, the 15 points read -33.1 ps (ss_hot 125 C) to +23.7 ps (tt -40 C), beta 0.646-0.846
(`docs/notes/rlg_core-clkr.md`, attempt 2, signoff sim of 5afa619): still met everywhere.
