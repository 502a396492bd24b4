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
