# fcnt: upper bits lost their state at ff, 125 °C

**What failed.** With all nine toggle stages dynamic, 640 ns of GATE at 300 MHz counted 224 at ff,
1.26 V, 125 °C (expected 96; tt gave 96). Only C7 was wrong.

**Cause.** A dynamic stage holds one node for half its clock's period: stage 8 (C7) is clocked by
C6, 2^8 CLK periods, so it holds for 427 ns at 300 MHz; leakage at ff and 125 °C flipped it. Stage 7
(213 ns) still held.

**Fix.** Stages 4-8 get clocked keepers (static C2MOS: a clocked inverter on each held node, enabled
in the phase the node is not driven); stages 0-3 stay dynamic (at most 27 ns held).
A first keeper on the master node took its input from the slave's node S: when the slave opened,
the keeper rewrote the master from the old S before S could change, and the counter stopped at
C1. The master's keeper now closes a loop of the master's own (A, an inverter to AB, the clocked
inverter back to A).
Checked (scratch decks, not kept): 640 ns of GATE counts 96 at 300 MHz at ff, 125 °C, and 159 at
500 MHz at tt, ss_hot and ff_cold; 0 once GATE falls; the next 39 ns window counts 6 (300 MHz) or
9 (500 MHz).
