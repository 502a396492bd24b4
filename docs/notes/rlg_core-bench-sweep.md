# rlg_core: ring bench sweep too slow, then window-end points without edges

What failed:
1. The first ring bench ran each of the 96 points (32 bands x 3 control voltages) for 1.2 ns plus
   4.6 periods from a fixed start, and timed two periods. It took 363 CPU-seconds at tt, and the
   first periods after the start were up to 1.2 % short: the shared node vr started from its DC
   operating point (the ring held static), not from its running level.
2. After the sweep was reordered (window centre for every band, then the window ends only for
   bands that can reach 340-460 MHz), the end sweeps carried the previous measured band's
   frequency into the run length. Skipped bands made that estimate 20-40 % too fast, the
   transients ended before the third a1 edge, and 38-45 points failed their measure
   (ring bench, tt and ff_cold standalone runs).

Causes: a start far from the running state; a run length taken from the wrong band.

Fixes (bench/ring.sp):
- every run starts at an a1 rising edge with vr set by `.ic` to the level the previous run
  settled to; rising edges 1-2 settle and 2-3 is timed (the second period is within 0.1 % of the
  settled period in a 60 ns check run);
- the centre sweep takes its run length from the previous band (bands step by less than 10 %),
  the end sweeps from the same band's centre frequency less 15 %;
- bands whose centre lies outside 280-560 MHz are not swept at the window ends (a band's window
  span is about 10 %); band 31 at the low end and band 0 at the high end always are; a band that
  reaches 340-460 MHz next to an unswept band counts as a bad point, and any bad point fails
  fmin, fmax, overlap and step.
