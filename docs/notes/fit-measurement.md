# fit bench: four measurements that read wrong in its first runs

Development runs of `model/fit.py` (tt, then ss_hot) outside and inside `signoff sim`, 2026-12-20.

1. **Ring timed on the tap pins.** Timing A1 - A1B through zero gave band 31 at 990 MHz at tt,
   -40 C, VC_MID (it runs at 253 MHz there). Cause: the tap buffers' outputs are both low for
   about a tenth of the period there (A1 45 %, A1B 43 % duty), so A1 - A1B sits at zero and its
   "rising zero crossings" are noise. Fix: time the ring's own nodes, na1 - na1b, as the ring bench does.
2. **vr not settled.** A point started with vr at the VC_MID point's level (19 mV above its own
   at VC_LO, tt, 27 C, band 15) ran its third and fourth periods 0.26 % short of the settled ones,
   and the 45 mV of the first point at -40 C gave 1.2 %; over the window that is about 5 % of
   Kvco. vr settles in several ns (2 pF on the ring's shared node). Fix: a point is timed over
   periods 3-4 only when vr starts from a point measured at its own control voltage (vr moves
   with VCTRL and by under 2 mV with the band); every other point over periods 10-11. The first
   deck at each temperature measures band 16 over the whole window, so that every later point
   starts near its level. Kvco at tt, 27 C came out 4-5 % higher than with the short timing.
3. **Divider operating point.** The divider's dynamic nodes float at DC; its operating point
   failed (gmin and source stepping) at one N in three. Fix: the divider deck starts from all
   nodes at 0 V (`uic`), and the divider settles into its count within its first cycle.
4. **Pump offset out of the offsets tried.** With REFD and FB as ideal edges at +-50 ps, the zero
   of the pump's net charge lay at FB 223 ps late (tt, 27 C): the pfd's reference path holds a flop
   (buf_2, dfrbpq_1) that stands for the divider's retime, and FB's does not. Fix: a second run
   centres the small offsets on the first run's estimate, and the offset is printed against A3B
   (less the divider's measured retime delay), as the pfdcp bench prints its static phase error.
