# wingen: window clocked from A3B, closed by REFI in one stage

**What failed.** With rlg_core's own tap lags the window clocked by A4 led a1 by 2.7 ps at tt and
trailed it by 13 ps at ss_hot (150 ps asked), and closed 324-378 ps after the injected edge (300 ps
asked): the design review, F6, and docs/notes/wingen-tap-lag.md.

**Cause.** Two delays were too long for the edge that clocked the window: the tap buffer (about
200-280 ps from a 0..vr ring node to the pin, which a faster buffer does not cut by much:
docs/notes/rlg_core-tap-speed.md) and, for the close, REFI's own tap lag (about 180-210 ps) plus a
three-stage reset path inside wingen (REFI clears the master M, M pulls QN high, QN's inverter pulls
WIN low: 193 ps at ss).

**Fix.**
- wingen is clocked by A3B, two stage delays ahead of a1, the divider's own clock (pukar_core's
  `xwin` takes a3b). EOC changes on falling A3B edges, so the rising edge samples it half a ring
  period from either change. Until a4b falls the ring's stage 4 and the injector both hold a1 low,
  so the earlier opening joins two low nodes.
- REFI pulls WIN low directly (8 um nmos against the output inverter's 3 um pmos); the reset of M
  and QN follows and keeps the window closed once REFI falls. A first try used a NOR output (REFI
  pmos in series with the pull-up): REFI to WIN falling took 85 ps at tt, mostly in the fight while
  REFI turned that pmos off; the ratioed stage takes about 60 ps at tt and 70 ps at ss_hot.
- The slave's stack (A3B 2 um, M 4 um) is smaller than A4's was (5 and 10 um): two stage delays of
  lead leave room for it, and A3B also clocks the divider.

**Bench faults met on the way** (the wingen bench now runs rlg_core itself):
- At fs, N = 7, the divider's first end-of-count after its supply ramp came three ring periods
  after the one before, then every N periods from about 10 ns on. With RLG_EN at 3 ns the judged
  period held that short one (period 3 instead of 7; at sf, N = 9, a second window, reopen 1).
  RLG_EN now rises at 12 ns, as the controller enables realignment only long after the divider runs.
- The window counts came out as -1.1e-16 (a mean times a length): a negative reopen fails a lone
  max. They are rounded to integers.
- The first reopen count (openings in one reference period, less one) read 0 for a window moved to
  a wrong edge with the right one missing. It now counts every opening but the one before the
  injected edge.
- The stand-in reference is timed from a probe's REF-to-ji delay; the replica runs on vrr, which
  swings 0.86-0.90 V over the run at tt (the ringing OTA of review F4), so the injected edge lands
  tens of ps from the ring's own a1 edge (up to 83 ps at ff_cold, N = 7). A lead taken to the
  realigned a1 edge moved with that error (beta times it: 169 ps at ss_hot, N = 9, for an error of
  -55 ps, against 198 ps to the ring's own edge). The row now takes the lead to the ring's own a1
  edge (the edge before it plus one period), which the window, clocked from A3B, follows; the bench
  prints the error (injN_ps) and the leads to the realigned and to the injected edge beside it.
- REF's pulses were first four stage delays wide (the A1 pin's high time); an ideal one-shot now
  holds each for about half a reference period, as REF's own duty cycle does, so that REFI stays
  high as long as in the product.
