# model: realigning factor biased by the target phase's reset

**What failed.** `python3 model/behav.py beta` (model/behav/beta.sp, one injected edge at
-200 to +200 ps of error, beta set to 0.6) first gave beta = 0.630 at -40 ps and 0.570 at
+40 ps: the oscillator pulled toward a point 2 ps after the injected edge, as a constant offset
(beta_meas = beta (1 - 2 ps/e)).

**Cause.** rpll_osc keeps a target phase th that runs at the ring's rate while the gate
(WIN x REFI) is on, and returns to 0 between gates. Its reset was first `(1 - gate) th/tau_th`,
then `(1 - WIN) th/tau_th`: either one pulls th back while an edge of the gate is still on (the
REFI edge, or WIN's falling edge, both 20 ps), and the ring, still partly gated, follows the
target backward. An integration of the two state equations in Python (scipy, outside ngspice)
gave the same 0.581/0.619 at +-40 ps, so the equations were at fault, not the simulator.

**Fix.** th is cleared only while WIN and REFI are both low: `(1 - WIN)(1 - REFI) th/tau_th`.
th is then exactly 0 when REFI's edge starts and is never pulled back during the gate. Result
(same bench, beta = 0.6): 0.6012, 0.6012, 0.6027, 0.5976, 0.5992, 0.6002 at -200, -100, -40,
+40, +100, +200 ps; at beta = 0.85: 0.852 to 0.857 (-) and 0.843 to 0.849 (+). The remaining
0.2-0.3 ps offset is the gate's 20 ps analog edges (te^2/24 of pull on either edge).
