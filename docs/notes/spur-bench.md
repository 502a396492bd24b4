# spur: the record is not settled within the deck's 3 us (review D12)

What failed: the spur bench at ss_hot (`signoff sim signoff/pukar.toml spur --corner ss_hot`,
2026-12-21, schematic rlg_core; 61 minutes wall, 60.6 CPU-minutes of ngspice, 3.2 of them the
settled point's ring measure). The deck started at band 7, VCTRL 0.5892 V (the ring alone at
400 MHz), locked with realignment off by 0.75 us (PFD error -10.7 ps over its last 20 periods, GEAR
high), raised RLG_EN and lowered GEAR at 0.77 us and recorded 1.0-3.0 us: locked, one window a
period, 400.001 MHz. Over the record's five 20-period blocks the mean PFD error fell 41.3, 37.5,
36.9, 36.9, 33.8 ps (slope -4.5 ps/us) and the spur of each block at CLK_ADC rose -51.4, -51.5,
-46.2, -45.7, -43.6 dBc; the whole record reads -47.4 dBc. That run printed spur_dbc = -47.4 dBc
with settled = 1: its first settling check looked only at the spread of the blocks (4.0 ps against
a tolerance of 4.5 ps), which a slow tail passes.

Cause: the realignment-on loop's slow mode. With realignment on the pump sees only the error the
window leaves, so the loop gain below fref falls to K (R1 + 1/(s C1)) with K = T (1/beta - 1/2)
Icp Kvco / N (the PUKAR architecture's Model, at low frequency), a real pole with tau = C1 (1 + K
R1) / K: 5.1 us at ss_hot (beta 0.712, Kvco 101.7 MHz/V) and at tt (0.819, 125.2 MHz/V). Lock with realignment off
leaves the ring at exactly N fref with no drift and the PFD error at the pump's balance in its
acquisition gear; the settled loop with realignment on needs a drift of beta dt every period (the
spur's source), the window's own pull on the ring and the pump's balance without the gear. The step
from one to the other at RLG_EN starts the slow mode afresh in every run, whatever VCTRL the deck
was preset to (lock with realignment off takes VCTRL back to the N fref point within a few hundred
ns), and 2 us after RLG_EN it has gone about a third of its way.

Fix (model/spur.py): the settling check also reads the trend. Besides the spread of the record's
blocks, the least-squares slope of the PFD error over the record times tau (what a tail of the slow
mode still has to move) must be within max(2 ps, 12 % of the mean error), about 1 dB of a spur set
by that error. The same waveform judged by it: 22.5 ps still to move against 4.5 ps, settled = 0,
spur_dbc = nan and the bench exits non-zero (re-judged from that run's saved waveform with the
committed model/spur.py; the plot docs/plots/spur_ss_hot.png is drawn the same way). The bench now
fails the row instead of printing a figure 4-8 dB low.

Still open, none tried: (a) a deck started at the realignment-on settled point: VCTRL preset to the
settled value with realignment on from the aligned start, which needs the drift beta dt predicted
at the corner (the pump's offset without the gear, the replica offset and the window's pull); the
loop bench already shows lock with realignment off first; (b) the offset calibration (ofscal), whose
trim brings dt, and with it the slow mode's step, toward zero; (c) a deck of about 3 tau (15 us,
some 300 CPU-minutes at ss_hot), past CI's budget.

The same at tt, while designing (`PUKAR_SPUR_PERIODS=20 signoff sim signoff/pukar.toml spur
--corner tt`, the committed judgement with its earlier plot, a 20-period record at 1.0-1.4 us; 29.5
minutes wall, 29.3 CPU-minutes): band 14, VCTRL 0.6420 V, lock with realignment off by 0.75 us, RLG_EN at 0.77 us;
locked; mean PFD error 19.4 ps with a slope of -2.8 ps/us, 14.2 ps still to move against 2.3 ps:
settled = 0, spur_dbc = nan, exit 1; the record read -56.0 dBc at CLK_ADC.

