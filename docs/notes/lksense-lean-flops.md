# lksense: lean flops, and the threshold they moved

**What changed.** The six kit flops (sg13g2_dfrbpq_1, about 32 transistors each, reset tied off)
became true-single-phase-clock flops drawn in sg13_lv (9 transistors, 11 where an AND is folded into
the first stage), the NOR into the LK flop's first stage, the REFD inverter into two falling-edge
flops. Cell: 212 transistors before, 74 after.

**What failed.** With the old delay (two inverters, the first 0.15 µm long) and then with the first
inverter 0.25 µm long, LK dropped already at ±80 ps of error at tt (emulated PFD pulses, 300 ps reset
pulse, 20 ps steps; scratch decks, not kept). Longer first inverters alone (0.5, 0.8 µm) gave about
±70 and ±110 ps, and raised the load on UP and DN.

**Cause.** The threshold is the delay TD plus the sampling flop's set-up time. The kit flop's set-up
was about 80-90 ps at tt (design note "lksense: LK threshold too wide, then corner-dependent"); the
TSPC flop's is close to zero, so TD alone has to make the 150 ps.

**Fix.** TD's second inverter long (0.65 µm), the first 0.25 µm (its gate is the load on UP/DN).
Thresholds, emulated PFD pulses with a 300 ps reset pulse, REFD period 4 ns, 5 ps maximum step
(scratch decks, not kept; LK still high / LK low):

| corner | feedback late | feedback early |
|---|---|---|
| tt | high at +140, low at +160 | high at -140, low at -160 |
| ss_hot | high at +200, low at +240 | high at -200, low at -240 |
| ff_cold | high at +100, low at +140 | high at -100, low at -140 |

Late and early are now symmetric within the 20 ps steps at every corner. With the kit PFD driven by
REFD and a feedback edge (20 ns period), SLIP_UP rose only in the period after a missing feedback
edge and SLIP_DN only after a second feedback edge inside one period, at tt, ss_hot, ff_cold and
ff at 125 °C; no false slip flag.

**Still open.** As before, the threshold is a gate delay and follows the corner: ±150 ps is met at
tt only; ss_hot is about 50-90 ps wider, ff_cold about 10-50 ps narrower (the kit-flop cut had about
the same spread).
