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

Fix, first try (loop bench, 2026-12-20): ALIGN two reference periods, the stop armed from ALIGN's
rise until the restart, and the restart fixed at the second delayed REF edge after ALIGN rose. At tt
the stop fell in the second period and the loop locked. At ss_hot (band 7, 397.6 MHz) the stop fell
in the first period (A1 stood from about 152 to 189.5 ns): the reference edge at 169 ns then met a
stopped ring, so UP rose and had no feedback edge to end it until the first one after the restart,
20 ns later; the pump was released (with the gear, 9 x Icp) into that UP, and the ring ran at
431 MHz within ten periods (first PFD errors -0.85 to -1.3 ns). Stopped at 0.27 us.

Fix: ALIGN stays two reference periods (the controller's ALIGN_LEN, rtl/ctrl_seq.sv) and the stop is
armed from ALIGN's rise until the restart (done is set when hold clears), so the first end of count
after ALIGN rises stops the ring whatever its phase; the first clearing pulse after the stop (530 ps
after REF, before REFD at 1.26 ns) restarts it, in the first period or at the second edge. The stop's
own aligned feedback edge then pairs with that period's REFD and no reference edge meets a stopped
ring. ALIGN low holds the stop clear, so a stop after the last clearing pulse ends when ALIGN falls.
Where the stop falls in the first period the ring runs one period before the pump is released, which
adds its residual frequency error times 20 ns (under 0.5 ns) to the first PFD error. The logic bench
judges ALIGN as two periods at the pins in every case; the loop bench prints `align_stop_ns`, the
longest gap between A1 edges while ALIGN is high.
