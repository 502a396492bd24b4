# model: the oscillator's first parameter on its .model line was dropped

**What failed.** The first run of the loop with its controller on the fit bench's own law (tt) read
STATUS.DEAD: the ring ran at 29 MHz, not the 374 MHz that the fitted law gives at band 16 and
VC_MID. A deck of the oscillator alone (`showmod`) showed `i0` at its default, 100 uA, while
every other parameter of the `.model` line had its value.

**Cause.** ngspice 45 drops the first parameter of an OSDI model's `.model` line when it is
written `.model osc rpll_osc(i0=...`, with no space between the model's name and the bracket:
with `rpll_osc(g=30e-6 i0=200e-6)` it was `g` that kept its default. XSPICE models read the same
form correctly (their first delays were checked in the same run). model/behav/loop.sp and beta.sp
had the same line; their `i0` was the default's value, so nothing they printed moved.

**Fix.** A space before the bracket, `.model osc rpll_osc (i0=...`, in all three decks; `showmod`
then lists the values of the line. The fit bench's power-up case then locked at 6.1 us (tt).
