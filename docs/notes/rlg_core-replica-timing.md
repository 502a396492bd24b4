# rlg_core: injected edge late against the ring's own a1 edge

What failed: the first replica (a ring-like stage r0 driven straight from the reference logic,
two ring stages r1 r2, then an injector inverter ji = inv(r2b), vrr decoupled by 5.4 pF) put the
injector's edge 247 ps after the ring's own a1 edge at lock (ring bench, tt 27 C, code 15),
and beta was 0.31.

Causes, each measured at tt, code 15, VCTRL 0.6 V (stage delay 317 ps):
- vrr droop: one ring stage draws about 0.25 pC an edge. The ring's shared node is refilled by its
  0.8 mA source within the stage delay; the replica's supply is not (its buffer is slow), so three
  stages in a row pulled 5.4 pF down by 127 mV and each replica stage ran 25-30 % slow.
- input edge: r1 behind a stage driven from logic saw a steeper edge than a ring node and ran
  +34 ps slow; REFD's tap on that stage ran 26 ps faster than A3B's tap on a3b.
- an injector after the replica adds its own delay (98 ps for one strong inverter; 251 ps for a
  main-size inverter followed by a strong one).
- an injector of the ring stage's size only ties with the ring's stage 4 (beta about 0.3-0.5).

Fix (ip/rlg_core.spice, sections refbuf, replica, injector):
- vrr decoupling 90 pF (cap_cmim 245 x 245 um), droop 21 mV at code 15.
- two shaping stages r000 r00 on vrr before r0, so r0 and r1 see ring-like edges.
- the injector is the replica's last stage: ji = inv(r1), a ring stage scaled up, with its nodes
  loaded by a scaled bank (rlg_bankj). So no extra inverter sits between the replica and a1, and
  ji outdrives the ring's stage 4.
- the bench's offset figure is the effective one: the error at which one window leaves a1's phase
  unchanged, against the lock point. With rlg_bankj at 3.2 x the crossing offset was -3 ps but the
  injection still pulled a1 25 ps early (effective -44 ps); at 4 x the effective offset is +0.4 ps
  (crossing offset +25 ps), beta 0.62 (ring bench realignment part, tt 27 C, code 15).

Second failure: that injector stage used L = 0.13 um (W 2-3 x at the input gate area of a ring
stage) to get its drive without loading r1. Its delay does not follow the ring's (L = 0.26 um)
over temperature: the effective offset went +32, -2, -35 ps at tt -40, 27, 125 C and +68 ps at
ss, 1.14 V, -40 C (ring bench, signoff sim runs), outside the +-40 ps calibration.

Fix: the injector stage at the ring's L, 3 x the ring stage's width (rlg_stg4), with a 2 x bank
on its nodes; r1 carries 3 x a next-stage gate and runs slower by a share of the stage delay,
which the lighter injector nodes give back. Standalone realignment runs at tt, code 15: with a
2.5 x stage the offset was +25.8 and +25.5 ps at -40 and 27 C (temperature now cancels); with
the 3 x stage and 2 x bank, -0.4 ps and beta 0.63 at 27 C.
