# dcc: error amplifier gain too low for the duty target

**Failed.** A five-transistor OTA (NMOS pair 4u/1u, PMOS mirror 2u/2u, 2.5 uA tail) with a
capacitor on its output as the integrator settled the loop with the averaged CLK_ADC 6 mV above
VDD/2 at tt (0.5 % duty). Longer pairs (4u/2u, then 8u/4u) left 2.4 mV: a DC sweep of the OTA
gave a gain of only 26 to 37.

**Cause.** The sg13_lv NMOS pair sets the output resistance: at 1.2 uA, gds is about 0.94 uS at
L = 2u (gm/gds = 27), and longer L gains little (halo-implanted devices keep a low output resistance).
The mirror's two drains sit at different voltages (d1 at VDD - Vsg, the output wherever the loop
needs vc), and that difference divided by the gain is a systematic offset.

**Fix.** A second stage: XM7 (PMOS, twice XM4 at twice its current) and XM8 (2.5 uA sink), with the
integrating capacitor XCC as a Miller capacitor from the second-stage output vc back to the first
stage's output o1. The first stage's output then rests at its mirror's level whatever vc is, and the
DC gain is over 300 (DC sweep: vc crosses the middle within 0.1 mV of input difference). The input
pair is 8u/4u (W*L = 32 um2, about 0.7 mV sigma each).

**Second step (bias current).** With the bias cell's spread in mind (its current runs 6-18 uA over
corners and temperature), IB = 18 uA at ss (1.14 V, 125 C) left the average of f 4.4 mV under VDD/2
(duty 49.66 %). Cause: XMT and XM8 (L = 1u) copy IB at very different drain voltages (about 0.2 V
and 0.6 V), so XM8 out-pulled twice the tail's half and o1 settled away from d1. XMB, XMT and XM8
went to L = 4u: 1.8 mV left at 18 uA (49.88 %), and 50.0 % at 10 uA (scratch runs, nominal models,
600 ns).
