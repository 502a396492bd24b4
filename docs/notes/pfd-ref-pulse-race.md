# pfd: the ref flop's pulse ended inside the PFD's reset

**Failed.** With the ref flop resetting itself through three inverters (pulse 320 ps at tt),
two mismatch samples at each corner gave static phase errors 15 ps apart, always the same
sample high.

**Cause.** The up flop is clocked by that pulse. Its reset arrives about 300 ps after the
pulse rises and takes another 250 ps to clear Q; the pulse fell at 320 ps, in the middle of
that. sg13g2_dfrbp_1 clears Q through the master latch while CLK is high and through the slave
while CLK is low, so the up flop's reset-to-q depended on a race between its clock's fall and
its reset, which mismatch tipped either way. The down flop (clocked by DIVRT, high for a ring
period) always resets with CLK high.

**Fix.** The ref flop resets itself through sg13g2_dlygate4sd3_1 and an inv_1: its pulse is
445 ps (ff_cold), 615 ps (tt), 877 ps (ss_hot), so both PFD flops reset with CLK high. FB gets
a dlygate4sd1_1 input as dummy load, equal to the delay cell's input on the ref flop's output.
The pulse is longer than the 300-500 ps first asked; nothing in the loop needs it shorter
(it only has to end before the next REF edge, 20 ns later).