Not figures, for the order of size only: the architecture's 20 log10(beta f0 dt) with the record's
mean PFD error gives -39.5 dBc at ss_hot (-43.9 at tt); the window's pull at a1 (17.4 ps a
period at ss_hot, 13.8 at tt) gives -43.2 dBc (-45.2 at tt); at ss_hot the last 20-period block
read -43.6 dBc and was still rising.

## Attempt 3: the deck from the realigned loop's rest, preset from the blocks alone (2.3 us)

What was tried (model/spur.py, the issue "CI passes on a slower machine of this kind", part 2): the
deck no longer acquires with realignment off. It measures at the corner's temperature the ring alone
(band, curve, Kvco), the pump (Icp, the FB offset of zero charge, REFD to UP, FB to DN), the
divider's retime and the filter's R1 and C1, and presets VCTRL and C1's node where the realigned
loop rests: A3B after REFD by delta = t_zero - t_retime, the window's move of a1 each period
s = beta (r - delta), the ring's free-running f_s = N fref / (1 - s fref), VCTRL_s on the ring
alone's curve. Then RST released, ALIGN for two periods and, from the aligned restart, RLG_EN high,
the pump on, GEAR low; the record is the last periods of a 2.3 us transient. tau of the settling
check from the measured Kvco, Icp, R1 and C1 (F14).

Run: `PUKAR_SPUR_PERIODS=20 signoff sim signoff/pukar.toml spur --corner ss_hot`, 2026-12-21,
extracted rlg_core, commit 2f78cf4's deck with the preset from the blocks alone (run "short1"; a
0.7 us transient, record 0.3-0.7 us). Blocks: band 8, the ring alone at 400 MHz at VCTRL 0.62190 V,
Kvco 100.7 MHz/V; Icp 26.87 uA; FB 323.89 ps after REFD at zero charge, retime 300.61 ps, so delta
= 23.28 ps and the pump's zero-charge point is a PFD error (DN less UP) of 19.79 ps; R1 19.96 kOhm,
C1 34.15 pF; tau 5.56 us. With the ring bench's r = -58.3 ps and beta 0.654: s = -53.4 ps, f_s =
398.936 MHz, VCTRL preset 0.61135 V. 4.1 CPU-minutes for the blocks (3.3 of them the ring), 22.3 in
all (18.2 for 0.7 us of the whole core: 26 CPU-minutes a simulated us on this machine, shared).

