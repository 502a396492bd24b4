# dcc: the loop did not settle at ss, 1.14 V, -40 C (issue 31)

**Failed.** At ss, 1.14 V, -40 C with wcs passives (ss_hot's supply and passives at -40 C) the
corrector's loop settled into a limit cycle of about 400 ns. Bench `dcc_settle` (dcc and outbuf
as in pukar_core, IB from the bias cell's IB3, A2 and A2B from sg13g2_buf_2 at 44 % input duty, EN
high, CLK_ADC into 0.5 pF, 2.4 us from the operating point, nominal models), `signoff sim ...
dcc_settle --corner ss_hot --at temp=-40` on b3833c8 (the corrector of main, 567f0ad): the 100 ns windows
of 1.6-2.4 us read 42.79 to 55.01 % (row duty_settled, 48.5-51.5 %), vc's window averages
spread 71 mV. The same deck at tt settled at 50.13 %. The dcc bench could not show it: it runs
the five named corners only, starts from tt's settled state (.ic) and reads 355-405 ns.

**Cause.** Two things together.
- The threshold-moved stage's slope at 50 % duty is highest at slow, cold and low supply (158 %/V
  at ss, 1.14 V, -40 C, against 123 %/V at ss_hot and 44 %/V at ff_cold, the issue's figures).
- XRZ (50 kohm, about 60 kohm at wcs and -40 C) was meant to make a PI zero at 13 Mrad/s, but in
  a Miller stage the zero sits at 1/((RZ - 1/gm7) CC), and 1/gm7 (XM7 at 2.5 uA, 18-23 uS) is
  43-55 kohm: XRZ only cancelled the right-half-plane zero, and the loop was a plain integrator.
  Its crossover, set by the stage's slope times the pair's gm (22.5 uS at ss, 1.14 V, -40 C)
  over XCC, came at about 3 MHz, next to the averaging pole RF CF (about 3.7 MHz with wcs
  passives) and the stage's delay.

Linearised loop (scratch deck, not kept: the corrector's amplifier, filter and reference in
transistors at the corner's operating point, the stage and outbuf as the slope above and a 2 ns
delay, loop broken at vc): phase margin 7.5-16 deg at ss, 1.14 V, -40 C; 24 deg at ss, 1.2 V,
-40 C; 41 deg at ss_hot; 50 deg at tt; 59 deg at ff_cold. The amplifier's own response from f to
vc at ss, 1.14 V, -40 C had its proportional part (about 0.42) show only above 5 MHz.

**Fix.** The pair is degenerated (XRS1, XRS2, rppd 0.5u/64u, about 33 kohm a side): its gm falls to
about 12-16 uS (by estimate, gm/(1 + gm Rs)), so the integral gain crosses over under the averaging pole at every corner, and
the tail current (the slew of vc, Itail/CC) is unchanged, so the loop comes off the supply rail
from the operating point no slower than before. XRZ goes to 150u (about 78 kohm): what it has
beyond 1/gm7 makes a real PI zero at 2-4 MHz, which gives back phase and speed at the low-gain
corners. The structure (SENSE averaged, error amplifier, threshold-moved stage, outbuf) and the
hold while EN is low are unchanged.

Linearised loop with the fix (same scratch deck): ss, 1.14 V, -40 C crossover 2.0 MHz, phase
margin 70 deg, gain margin 13 dB; ff_cold crossover 0.94 MHz, phase margin 86 deg.

Variants tried on the way (linearised loop, crossover and phase margin at ss, 1.14 V, -40 C, then
at ff_cold; `run` a scratch transient of the dcc_settle deck at ss, 1.14 V, -40 C):

| source degeneration | XRZ | ss, 1.14 V, -40 C | ff_cold | transient |
|---|---|---|---|---|
| none (main) | 96u | 3.0-3.2 MHz, 7.5-16 deg | 1.9 MHz, 59 deg | limit cycle, 42.8-55.0 % |
| 96u (50 kohm) | 96u | 1.5 MHz, 50 deg | 0.75 MHz, 78 deg | |
| 96u | 150u | 1.6 MHz, 74 deg | 0.79 MHz, 87 deg | settled, 50.5-50.6 % |
| 192u (100 kohm) | 96u | 1.0 MHz, 63 deg | 0.47 MHz, 82 deg | |
| 64u | 200u | 2.8 MHz, 82 deg, gain margin 10 dB | 1.0 MHz, 96 deg | windows 50.36-50.80 %, 10-period means wobbling 50.0-51.1 % |
| 64u (kept) | 150u | 2.0 MHz, 70 deg, gain margin 13 dB | 0.94 MHz, 86 deg | settled, 10-period means 50.51-50.59 % |

With XRZ at 200u the proportional gain above the averaging pole came near one, and the
transient's 10-period means kept wobbling by 1.1 % (per-period duty 49.4-51.7 %, 50 ps step; not
run with a finer step), five times the kept design's in the same deck: the kept 150u leaves 13 dB
of gain margin against 10.

**Runs of the fix** (`signoff sim`, the dcc_settle deck, nominal models, 44 % input):

Worst 100 ns window of 1.6-2.4 us (the judged figure) and vc's window averages' spread, on the
netlist of faa627e (one comment line of `ip/dcc.spice` changed after these runs), 2026-12-24.
Points at ss use ss_hot's wcs passives, points at ff ff_cold's bcs ones, tt, sf and fs typical ones.

