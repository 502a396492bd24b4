# pfdcp bench: a start-up pulse made a wrong figure that passed (design review F13)

**Failed.** `signoff sim signoff/pukar.toml pfdcp --corner ff_cold --at temp=125 --samples 3`
(ff, 1.26 V, 125 C, seeds 1-3 as signoff draws them) on the bench of 049b8d6 printed spe 18.69,
0.34 and 0.24 ps; samples 2 and 3 printed icp 6.7 and 6.9 uA and mismatch -904 and -884 %, and the
row passed them.

**Cause.** The deck's `.ic` sets only the flops' outputs. In samples 2 and 3 the ref flop's inner
latch came up set, so refq rose at t = 0, the up flop fired and UP stayed high until the first REF
edge at 3 ns: 119 fC in the first period, the +50 ps one, against Icp x 50 ps = 1.9 fC. The same
pulse pulled VB (the off path's node) 60 mV down, which A2 restores with a time constant of about
13 ns. The interpolation then read the zero between two wrong charges.

**Fix.** Two periods at zero offset (W0, W1) before the measured +50 ps, 0, -50 ps, +2 ns, -2 ns;
the timing figures are taken in the measured zero-offset period (`td=60n`, no longer the second
rise, which the start-up pulse also moved: trefq read -19.8 ns in sample 2). A consistency check
prints `consistent = 0` and spe_ps = spe_abs_ps = 9999 when the zero is not bracketed by +-50 ps,
when a small-offset slope and its large-offset current differ by more than a factor 0.5-1.5, when
|mismatch_pct| > 20, or when the second warm-up period's charge and the measured zero-offset one
differ by more than 0.8 x Icp x 50 ps (the deck's header gives each bound's reason). 9999 is
finite: it fails every row on either figure by plain comparison, where nan might compare false
either way (`signoff help spec` says that a failed measure which other lines use voids a run, and
that a figure meeting a lone max only by being negative fails; it says nothing of nan).

Runs (each a signoff sim of the committed deck, or the same deck with 0, 3 or 4 warm-up periods on
signoff's own run folders, its seeds and corner):

| ff, 1.26 V, 125 C | spe, no warm-up | 2 (committed) | 3 | 4 |
|---|---|---|---|---|
| sample 1 | 18.69 | 18.75 | 18.75 | |
| sample 2 | 9999 (consistent 0: slope ratio -101, mismatch -904 %) | 16.84 | 16.58 | 16.40 |
| sample 3 | 9999 (consistent 0: slope ratio -102, mismatch -884 %) | 10.41 | 10.25 | 10.25 |

With two warm-up periods icp reads 37.0-37.7 uA and mismatch -1.0 to 1.2 % in all three (nominal
ff 125 C: 37.3 uA, 5.72 ps). A third period moves spe by at most 0.27 ps there.

The whole pfdcp set (both locked rows: five corners, -40/27/125 C, 25 samples, 500 runs, signoff
sim of this deck) flagged three runs: ss 1.14 V 27 C sample 25 and -40 C sample 25 (zero not
bracketed: 57.3 and 55.3 ps, over the limit either way) and ss -40 C sample 21 (settle -15.9 ps
against the first bound of 12.5 ps). That sample read -12.9, -11.6 and -8.6 ps with 2, 3 and 4
warm-up periods while no node of the pump moved by more than 0.1 mV between periods: the charge
meter's accuracy (docs/notes/cp-bench-accuracy.md), not start-up. So the settle bound is 40 ps,
about 2.5 times the largest seen, and the figure carries a few ps of the meter's spread.

**Cost.** 141 ns of transient in place of 101 ns: 7.4 CPU-seconds a run in place of 5.3 (16 runs at
tt, one core, 118.9 s against 84.6 s; the 500-run set took 3600.8 CPU-seconds, 7.2 a run).