What it gave: the PFD error began at 254 ps after the restart, fell to about 120 ps within eight
periods (the realignment's fast mode) and then slid down at -63 ps/us; VCTRL rose from the preset to
0.6151 V as the pump pushed. Record: mean PFD error 119.4 ps (largest 135 ps: not locked), one
window a period, a1's pull 62.5 ps a period (a1 pulled earlier), pre-window error at a1 110.3 ps,
350 ps still to move against a tolerance of 14.3 ps; spur_dbc nan, exit 1 (the unjudged record read
-28.8 dBc at CLK_ADC).

Cause: the point from the blocks alone is not the core's. (1) At the record's mean VCTRL (0.61510 V)
the ring alone runs at 399.316 MHz; the ring in the core, drifting 62.5 ps a period against the
pull, ran at 400 MHz / (1 + 62.5 ps x 50 MHz) = 398.754 MHz: 0.14 % slower, about 5.5 mV of VCTRL,
which alone puts the record some 40 ps of PFD error off rest. (2) The replica offset in the core:
with A3B after REFD by 23.28 + (119.35 - 19.79) = 122.84 ps in the record, s = beta (r - delta)
gives r = -62.51 / 0.654 + 122.84 = +27.3 ps, against the ring bench's -58.3 ps at the same corner
(not traced: the ring bench's fixture loads A3B and REFD with 15 and 10 fF and the pump and divider
decks drive FB, REFD and A3B with ideal 50 ps edges, none of which is the core's; F11's concern). A VCTRL 1 mV off moves the
rest's PFD error by T Kvco / (f0 beta) = 7.7 ps at ss_hot, while the settling tolerance is about
2.4 ps (12 % of the 19.8 ps rest): the preset must land within 0.3 mV, 0.01 % of frequency, which
no measurement of the ring alone gives.

Fix tried next (attempt 4): the preset takes the ring's core-to-alone ratio k = 0.998593 and the
replica offset r = +27.26 ps that the core itself showed in this run (IN_CORE in model/spur.py;
the point from the blocks alone is still printed, vctrl_blocks_v). At ss_hot: s = 0.654 (27.26 -
23.28) = +2.6 ps, f_s = 400.052 MHz in the core, VCTRL preset about 0.6279 V.

## Attempt 4: the same deck, preset with the core's own ring ratio and replica offset (2.3 us)

Run: `signoff sim signoff/pukar.toml spur --corner ss_hot` (100-period record), 2026-12-21,
extracted rlg_core, commit 2f78cf4 (run "full1"; 2.3 us of whole-core transient, record 0.3-2.3 us;
the machine was shared with other simulations, load 6-11 on 8 cores). The blocks gave the same
figures as attempt 3; with IN_CORE's k = 0.998593 and r = +27.26 ps: s = +2.60 ps, f_s = 400.052
MHz in the core, VCTRL and C1's node preset to 0.62802 V (0.61135 V from the blocks alone), Kvco
100.4 MHz/V there, tau 5.56 us.

What it gave: after the aligned restart the PFD error read 106, 108, 63, 32, 26, 29, 22, 0, -10 ps
in its first periods (the realignment's fast mode and the pump's first pulses, which moved C1's node
by about +0.3 mV), and was near 10 ps from about 0.25 us on, with a scatter of 3.8 ps rms a period
(dips to 0-5 ps every few hundred ns); VCTRL's mean fell slowly, 0.62735 V at 0.3 us to 0.62608 V at
2.3 us (the pump's net DN while the error sits below its zero-charge point). Record (0.3-2.3 us): locked (one window
every period, PFD error within 16.2 ps, 400.000 MHz), mean PFD error 11.22 ps; blocks 10.16, 9.43,
11.46, 12.47, 12.57 ps (within 1.78 ps of the mean, against a tolerance of 2.00 ps), slope +1.81
ps/us, so 10.16 ps still to move at tau 5.60 us: settled = 0, spur_dbc nan, exit 1. a1's pull
-3.55 ps a period (a1 pulled later by 3.55 ps; s predicted +2.60 ps), pre-window error at a1
30.6 ps, window lead on a1 296 ps, power 2.28 mW. The unjudged record read -40.67 dBc at CLK_ADC
(blocks -38.1, -39.1, -41.9, -41.0, -40.3 dBc; harmonics -45.1, -49.5, -54.7 dBc), -42.6 dBc at A1;
predicted -50.7 dBc from the mean PFD error, -41.9 from a1's pre-window error, -57.0 from the pull
(-59.7 from the predicted s). Plot: docs/plots/spur_ss_hot.png (this run).

Cost: 75.4 CPU-minutes of ngspice (the ring alone 5.4, the pump, divider, filter and divider_rest
1.1, the 2.3 us transient about 69: 30 CPU-minutes a simulated us on this machine under that load),
75.6 for the whole bench with its Python; 83 minutes wall. The deck ran 2.3 us in all, against 3.0
for the realignment-off start. Pipe time-out 170 minutes (PIPE_MINUTES): twice 1.4 times the
transient's 60-69 minutes is 168-193 at this run's loaded rate, 130 at the 46 that the earlier run's
61 minutes for 3 us scale to; the bench's signoff time-out is to be 180 minutes.

What it shows: (1) the start from the core's rest is right within about 10 ps of PFD error (1.3 mV
of VCTRL): the record is locked from 0.25 us on, where the realignment-off start needed 0.77 us to
reach realignment on and then stepped the slow mode (attempt 1: from -10.7 ps at lock to about
41 ps). (2) It is not within the settling
tolerance: the error sat about 8.6 ps below the pump's zero-charge point (19.79 ps by the pump deck)
and VCTRL fell 1.3 mV over the record as the pump drove it toward rest; the calibration of attempt 3
took beta 0.654 for a 100 ps step, so a beta in the core some 10 % off the ring bench's moves its
point by about 1.3 mV. A second calibration from this record (a 9 ps step) would land within about
0.1 mV by the same argument: not run. (3) The PFD error scatters 3.8 ps rms a period over 0.3-1.3 us (not traced:
dips of 5-10 ps every few hundred ns); a least-squares slope over 100 such periods has, by
analysis, about 0.7 ps/us of noise, 3.7 ps of 'still to move' at tau 5.6 us, above the 2.0 ps tolerance that a
rest near 11-20 ps gives. A settled record can thus read unsettled on that noise alone; the check is
kept as it stands (no gate is eased) and this is left to the issue that judges the row.

