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
