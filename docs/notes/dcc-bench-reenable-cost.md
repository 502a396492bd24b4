# dcc bench: the re-enable sequence costs more than the bench's budget

**Failed (budget).** The plan gives the dcc bench 125 runs of 0.4 CPU-minutes (the PUKAR
architecture, Simulation); the CI run measured 0.34 a run, and this change was to stay under
about 0.5. With the re-enable sequence one run simulates 865 ns in
place of 410 ns (settling 355 ns and the locked duty window 355-405 ns, unchanged; EN low 150 ns;
310 ns after re-enable for the windows at 100, 200 and 300 ns), and the corrector has 8 more
transistors (37 MOS with outbuf, against 29). Measured on this machine while other
simulations ran on it (load 6 to 10 of 8 cores), one sample at a time, 25 samples a corner: 9.3
CPU-seconds a run for the first cut's bench (tt) and 19.2-24.8 for this one (19.7 at tt within
the same hour as the 9.3), about 2.1-2.7 times; by the solver's counts (about 90,000 Newton
iterations against 49,000, each over 37 MOS against 29) about 2.3 times. In the CI run's terms
(0.34 CPU-minutes a run) that is about 0.7-0.9 CPU-minutes a run, 90-110 CPU-minutes for the
bench's 125 runs, against 42 before.

**Tried, not kept** (scratch runs of the 865 ns deck):
- a 100 ps maximum step (tran 100p): 20 % fewer iterations, but at ss_hot the settled duty read
  +0.27 % and a 4-period window +0.42 % against a 10 ps-step run, and vc settled 5 mV away, so the
  error is in the simulated loop, not only in the measure (80 ps: 0.09 % low at tt);
- an A2 without breakpoints (a tanh of a sine, or a trapezoid written as a B source): 13 % and
  26 % fewer iterations, with 4-period windows off by up to 0.3 % and 1.3 % (the trapezoid's
  corners are stepped over);
- looser tolerances (vntol, abstol, chgtol, trtol, one at a time): at most 8 % fewer iterations;
  Gear integration: more.

**Kept.** A2B is made by a B source as VDD - A2, its exact complement (the first cut's pulse
source was the same waveform) with no breakpoints of its own. The 50 ps maximum step reads the
duty within about 0.05 % of a 10 ps-step run over the 20-period window and within about 0.1 % over
a 4-period window (tt and ss_hot).

**Open.** What is left to trade is the hold (150 ns; 100 ns would save about 6 %) or the
settling before the locked window, which the duty row's figure depends on. Neither was changed.