## Between attempts 4 and 5: the clean-clone CI runs of ce80bc1 and 49fd3f9 (2026-12-23), the same deck

No change to the spur bench's method. The design under it changed: RLG_EN on CLKR's falling edge
(review F16), the pfd's flops, reset, drivers and the two retime flops at m = 4 (review F20), and the
pump's output switches at half their off-path twins' width (review F13). At ss_hot on the extracted
rlg_core: locked, mean PFD error -22.3 ps (settle blocks -23.1, -21.7, -21.7, -21.6, -23.1 ps),
slope -0.32 ps/us, 1.80 ps still to move at tau 5.58 us against the 2.00 ps tolerance: settled = 1,
spur_dbc -44.5 dBc (blocks -44.1 to -42.9; -44.8 predicted from the residual; a1's own -46.8),
harmonics 2-4 at -42.8, -49.4 and -48.8 dBc; 30.4 wall minutes. The row is met on this run. The
estimator's own noise (the issue on the step and the spur asks it at most half the tolerance) is not
shown yet, so a settled verdict from one run is not yet proof that the record cannot read otherwise.

The next clean-clone CI run, of 49fd3f9 (2026-12-23, 04:23-05:46), read the record unsettled:
locked, mean PFD error -22.3 ps, blocks -22.8, -25.2, -22.1, -21.6, -19.6 ps (within 2.90 ps of the
mean), slope +2.07 ps/us, 11.55 ps still to move at tau 5.58 us against a tolerance of 2.67 ps:
settled = 0, spur_dbc nan, the bench exits 1 (the unjudged record -44.8 dBc at CLK_ADC, a1's own
-47.4). Between the two runs only the fit bench's pump deck changed (41653ae: its flops start reset),
and the spur bench's preset takes the pump's zero-charge point from that deck (pump_offset_ps 12.45
in this run); ce80bc1's run folder is gone, so the two presets were not compared figure by figure.
The block means span 5.6 ps here; the record's slope read -0.32 ps/us in the one run and +2.07
ps/us in the other, so "still to move" read 1.80 ps and 11.55 ps. The check stays as it is (no gate
is eased); the row is pending again until the estimator's own noise is shown below half the
tolerance (the issue on the step agreement and the spur, part 2).

The clean-clone CI run of 583e4f4 (2026-12-23, spur run 06:43-07:25, 41.4 wall minutes, 40.8
CPU-minutes of ngspice) printed the same figures as 49fd3f9's to the last digit: the deck is
deterministic, and nothing under it changed between the two commits.

## The settling estimator: the slow mode in C1's node, with its own noise (2026-12-23)

What failed: the slope of the PFD error over the record is not a measure of the slow mode. The PFD
error scatters by 5-10 ps rms a period at ss_hot (in the record of 583e4f4 it jumps between about -13
and -35 ps from one period to the next), so its slope over 100 periods carries several ps of noise in
"still to move", above the tolerance; and the slow mode's state is not the PFD error but the filter's
C1 node.

Fix (model/spur.py: period_means, drift, pfd_gain, settling): the deck saves C1's node
(v(xcore.xlpf.vc1)); its per-period means over the record (trapezoidal, on the record's reference
grid) give the drift b, their least-squares slope. A volt of C1's node moves the realigned loop's
rest by T Kvco / (f0 beta) of PFD error (7.77 ps/mV at ss_hot: Kvco 100.4 MHz/V, beta 0.646), so
what the record still has to move is |b| tau T Kvco / (f0 beta) (settle_rest_ps, tau from slow_tau as
before). The estimator's own noise (settle_noise_ps) is b's standard error times the same factor:
C1 integrates the pump's charge a period, which the PFD error's scatter sets, so about its trend the
per-period means wander as a random walk; b's error is then sum_j u_j C_j (u_j the steps, C_j the
summed least-squares weights after step j), and its variance the steps' long-run variance (Bartlett,
5 lags, scaled for the degrees of freedom that the mean and lags take) times sum C_j^2. Checked in
tests/test_spur.py on 400 synthetic records with white and with correlated steps: the printed
standard error is within 15 % of the slopes' own scatter. The record is settled only when (1) the
blocks' spread, (2) the rest and (3) twice the noise are each within the tolerance (SETTLE_ABS,
SETTLE_REL unchanged); without C1's waveform the check fails. The PFD error's slope is printed for
information (settle_pfd_slope_ps_us).

