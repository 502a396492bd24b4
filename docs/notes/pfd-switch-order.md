# pfd: switch drive order set a 30 ps static offset

**Failed.** With UP = Q and UPB = Q_N of the up flop, DN = Q and DNB = Q_N of the down flop,
the pfdcp bench (tt, no mismatch) put the zero-charge point 32 ps off (FB late), and it moved
with the pump's switch widths (+26 ps at 0.5 um, -32 ps at 2 um).

**Cause.** Q_N leads Q by about 45 ps in sg13g2_dfrbp_1. The up pump's output switch is a PMOS
driven by the complement, the down pump's an NMOS driven by the true output, so the up pump
made-before-broke at the start of a pulse and broke-before-made at its end, and the down pump
the other way round. The charge a current source stores on its own drain during a break goes
to the output in one pump and to the off path in the other: about I times the skew, the same
order as the offset seen.

**Fix.** Both pumps now open their off-path switch first and close it last, through the same
kinds of edges: UP = inv(inv(Q_up)), UPB = inv(UP); DNB = inv(Q_dn), DN = inv(DNB). Both pump
windows are then the flop's Q pulse plus one inverter rise. Both flops' Q drive the same load
(an inv_1 and the reset NAND). Nominal offset over the five corners fell from 11-18 ps to
-0.4 to +4.6 ps (standalone bench without mismatch, trap, chgtol 1e-15).
