# fcnt: a count read while counting may be wrong in any bit

**What is open.** fcnt is a ripple counter, as the plan has it, cleared while GATE is low. Its bits
settle up to about 1 ns (eight stages) after each CLK/2 edge, i.e. for about a fifth of every
4-5 ns count period. A controller that samples C7..C0 on its clock while GATE is still high
catches a ripple in progress about one time in five: at 0111 1111 -> 1000 0000 it may read any
of 0111 1110, ..., 0000 0000, up to 128 counts off. The contract "cleared while GATE is low" leaves
no time when the count is both stopped and kept.

**Cause.** A ripple counter is only readable once its clock has stopped; here the clock stops only
by the clear.

**Options for the lead (not done: the contract is the plan's).** Either fcnt holds its count while
GATE is low and clears on GATE's rising edge (the controller reads one clk_ref period after
lowering GATE), or the controller reads twice and takes two equal reads. The cell as drawn keeps
the plan's contract. Checked (scratch deck, not kept; tt, ss_hot and ff_cold alike): 640 ns of GATE at 500 MHz counts 159
(160 CLK/2 periods, the first one lost to start-up alignment), 0 after GATE falls, 9 in a 39 ns
second window.