583e4f4's record re-judged offline with the committed model/spur.py (C1's node rebuilt from its saved
VCTRL through the measured R1 and C1, the node not being saved then): C1 fell -0.555 mV/us over the
record, so 24.07 ps still to move (the PFD error's slope had read 11.55), noise 1.71 ps, tolerance
2.67 ps (noise at most 1.34): not settled, and the estimator could not have shown it settled on that
record's scatter either.

## Attempt 5: a second calibration inside the deck (2.8 us), two runs

What was tried (model/spur.py, the deck to 2.8 us): (a) the preset moved by a calibration from a
record, IN_CORE's dv: 583e4f4's record put C1's rest at its record's end (0.62828 V) plus b tau
(-0.555 mV/us x 5.58 us), 0.62518 V, so dv = -4.23 mV from the point that k and r give (0.62941 V);
(b) a second calibration in the same transient: a first pass with realignment on to 0.70 us, C1's
per-period means over its last 23 periods (8 periods after RLG_EN left out: the fast mode), and where
their drift is resolved (over twice its standard error) the bench's own switch (1 Ohm, otherwise 1
TOhm) ties C1's node to x_end + b tau for 10 ns; the record is 0.80-2.80 us.

Runs: `signoff sim signoff/pukar.toml spur --corner ss_hot --out build/signoff/spur_a5`, 2026-12-23,
extracted rlg_core, commit fdc7cb3 less its last change to `drift` (the degrees-of-freedom scale,
made while the run went); run A, that commit's deck, 09:24-10:03 (38.9 wall minutes, 38.6
CPU-minutes of ngspice, 38.7 for the bench, on core 5). Run B beside it on core 6 (09:24-10:05, 40.6
wall minutes, 40.2 CPU-minutes), a copy of the same tree with dv = 0 (the preset at 0.62941 V, as in
583e4f4) and the second calibration made whatever its resolution. Both runs' records are re-judged
below with the committed code from their saved waveforms; the runs' own prints differ only in the
standard errors (the records' noise 1.38 and 1.35 ps printed, the first passes' se 0.111 and 0.147
mV/us: the committed scale reads 6 % and, on the 23-period pass, about 40 % higher).

