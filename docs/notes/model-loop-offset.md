# model: the behavioural loop's own timing put the injected edge off the PFD's lock point

**What failed.** The first lock run of model/behav/loop.sp (beta 0.6, 10 ps maximum step) locked,
but with realignment on the PFD error stood at +7.4 ps mean (+9 ps peak) against +0.1 ps before
RLG_EN. A static offset between the PFD's lock point and the injected edge is the mechanism of
review finding D1/D3 (the loop holds the ring off frequency so that it drifts beta x offset a
period), so the model itself carried about 18 ps of offset that no circuit has.

**Cause.** Three model artifacts, each a few ps: (1) adc_bridge fires at the first time point
after a crossing, so a ring tap's logic edge is on average half a maximum step (5 ps) late,
while the reference's PULSE edge is a breakpoint and is not; (2) the reference PULSE had 10 ps
edges, its comparator firing at the edge's end; (3) the oscillator takes the injected edge's
target from the middle of REFI's 20 ps analog edge, 10 ps after the logic event.

**Fix.** The deck balances its own paths: the reference has 1 ps edges; the PFD's reference path
(ref flop) is delayed by the retime flop's delay plus 1 ps plus half the maximum step
(`t_refp`); the replica delay is 2 tau less 1.5 ps less half the dac edge (`t_rep`). A separate
parameter `t_ofs` (default 0) now carries a real offset on purpose. Result: PFD error with
realignment on -2.1 ps mean, 4 ps peak, 2 us after RLG_EN (`python3 model/behav.py`, default
deck); with `--param t_ofs=40e-12` VCTRL settles 4.4 mV higher, as beta x 40 ps a period
(24 ps in 20 ns, 0.12 %, 0.48 MHz at 100 MHz/V, 4.8 mV) predicts.
