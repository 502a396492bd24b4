# model: the controller through d_cosim, and what it cost a time step

**What failed.** The first deck of the loop with its controller (model/behav/ctrl_loop.sp) ran the
controller in Icarus Verilog (`simulation="ivlng"`). With a 10 ps maximum step (a ring tap's
logic edge is up to one step late at the adc_bridge) it cost 5.4 CPU-seconds a simulated us, of
which 2.7 were the co-simulation: 3 us took 16.4 s, 5.7 of them in the system, and 8.5 s with the
controller's outputs tied off (same deck, 305 thousand time points either way). The 200 us ramp
alone would have cost about 20 CPU-minutes a corner, over the 15 allowed for the ramp and both
power-up cases.

**Cause.** d_cosim advances its co-simulator at every accepted time step, not only when an input
moves (ngspice's d_cosim code model, STEP_PENDING), and the Icarus shim runs VVP as a coroutine:
each step is a context switch with system calls, whether or not the controller has anything to do.

**Fix.** The same wrapper and rtl/ built by Verilator through ngspice's own script
(`ngspice vlnggen`, about 13 s of compile a corner; model/behav.py `build_ctrl`): each step is one
`eval()` call in the same thread. 3 us then took 8.7 s, the same as with the outputs tied off. The
wrapper has one input and one output vector, as the kit notes ask for Verilator (its shim reorders
separate ports), and the deck's d_cosim instance lists their bits most significant first.
With Verilator, the fit bench's three runs of the loop with its controller (242 simulated us in
all, 10 ps maximum step) and both builds cost, as `ramp_cpu_min` (`signoff sim signoff/pukar.toml
fit --corner C`, 2026-12-20): 10.32 at tt, 11.56 at ss_hot, 12.23 at ff_cold, 11.51 at sf, on a
machine shared with other benches; the bench's measurements before them cost 9.0-9.3 more.
