# phalign: a one-period ALIGN left a 1 ns gap in which the ring's end of count was missed

What failed: the loop bench at tt (`signoff sim signoff/pukar.toml loop --corner tt`, 2026-12-20,
the build with the acquisition gear, before this fix). The band search ended on band 13
(405.7 MHz at VC_MID); ALIGN was raised for one reference period (148.9-168.9 ns), yet A1 ran on
without a gap through it: the ring was never stopped, the pump was released at the ring's own phase
(a feedback edge 1 ns after the reference, then a DN pulse of 19 ns), and with the acquisition
gear's 9 x Icp VCTRL fell to 0.05 V within 10 ns. Not locked.

Cause: the cell armed its stop from ALIGN's rise until the first clearing pulse (REF + 530 ps),
that is for about 19 of the 20 ns, while the ring's count lasts N ring periods (19.7 ns at
405.7 MHz, up to 20.5 ns with the band search's residual error). An end of count that fell in the
remaining 0.7-1.5 ns before ALIGN rose was the last one before the clearing pulse; the next one came
after it, when the cell no longer listened. At tt the reference phase that the bench takes (7.35 ns)
put the end of count at about 148.7 ns, 0.2 ns before ALIGN rose. Any phase of the reference does
this for one start in about twenty.

Fix: ALIGN is two reference periods (the controller's ALIGN_LEN, rtl/ctrl_seq.sv). The stop is armed
from ALIGN's rise until the restart (done is now set when hold clears, not at the first clearing
pulse), so the first end of count after ALIGN rises stops the ring whatever its phase; only the
clearing pulse of the second delayed REF edge after ALIGN rises releases it (flop sec gates the
pulses), 1 ns before the controller releases the pump on that edge. ALIGN low holds the stop clear,
so a stop that came after that pulse (a ring more than a period slow) ends when ALIGN falls. The ring
stands 18-39 ns instead of up to 20 ns. The logic bench judges ALIGN as two periods at the pins in
every case; the loop bench prints `align_stop_ns`, the longest gap between A1 edges while ALIGN is
high.
