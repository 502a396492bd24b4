# loop: the whole core's operating point failed at sf

## What failed

The clean-clone CI run of 9c28b4d (rlg_core with the band bank of issue 32's attempt 3,
2026-12-24) stopped the loop bench at sf within a minute: the transient's operating point failed
dynamic and true gmin stepping and source stepping, then its transient fallback ("timestep too
small; initial timepoint: trouble with node clk_adc"). lock and step_agreement had no value at sf,
and the run ended SIGNOFF FAIL. The other four corners and the spur bench (ss_hot) ran. The same deck
on the bank before it had converged at sf (the CI run of ed99341).

## Cause

Numerical, not the circuit's DC state: the bank's change is MIMs only, open at DC, so the operating
point's equations differ from the bank before only in their extra nodes (bottom plates) and so in
the path that gmin and source stepping take. The deck holds the divider's nodes with .ic at the
divider alone's rest (docs/notes/loop-op-ss-hot.md); with that hold the stepping from ngspice's own
first guess fails at sf. The same core's plain operating point (op, where .ic holds nothing)
converged at the first dynamic gmin stepping in 9 s, and with its node voltages given as .nodeset
beside the held divider the transient's operating point converged in 2 s (scratch decks on the CI
run's sf folder). At tt and fs both starts converge, to VCTRL within 4 uV of each other; at ss_hot
and ff_cold the plain operating point itself fails (190 s and 174 s) while the held one converges.

## Fix

model/run.py, op_start (the loop bench only): the deck's own transient operating point is tried
first (loop_op.sp, a 10 ps transient); only where it fails is the plain operating point run
(loop_op_free.sp), its node voltages other than the held ones given as .nodeset, and that start
tried once more (loop_op_guess.sp) before the bench's transient. Where the first try converges the
deck is unchanged, so the other corners' runs are the same as before. The bench prints
loop_op_nodeset_nodes (0 where no guess was needed). signoff sim of the loop bench at sf on
9c28b4d with the fix: the first try failed, the guess converged and the transient ran through the
band search into the aligned start (stopped there by hand). In the clean-clone CI run of 77e1bd7
(stopped by hand once the loop bench had ended) sf started from the guess (loop_op_nodeset_nodes
670) and ran its whole schedule; the other four corners' first try converged (0) and gave the same
figures as the run of 9c28b4d. That run at sf did not lock in time, a fault of the bank it ran
(docs/notes/rlg_core-band-step.md); main's bank is back, and on it the first try converged at all
five corners (loop_op_nodeset_nodes 0, the clean-clone CI run of 91a7584).
The spur bench keeps its start: it alters PRESET before its transient, and it converged at ss_hot.