The blocks as in 583e4f4 (band 8, Icp 26.50 uA, R1 19.96 kOhm, C1 34.15 pF, Kvco 100.4 MHz/V, tau
5.58 us, the pump's zero-charge point -4.15 ps of PFD error).

| | run A | run B |
|---|---|---|
| preset of VCTRL and C1 (V) | 0.62518 | 0.62941 |
| first pass: C1 at 0.70 us (V), drift (mV/us) | 0.625452, +0.456 (se 0.155) | 0.629263, -0.299 (se 0.201) |
| C1 tied to (V) | 0.627999 | 0.627595 |
| record 0.8-2.8 us: locked, PFD error mean / max (ps) | 1, -14.32 / 27.6 | 1, -14.06 / 27.8 |
| blocks (ps) | -14.58, -14.62, -13.95, -13.86, -14.57 | -14.35, -12.71, -14.81, -12.42, -15.99 |
| PFD error's slope (ps/us, information) | +0.08 | -1.00 |
| C1's drift over the record (mV/us), its se | -0.227, 0.033 | -0.126, 0.033 |
| still to move / noise / tolerance (ps) | 9.85 / 1.45 / 2.00 | 5.46 / 1.43 / 2.00 |
| settled, spur_dbc | 0, nan | 0, nan |
| unjudged record at CLK_ADC (dBc) | -42.39 (blocks -43.7 to -41.6) | -42.06 (blocks -42.9 to -40.9) |
| per-edge pattern, edges 0-7 (ps) | 14.6, 4.6, -0.9, -0.4, -0.4, -5.3, -5.9, -6.2 | 14.6, 5.0, -0.9, -0.2, -0.2, -5.5, -6.6, -6.2 |
| the pattern's spur (dBc) | -42.41 | -42.09 |
| a1's own, from the mean error, from the pull (dBc) | -45.3, -48.6, -47.4 | -44.8, -48.8, -48.1 |

Both runs exit 1 (spur not judged); with the committed CAL_RESOLVE run B's first pass (0.299 against
twice 0.201 mV/us) would not have moved C1.

