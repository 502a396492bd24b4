# Noise budget: what failed in its first runs (model/noise.py)

Runs of the noise part alone on the fit bench's tt measurements (27 C, band 14, VCTRL 0.642 V),
2026-12-21, before the first `signoff sim` of the fit bench with it.

1. **Edge paths held a cap_cmim's own inner node.** The reference buffer's timing noise came out
   at 1.3 ns an edge. Every node of rlg_core was held at its value mid-edge, the kit's cap_cmim
   inner terminals (`X.1`) among them; held apart from its ring-like node, a cap's tiny series
   resistance put its whole short-circuit noise (4kT/R) between the two holds. Fix: nodes whose
   last name part is a number (a kit device's own inner node) are neither held nor counted; they
   follow their node at DC. The buffer then gave 0.82 ps an edge, its tap's first inverter the
   largest part.
2. **The pfd path counted nodes off its path.** REFD to UP first counted the reference flop's
   self-reset delay cell and the reset NAND, which switch in the same half nanosecond: 1.0 ps an
   edge. Fix: each pfd path counts its own cells only (reference buffer, reference flop and up flop
   for UP; down flop and its inverters for DN): 0.87 and 0.61 ps.
3. **Kicks too close for their crossings.** With the a1 kicks' phases in a shuffled order, two
   kicks could fall 3.3 periods apart, leaving 3 crossings after the settling time (4 needed); the
   last a1 kick and the first vr kick were 3 periods apart. Fix: the a1 kicks step through the
   cycle in order (every gap at least GAP_A1 periods) and one empty slot separates them from the
   vr kicks. The bench stops (never a zero) when a window has too few crossings.
4. **The divider's transient wrote 160 MB.** Saving every vector (the PSP devices' own inner nodes
   too) for 67 ns at 5 ps. Fix: a 2 ps transient lists the circuit's nodes first and the path's
   transient saves only those voltages.

## What the budget shows (fit bench, `signoff sim`, 2026-12-21, tt and ss_hot)

The free-running ring's L(1 MHz) is -92.0 dBc/Hz at tt 27 C (-91.8 at ss_hot 27 C, -91.9 at
125 C): on the worst-corner budget of the PUKAR architecture (-92) but 2 dB over rlg_core's
first-cut budget at tt (-94). The eight ring nodes give only -102.9 (tt); the rest comes in at vr,
the current-fed supply: the noise of the bias cell's IB and of vti's own mirror (the PMOS diode
XMPD, mirrored 1:20 into the ring source), mostly flicker, so the 1/f^3 region reaches about 20-27
MHz. It is realigned away below fref (the ring's part falls from 15.9 ps without realignment to
4.2 ps with it at tt); a filter on vti's PMOS gate (pb) or a quieter, larger vti mirror would lower
it. Not changed here.

At ss_hot the periodic term dominates: the pump's untrimmed offset (31.0 ps at 27 C) at beta 0.9
predicts -39.1 dBc and adds 6.3 ps, which puts jitter_ps at 7.03 ps (the stretch limit is 7). The
offset calibration (ofscal, residual at most 5 ps) is not built.
