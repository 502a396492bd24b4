# loop: the whole core's operating point at ss_hot

**Failed.** The loop bench's one transient starts from the operating point of the whole core (RST
high, PRESET high, pump off). At ss_hot (mos_ss, res_wcs, 1.14 V, 125 C) that operating point
failed: dynamic and true gmin stepping and source stepping failed, then "Transient op failed,
timestep too small" (trouble with node xcore.ib1 in the CI run of 2026-12-20, xcore.xrlg.pb in a
rerun on the current cells: 6.5 CPU-minutes to fail). tt, sf, fs and ff_cold converged.

**Where.** Op-only decks at ss_hot, the loop deck's sources, `.option rshunt=1e10`:

| deck | result |
|---|---|
| bias alone, its five outputs into diode NMOS | converges at once (10 uA a mirror) |
| bias + rlg_core, RST high, VCTRL at VC_MID | converges at once |
| the core without pfd, divider, wingen, phalign, lksense, fcnt | converges, 2 s |
| that plus pfd; plus wingen and phalign | converge, 4 s |
| that plus the divider | fails, 2.8 CPU-minutes |
| the whole core without the divider (EOC, DIVRT driven low) | converges at the first dynamic gmin stepping, 7 s |
| the divider alone, its clock held low or high | gmin stepping fails; source stepping converges |

The bias cell and the ring are sound; the node that ngspice named (ib1, pb) was only where the
transient operating point gave up.

**Cause.** The divider's 2/3 cells are dynamic C2MOS flops without reset. While RST holds the ring,
their clock a3b stands high (a1 low, a2 high, a3 low), and each cell's latch that is not
transparent holds its node through off devices only. At 27 C and -40 C the devices' leakage is
below the 10 GOhm shunt's current and the held nodes sit at logic levels (tt: Q1 0 V, QN 1.2 V, the
divider draws 14 nA). At 125 C the leakage is larger than the shunt's, and in a toggling cell
(q+ = NOT q) the held node leaks toward its own inverse: QN high gives A high through Q, which makes
the pull-down path's leakage stronger, and QN low makes the pull-up's stronger. The stopped
divider's DC state is therefore mid-rail (ss_hot, divider alone, clock high: Q1 0.96 V, Q2 1.10 V,
QN 0.51-0.57 V; 43 uA through the half-on gates), a state of high gain held by leakage that
ngspice's gmin and source stepping do not reach from the whole core. ss_hot is the only corner at
125 C, hence only there.

In the product this state is real but harmless: the divider's clock stops only while RST or PD
holds the ring, and it recovers at once. The divider alone at ss_hot, started from that DC state
and clocked at 400 MHz (N = 8), gives its first EOC 20.2 ns after the clock starts and every 20 ns
after it, and DIVRT 1.3 ns after each EOC: no lost count. While its clock is stopped the divider
draws 43 uA (clock high, as under RST) or 59 uA (clock low) at ss, 1.14 V, 125 C, and 14 nA at tt
(divider alone); no row limits the whole core's current in PD.

**Fix (model/run.py, the loop deck's start).** A simulator matter, so the cell is not changed.
Before the loop deck, the bench runs the divider alone at the same corner (`divider_rest`: header,
cells, its clock high, the bench's NSEL, the same shunt; `op`, 4 s) and gives its own nodes (the
2/3 cells, the EOC flop, EOC) to the loop deck as `.ic`. ngspice holds `.ic` nodes only for the
transient's operating point, so the divider's nodes start at the DC state that the whole core has
(the divider's ports are gates at DC) and nothing is held once the transient runs; no transient
time is added. The kit's retime flop (buffer and dfrbpq, DIVRT) is left free: it is static and
bistable, and held at the divider alone's arbitrary state it fought the pfd (sf: source stepping,
71 CPU-s, another flop state elsewhere in the core).

**Runs.** Op-only decks (scratch, under build/, not committed) built from run.py's own LOOP_DECK
and `divider_rest`, N = 8, the op followed by 2 ps of transient; CPU seconds include the divider's
run. Every corner converges at the first dynamic gmin stepping:
ss_hot 21 s, tt 16 s, ff_cold 21 s, sf 13 s, fs 15 s. At tt and sf the operating point is the one
the deck had without the hold (VCTRL 0.59925 and 0.59955 V, supply current 1.63670 and 1.70533 mA,
equal to the last digit printed). The divider alone converges at every corner for N = 7, 8 and 9 (source
stepping at ss_hot, 4 s).

The loop bench itself (`signoff sim signoff/pukar.toml loop --corner ss_hot`, stopped by hand after
the band search had printed, 3.8 CPU-minutes of ngspice): the operating point converged at the
first dynamic gmin stepping, the ring ran from RST's release, and the search gave 300.0, 384.4,
447.3, 412.9 and 397.6 MHz in bands 16, 8, 4, 6 and 7 (counts 96.0, 123.0, 143.1, 132.1, 127.2);
band 7. The rest of that deck (acquisition, lock) was not run here.