What it shows: (1) the record is quieter than before: blocks within 0.46 ps in run A, the record's
spur within 2 dB block to block, the PFD error's mean some 10 ps below the pump deck's zero-charge
point. (2) C1's rest is not where 583e4f4's record alone put it: run A, preset where that record put it
(0.62518 V), drifted up (+0.456 mV/us) and run B down; the second calibration, with tau 5.58 us,
overshot in A and fell short in B. Four records of this design, each C1's mean and drift over it
(583e4f4's: 0.62887 V, -0.555 mV/us; A's first pass 0.62535 V, +0.456; A's record 0.62772 V,
-0.227; B's record 0.62749 V, -0.126), lie on one line drift = (x_rest - x) / tau within 0.025 mV/us
(about the drift's own se), with x_rest = 0.62696 V and tau = 3.49 us: the slow mode in the core is
about 0.6 of slow_tau's 5.58 us. The settling check keeps slow_tau's tau, which makes both its rest
and its noise about 1.6 times what the core's tau gives (the stricter reading; no gate is eased). (3)
The estimator's noise on these records is 1.43-1.45 ps against the 1.00 ps that a 2.00 ps tolerance
allows: even a record at rest cannot be shown settled at ss_hot with 100 periods and this scatter.
Halving the noise needs about four times the record (the random walk's se falls as its square root),
or a quieter PFD error; with the core's tau of 3.49 us the same records would read 0.89-0.91 ps.

Fix tried next (second try): the preset at the rest that the four records give, dv = 0.62696 -
0.62941 = -2.45 mV (IN_CORE, commit 1f42d3e).

## The per-edge pattern (edge_dev_ps_0 .. 7, edge_spur_dbc)

Each of CLK_ADC's eight rising edges in a reference period, its mean deviation from the record's
uniform grid, and the spur that pattern predicts, printed beside spur_dbc (model/spur.py,
edge_pattern). In runs A and B the pattern is one step of about +21 ps between edge 7 and edge 0,
decaying over edges 0-2 (14.6, 4.6-5.0, -0.9 ps), and a step of about -5 ps between edges 4 and 5;
its fundamental, -42.1 to -42.4 dBc, is the record's spur (the pattern's line and spur_lines' agree
within 0.05 dB). In the record's frame (run A, 0.8 us + k 20 ns): CLK_ADC rises at 1.62, 4.11, ...,
19.10 ns; CLKR rises at 7.55 and falls at 17.55 ns, REFD rises at 8.78 and falls at 18.70, the window
is high 8.91-9.41, REFI rises at 9.37 and falls at 19.49. So the large step falls between edge 7
(19.10 ns) and edge 0 (1.62 ns of the next period), after REFD's and REFI's falling edges, with the
window closed; the window's own correction (between edges 2 and 3) is within 1 ps. 583e4f4's record
shows the same shape (13.9, 3.5, -2.6, -2.9, 0.8, -2.1, -5.3, -5.2 ps; -45.2 dBc from the pattern).
Where REF's path enters the ring was not traced here.

## Attempt 5, second try: the preset at the four records' rest, with and without the in-deck move

Runs (2026-12-23, extracted rlg_core, ss_hot, each 2.8 us, record 0.80-2.80 us): run C,
`signoff sim signoff/pukar.toml spur --corner ss_hot --out build/signoff/spur_a5c`, commit 1f42d3e
(preset 0.62696 V, the in-deck move where resolved), 10:10-10:45, 34.5 wall minutes, 33.4
CPU-minutes; run D beside it on the other core, a copy of commit 9316e1a with the move switched off
(CAL_RESOLVE 1e9: the bench's switch stayed open at 1 TOhm to a source at the preset throughout),
10:25-10:59, 33.8 wall minutes, 33.6 CPU-minutes. A run at tt of 1f42d3e was started beside C and
stopped at 1.2 us to make room for D: no figures.

| | run C | run D |
|---|---|---|
| first pass: C1 at 0.70 us (V), drift (mV/us) | 0.627040, +0.126 (se 0.026) | the same |
| C1 tied to (V) | 0.627746 | not moved |
| record: locked, PFD error mean (ps) | 1, -14.03 | 1, -12.80 |
| blocks (ps) | -15.81, -14.55, -13.08, -14.03, -12.68 (within 1.78) | -13.06, -12.40, -15.18, -11.55, -11.80 (within 2.38) |
| C1's drift over the record (mV/us), its se | -0.181, 0.043 | +0.057, 0.041 |
| still to move / noise / tolerance (ps) | 7.83 / 1.84 / 2.00 | 2.47 / 1.79 / 2.00 |
| settled, spur_dbc | 0, nan | 0, nan |
| unjudged record at CLK_ADC (dBc) | -41.75 (blocks -42.3 to -40.9) | -42.47 (blocks -43.9 to -41.7) |
| per-edge pattern, edges 0-7 (ps) | 15.0, 5.0, -0.7, 0.1, -0.6, -5.5, -6.9, -6.4 | 14.6, 4.1, -0.7, 0.0, -0.4, -5.1, -6.4, -6.1 |
| the pattern's spur (dBc) | -41.78 | -42.49 |

What it shows: (1) the in-deck move is harmful. The first 0.7 us rest higher than the record
does: the first passes of A, B and C lie on drift = (0.62765 V - x) / 4.8 us, the records on a rest
near 0.6270-0.6272 V; in every run the PFD error's mean changes from about -5..-10 ps to about -14 ps
and the supply current rises by about 25 uA over the first 0.6-0.7 us (583e4f4's record: 2.031 to
2.057 mA), a slower start of some block that was not traced. So C moved C1 0.7 mV away from rest.
The committed deck (after 9316e1a) prints the first pass's figures for information and moves
nothing; the switch is gone. (2) From the four records' rest, with no move (run D), the record is
the closest to settled of the five attempts: C1's drift +0.057 +- 0.041 mV/us, 2.47 ps still to
move against 2.00, the blocks within 2.38 ps against 2.00; the drift is within 1.4 of its own
standard errors of zero. (3) It cannot be shown settled: the estimator's noise is 1.79 ps against
the 1.00 ps allowed. The check is not eased; the row stays pending. The best figure: run D's
unjudged record, -42.47 dBc at CLK_ADC (limit -35 dBc). Plot: docs/plots/spur_ss_hot.png (run D).

Where the row stands: with 100 periods and the PFD error's scatter at ss_hot (5-10 ps rms a period,
the pattern of +21 ps once a period above), C1's drift has a standard error of 0.03-0.04 mV/us, 1.4-1.8
ps at slow_tau's 5.58 us, so no record of this length can meet noise <= tol/2 = 1.00 ps. What would:
a record about three times as long (past the deck's 2.8 us), a quieter PFD error (the REF path's
step, not traced here), or tau taken from the core (3.49 us by the four records, which puts runs
A-D's noise at 0.9-1.1 ps): the last is a change to the gate's constant and is left to the review.
