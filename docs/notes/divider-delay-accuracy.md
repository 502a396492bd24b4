# divider: delays read 8-14 ps long with a 50 ps step

**What failed.** The wingen bench runs with a 50 ps maximum step (`tran 50p`) to stay within its
CPU budget. At ss_hot it read CLK to DIVRT as 310-316 ps and CLK falling to EOC as 180 ps; the
same deck with a 10 ps step gives 302 ps and 173 ps. The window figures moved by at most 2 ps
(lead at N = 9: 157.0 against 156.9 ps; close: 247.8 against 245.8 ps).

**Cause.** DIVRT and EOC come from slow internal edges (the kit flop, the C2MOS slave) whose
crossings ngspice's step control places less finely than the bench's ideal input edges.

**Fix.** None in the deck: the window's lead and close, which the rows judge, hold within 2 ps.
The divider delays quoted for integration come from the 10 ps run (the wingen bench deck with
`tran 10p 62n`, run at ss_hot through the same corner models): CLK to DIVRT 302 ps at ss_hot,
CLK falling to EOC 173 ps at ss_hot. At tt and ff_cold the 50 ps bench gives 228 and 172 ps
(DIVRT), 126 and 92 ps (EOC).