| process, supply, temperature | worst window | windows | vc spread |
|---|---|---|---|
| ss, 1.14 V, -40 C (row duty_settled) | 50.58 % | 50.55-50.58 % | 0.2 mV |
| ss, 1.2 V, -40 C | 50.39 % | 50.39-50.39 % | 0.0 mV |
| ss, 1.26 V, -40 C | 50.33 % | 50.12-50.33 % | 0.7 mV |
| ss, 1.14 V, 27 C | 50.23 % | 50.23-50.23 % | 0.0 mV |
| ss, 1.2 V, 27 C | 50.19 % | 50.18-50.19 % | 0.0 mV |
| ss, 1.26 V, 27 C | 50.14 % | 50.11-50.14 % | 0.3 mV |
| ss, 1.14 V, 125 C (ss_hot) | 50.04 % | 50.02-50.04 % | 0.2 mV |
| ss, 1.2 V, 125 C | 50.14 % | 50.01-50.14 % | 1.4 mV |
| ss, 1.26 V, 125 C | 50.13 % | 50.07-50.13 % | 0.7 mV |
| tt, 1.14 V, -40 C | 50.07 % | 50.07-50.07 % | 0.0 mV |
| sf, 1.14 V, -40 C | 49.84 % | 49.84-49.84 % | 0.0 mV |
| fs, 1.14 V, -40 C | 50.36 % | 50.29-50.36 % | 0.1 mV |
| ff, 1.14 V, -40 C | 50.06 % | 50.00-50.06 % | 0.4 mV |
| ff, 1.26 V, -40 C (ff_cold, row duty_settled_low_gain) | 50.08 % | 50.02-50.08 % | 2.1 mV |
| ff, 1.14 V, 125 C | 49.98 % | 49.98-50.00 % | 0.3 mV |
| ff, 1.26 V, 125 C | 49.94 % | 49.94-49.94 % | 0.1 mV |

From the operating point vc starts at the supply rail (the pin is static, so the amplifier winds
vc up) and the duty reads 64-72 % until vc has slewed down at the tail's current over XCC: at ss,
1.14 V, -40 C the 100 ns windows first read 48-51 % at 1.2-1.3 us (scratch transient of the same
deck), at ss, 1.26 V, -40 C at 1.4-1.5 us. The judged windows start at 1.6 us; at ff_cold the
first of them is 0.06 % above the last (the loop's slow tail at its lowest gain).

Step: at ss, 1.26 V, -40 C the deck's 50 ps maximum step shows the per-period duty wobbling by
0.9 % (49.7-50.6 %) and its 100 ns windows by 0.2 % (50.12-50.33 %); with a 10 ps step (scratch,
same netlist) the per-period duty is smooth (50.18-50.32 %) and the windows read 50.18-50.28 %:
the wobble is the step's, and the windows are within about 0.1 % of the 10 ps run. The same
scratch deck at 50 % input duty (ss, 1.14 V, -40 C) settles with windows of 50.44-50.63 %.

Rows kept (each one run of the deck, 1.5-1.8 minutes): duty_settled at ss, 1.14 V, -40 C, where
the stage's slope and the loop's gain are highest, and duty_settled_low_gain at ff_cold (ff,
1.26 V, -40 C), where the slope is lowest and the judged windows still drift (50.08 % first,
50.02 % last; vc's window averages spread 2.1 mV, the most of the 16 points run).

**The dcc bench on the fix** (`signoff sim signoff/pukar.toml dcc --corner tt,ss_hot,ff_cold,sf,fs
-j 2`, 25 samples a corner, the netlist of faa627e, 2026-12-24; 19.1 wall minutes, 37.7 CPU-minutes
for the 125 runs): every row met.

| row | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| duty (25 samples) | 49.95-50.42 % | 49.76-50.29 % | 49.79-50.46 % | 49.91-50.37 % | 49.96-50.44 % |
| duty_reenable (25 samples) | 49.89-50.37 % | 49.79-50.33 % | 49.80-50.34 % | 49.83-50.27 % | 49.95-50.43 % |
| duty_3sigma | met at every corner: 49.49-50.59 % over the ten values (worst 50.59 % at fs) | | | | |
| tr_ps / tf_ps (unjudged) | 79.0-84.6 / 81.1-84.0 | 110.4-117.1 / 116.8-120.8 | 56.9-61.2 / 60.8-63.1 | 73.6-79.1 / 85.5-88.5 | 84.6-90.2 / 78.0-80.9 |
| power_mw (unjudged) | 0.484-0.488 | 0.432-0.435 | 0.552-0.566 | 0.485-0.489 | 0.483-0.488 |

Against the CI run of dff4966 (main's corrector) the spread with mismatch is a little wider: duty
49.69-50.30 % then, 49.76-50.46 % now; duty_3sigma's worst margin 1.01 % then, 0.91 % now. With
the pair's gm halved, the mirror's and the second stage's mismatch count about twice as much at
the input (by estimate; not split by a run).

**The planted fault dcc_amp_not_parked on the fix** (a patched copy, `signoff sim`, 3 samples at
each corner, 2026-12-24): duty 300 ns after re-enable 51.07-51.90 %, 5 of 15 runs above 51.5 %
(tt 1, ss_hot 1, fs 3), so the row duty_reenable is still missed with it, but by at most 0.4 %;
with main's corrector it read 43.7-44.6 % at ss_hot, where the old loop had not yet recovered from
the upset. The faster, damped loop takes most of the fault's upset out within 300 ns (55.9-65.2 %
at 100 ns). The fault stays out of the sign-off for its cost (signoff/pending, dcc_fault_out).
