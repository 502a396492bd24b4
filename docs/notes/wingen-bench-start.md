# wingen bench: operating point failed after `reset`

**What failed.** The wingen bench runs N = 7, 8, 9 in one deck (`alterparam`, `reset`, `tran`).
The second run stopped with "Transient op failed, timestep too small": the operating point of the
divider and wingen did not converge.

**Cause.** The divider's C2MOS flops and wingen's master and slave are dynamic: with the clocks
static at t = 0, several nodes sit between two off devices and have no DC path; gmin stepping fails
and source stepping only sometimes succeeds (`.option rshunt` did not help).

**Fix.** The bench ramps VDD from 0 to its value over 1 ns: the operating point at 0 V is trivial,
and the run starts as a power-up, which also shows that the divider (no reset) leaves any state
it wakes in. Figures are taken after 22 ns. A loop deck that holds these cells needs the same start
(a supply ramp, or `uic`).

Two more bench faults met on the way: `let` vectors live in the plot of one `tran` and are gone
after the next, so the per-N figures are carried as shell variables; and with the divider's phase
free, the first measured REFI edge can fall as late as 42 ns, so the run lasts 62 ns to hold the
second DIVRT edge that the period check needs.
