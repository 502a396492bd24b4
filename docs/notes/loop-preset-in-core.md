# loop: not settled when realignment came on

What failed: the first transistor loop at tt (loop bench, band 15, VCTRL preset 0.601 V from the
ring alone; realignment off 0.5 us, then on 1.1 us) gave locked = 0: with realignment off the PFD
error grew to -1.1 ns and VCTRL was still falling 0.5 us after the pump came on; with realignment on
the PFD error stood at -103 ps (mean) and decayed only slowly (about 4.6 mV/us of VCTRL), with the
mean output at 399.992 MHz.

Causes:
- the preset came from rlg_core alone with an ideal 10 uA IB; in the core the bias cell gives
  10.14 uA and the pins carry their real loads, so the ring ran about 1 % fast at the preset. A 4 MHz
  step takes the realignment-off loop (crossover near 1 MHz) microseconds to absorb.
- with realignment on, the loop's low-frequency gain is small (the linear model's crossover falls to
  about 43 kHz at beta = 0.6), so an error left when RLG_EN rises decays over microseconds, the
  design review's D12.

Fix (model/run.py): two short probes of the whole core with PRESET holding VCTRL: the first (30 ns)
measures the ring's frequency in place and moves the preset by the band's measured gain; the second
(60 ns, at the corrected preset) gives the divider's edge times and the delays REF to UP and DIVRT to
DN, so that the reference starts phase-aligned and the pump starts one reference period later.
