# dcc bench: edge timing and run time

**Failed.** With the 50 ps maximum step that keeps the run near 16 CPU-seconds, tr/tf at CLK_ADC
read 94 ps against 83 ps with a 10 ps step (tt): a 10-90 % edge spans only three or four points.
A pulse source added to force breakpoints every 5 ps over the reading window did not shorten the
steps (ngspice 45 stepped 30-40 ps through it), so it was dropped. A 20-25 ps step for the whole
run cost about 23 CPU-seconds.

**Fix.** The long run (50 ps step) gives duty, power and the EN check; a second, 5.5 ns run with a
5 ps step reads tr/tf (82/83 ps at tt against 83/83 ps for the 10 ps reference). Duty with the
50 ps step is within 0.05 % of the 10 ps run.

**Tool fact.** `signoff sim ... dcc --samples 0` refuses this deck ("asks for statistical models,
which only a row's samples = N turns on"): a deck that loads mismatch models runs only with
samples of 2 or more. Nominal runs are done standalone (the kit's non-mismatch sections).
