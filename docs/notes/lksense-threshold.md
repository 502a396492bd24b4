# lksense: LK threshold too wide, then corner-dependent

**What failed.** The first lksense delayed UP and DN through four inverters of 0.5 µm length
(378 ps rising at tt) before the sampling flops. Emulated PFD pulses (reset delay 200 ps, errors
-240 to +240 ps in 10 ps steps, one event each 4 ns; scratch decks, not kept) never dropped LK
at tt. Two inverters of 0.2 µm length still gave a threshold near ±220 ps at tt.

**Cause.** The threshold is the delay plus the set-up time of sg13g2_dfrbpq_1, about 80-90 ps at tt,
which the first sizing ignored.

**Fix.** Two inverters, the first 0.15 µm long. Measured thresholds (LK still high / LK low, 20 ps
steps, 5 ps maximum step, PFD reset delay 200 ps):

| corner | feedback late | feedback early |
|---|---|---|
| tt | high at +140, low at +160 | high at -120, low at -140 |
| ss_hot | high at +220, low at +240 | high at -180, low at -200 |
| ff_cold | high at +100, low at +120 | high at -80, low at -100 |

**Still open.** The threshold is a gate delay plus a flop's set-up, so it moves with the corner
(about ±40 % from tt), and the late side sits about 20 ps wider than the early side in every run
(the same with UP and DN swapped at the cell's pins, so it comes from the emulated pulses' shapes,
not from the cell; not resolved). Two delays of rppd and cap_cmim were tried (scratch decks):
rppd 0.5 × 9.5 µm (about 5 kΩ) into 20 fF alone gave tt +190 / -150 ps, ss_hot +250 / -170 ps;
rppd 0.5 × 14 µm with a two-inverter delay on the flop's clock (meant to cancel the set-up) gave
tt +230 / -190, ss_hot +310 / -230, ff_cold +170 / -150 ps. Neither narrowed the spread enough to pay for its devices, so this cut
keeps the two inverters. Not tried: an arbiter (no set-up time) after an RC delay.

LK is sampled on the falling REFD edge; the table above was taken with REFD running (period 4 ns
in the test, rising 0.3 ns before each emulated reference edge).
