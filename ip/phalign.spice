* phalign: phase-aligned start of the loop. The controller raises ALIGN for two reference periods
* just before it releases the pump; the ring is then stopped at its own end of count and restarted
* by the next reference edge, so that the first feedback edge after the release falls near the
* reference edge instead of anywhere in the 20 ns period (the design review, F5 and F8: an
* acquisition from an arbitrary phase takes longer than the loop bench's 2.5 us allow;
* docs/notes/loop-acquisition-time.md).
*
* Ports: ALIGN  from the controller (clk_ref domain), high for two reference periods
*        EOC    the divider's end-of-count (high for the ring period around the aligned A3B edge)
*        REF    the reference input (the pin, before rlg_core's reference buffer)
*        RSTC   the controller's ring reset (start-up)
*        RST    to rlg_core's RST: RSTC OR hold
* hold is set by the rising EOC while armed and cleared by a short pulse a fixed delay after a
* rising REF edge (below). EOC rises about one stage delay after the falling A3B edge,
* some five stage delays before a1 rises; hold reaches RST a flop and a gate later, while a1 is low:
* RST forces only what the ring is about to do (a1 stays low, a4 low), so the ring runs on by itself
* into its reset state (a3b rises: the aligned edge) with no node forced against an edge in
* progress, and stops with a1 about to rise. Released, a1 rises at once and the divider, frozen
* just after its aligned edge, counts N more A3B edges: the first DIVRT comes N ring periods after
* the release.
* The release delay: the reference reaches the PFD through rlg_core's reference buffer (REFD, 1.26 ns
* after REF at tt), and the ring's first periods after a stop are slower than its own (a1 and a4 rise
* together; the shared node vr has risen while the ring stood). Released at REFD itself, the first
* PFD error was +640 ps at tt (loop bench); released from REF through 530 ps of delay cells, +315 ps,
* growing to +695 ps over three periods as vr settled back (loop bench, tt, attempt 3 in
* docs/notes/loop-acquisition-time.md).
* Two reference periods of ALIGN (the controller): the ring's count is about one reference period,
* so its first end of count after ALIGN rises comes within the first period or just after it, and
* hold, armed from ALIGN's rise until done, is set by that EOC edge whatever the ring's phase. The
* first clearing pulse after the stop releases it: in the first period or at the second reference edge,
* 1 ns before the controller releases the pump. The restart always precedes the delayed reference edge
* (REFD, 1.26 ns after REF) of its own period, so the stop's aligned feedback edge pairs with that
* REFD in the PFD and no reference edge meets a stopped ring: the PFD is clear at the release.
* A one-period window (the first cut: armed from ALIGN's rise to the first clearing pulse, about 19 of
* the 20 ns) missed an end of count that fell in the remaining 1 ns: the loop bench at tt then released
* the pump with the ring at its own phase. A fixed restart at the second reference edge left a stop in
* the first period standing across a reference edge, whose UP then ran 20 ns into the release (loop
* bench at ss_hot). docs/notes/phalign-armed-window.md. One stop for each ALIGN pulse: done is set when
* hold clears (the restart) and blocks hold until ALIGN falls. ALIGN low holds hold clear (power-up,
* the operating point, and a stop that came after the last clearing pulse: the ring restarts when ALIGN
* falls).
* ALIGN is sampled by EOC without a synchroniser: a flop that resolves late stops the ring later in
* the same ring period or not at all, either of which the loop acquires from.
* While ALIGN is low, RST = RSTC and the cell only loads EOC (one flop clock pin) and REF.
.subckt phalign ALIGN EOC REF RSTC RST VDD VSS
XD1 rd1 REF VDD VSS sg13g2_dlygate4sd3_1 $ 357 ps at tt
XD2 rd2 rd1 VDD VSS sg13g2_dlygate4sd2_1 $ 175 ps at tt: the release 530 ps after REF
XD3 rd3 rd2 VDD VSS sg13g2_dlygate4sd1_1 $ the clearing pulse's width, 123 ps at tt
XI1 rd3n rd3 VDD VSS sg13g2_inv_1
XN1 rpn rd2 rd3n VDD VSS sg13g2_nand2_1 $ rpn low for one delay after each delayed REF edge
XA1 rb rpn ALIGN VDD VSS sg13g2_and2_1 $ rb: clears hold at each pulse, and holds it clear while ALIGN is low
XI2 holdn hold VDD VSS sg13g2_inv_1
XF2 done holdn VDD ALIGN VDD VSS sg13g2_dfrbpq_1 $ done: set when hold clears (the restart), cleared while ALIGN is low
XN3 arm done ALIGN VDD VSS sg13g2_nor2b_1 $ arm = ALIGN AND NOT done
XF1 hold EOC arm rb VDD VSS sg13g2_dfrbpq_1 $ hold: set at EOC while armed, cleared by rb
XO1 RST RSTC hold VDD VSS sg13g2_or2_2 $ drives rlg_core's reset gates
.ends phalign
