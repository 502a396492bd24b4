# ring: the bench's cost (the design review, F15)

**What was asked.** CI must finish well within 120 minutes on this 8-core machine; the clean-clone
run of 87cce7e spent 189 run-minutes in the ring bench (15 points, 14.7 the longest), the second
largest after the loop. A cut keeps every row, sequence, warm-up, point and printed figure.

## Profile (before)
The tt 27 C run folder of that CI run (its run.sp and cells.spice, the kit's OSDI models), run
with `ngspice -b` on this machine (2026-12-21, other members' simulations beside it), `rusage`
after each re-parse and each transient: 708 CPU-s (11.8 CPU-minutes), 772 s of wall time. Its
figures equalled the CI run's to every printed digit (44 values and tuning.txt).

| part | runs | seconds | share | Newton iterations | time points |
|---|---|---|---|---|---|
| re-parse (`reset`) | 91 | 94.8 | 12 % | - | - |
| tuning transients with their operating points | 84 | 308.4 | 40 % | 77,947 (11,504 in the operating points) | 16,379 |
| run A (50 free periods, 20 ps) | 1 | 76.8 | 10 % | 21,244 | 6,103 |
| run B (one REF edge) | 1 | 15.0 | 2 % | 4,458 | 1,268 |
| run L (REF running, 0.43 us) | 1 | 243.6 | 32 % | 76,004 | 21,712 |
| drift (-40, 27, 125 C, and the band step) | 4 | 27.5 | 4 % | 7,556 | 1,716 |

(Seconds: ngspice's timer between the marks; their sum, 766 s, is the run's wall time.) A
re-parse costs about 1 s: ngspice reports 0.70 s of subcircuit and parameter expansion and 0.43 s
of parsing for the 10,283-line deck (the kit's model libraries that signoff's header calls, and
the cells); a deck of the header's `.lib` calls alone loads in 0.32 s. 24 of the 84
tuning operating points fail plain Newton and take dynamic gmin stepping (298-457 iterations;
the others 22-52).

## Tried

All in copies of that run folder at tt 27 C, three side by side, the figures compared at all ten
printed digits: the 44 values the bench prints and tuning.txt.

1. **Run B to 1.5 periods past a1's 4th edge (te)** in place of 9.5 periods and 1.2 ns: it
   measures one crossing, the injector's edge about 0.8 periods before te at tt (5.78 ns; the run
   went to 24.7 ns, now 11.5 ns). Its first step does not depend on its length above 2 ns
   (tstop/100 against the 20 ps step), so its waveform is the same up to the new end. All 44
   values and tuning.txt equal to every printed digit; rb_tj 5.780026 ns in both. 664 CPU-s
   against the profile run's 708, but the machine's load moved between the two runs; run B's
   share says about 8 s a run (1 %). **Taken**, with a check: an injector's edge not found in the
   run sets beta to 0 and offset_ps to 1000, failing both rows (before, a missing edge left the
   delay at 0 and the realignment figures plausible).
2. **The tuning sweep without re-parses**: the band bits, VCTRL and vr0 by `alter` on their
   sources, the nodes that start at vr0 held in the operating point by B-sources of 1e10 S to a
   source vvr0 (`time > 0 ? 0 : ...`), as `.ic` holds a node, with run B as in 1. 592 CPU-s (-16 %
   against the profile run). The 44 values equal to every printed digit, but tuning.txt moved in
   bands 6 and 7 at the window centre (520.21801296 -> 520.21774234 MHz, 503.10314017 ->
   503.10288706 MHz, their power and vr), and ngspice started gmin stepping 92 times in the run
   against 26 (the held nodes start from 0 or from the previous run, where `.ic` also sets the
   first guess).
3. **The same B-sources with the re-parses kept**, to tell the two apart: f400_mhz 401.84495054 ->
   401.84527350, power_mw 1.3109112 -> 1.3109004, vr_v, ib_ua, refd_delay_ps 1266.606 -> 1266.603,
   meas_start_us and f400_settle_pct moved; gmin stepping started 92 times, and one operating
   point needed source stepping after gmin stepping failed. The operating point converges to reltol 1e-3, so its result follows the path taken to it: a
   different hold or first guess moves the start of every tuning run by more than rounding, and
   the figures with it: item 2's equality at this one point cannot be relied on at the others. **2 and 3 not taken.**

Not tried, and why:
- shorter tuning, drift, run A and run L transients: each ends a fraction of a period past its
  last crossing, with the margin its guessed frequency needs (the next band is up to 10 % slower,
  the drift's temperatures up to about 10 % off); for the tuning runs under 4 ns ngspice's first
  step also depends on the run's length (tstop/100 against the 40 ps step, over 10), so a shorter
  run changes their waveform;
- run A and run B merged: run B's REF edge lies before te, which run A measures; run L's settling
  (0.35 us) is the warm-up that vrr_settle_mv judges;
- the operating points (a nodeset, more plain Newton iterations before gmin stepping): by item 3
  the path to the operating point moves the figures;
- a cheaper re-parse: the header and the netlist of cells are signoff's, not the deck's.

## After
`signoff sim signoff/pukar.toml ring --corner tt` of this branch (the three temperatures side by
side, 2026-12-21, machine load 8-10 from other members' runs): all 44 values and tuning.txt equal
to the CI run of 87cce7e at every point to every printed digit (rb_tj too: 5.848112, 5.780026 and
5.891160 ns at -40, 27 and 125 C), the netlist of cells the same file.

| point | wall minutes, CI run of 87cce7e (8 runs side by side) | wall minutes, this run (load 8-10) |
|---|---|---|
| tt -40 C | 14.7 | 16.2 |
| tt 27 C | 13.3 | 14.6 |
| tt 125 C | 12.7 | 14.3 |
| ss_hot -40 C | 14.2 | 14.2 |
| ss_hot 27 C | 11.3 | 12.7 |
| ss_hot 125 C | 12.2 | 12.7 |

Then `--corner ss_hot` (load 4-7): all 44 values and tuning.txt equal to the CI run's at its
three points as well (rb_tj 5.945408, 6.001873 and 6.162084 ns; replica_offset -25.31, -40.61 and
-58.27 ps, outside the row at 27 and 125 C as in the CI run: pending, the extracted ring's a1
wiring). The three tt points took 36.3 CPU-minutes in all (`time` of `signoff sim`: 12.1 a
point), the three ss_hot points 33.9 (11.3 a point). Neither the wall
minutes nor the two CPU figures of item 1 (708 and 664 CPU-s) were measured under the same load, so
they do not show the cut; the saving stated is run B's share in the profile: about 13 ns of 20 ps
steps, 8 CPU-s of 708 at tt 27 C, about 1 % of a run, about 2 of the bench's 189 run-minutes.

## A null change
To see whether item 2's moves (tuning.txt in its seventh digit) are a noise floor that any change
of the matrix would show: the same tt 27 C run folder of the CI run of 87cce7e with one unconnected
0 V source added (`vnoop noop 0 0`, one more node and branch), `ngspice -b` (2026-12-21,
18:57-19:17): all 236 printed values and tuning.txt equal to the CI run's to every printed digit.
Under the same operating-point path the bench repeats exactly; item 2's and item 3's moves come from
the path to the operating point (the held nodes and first guess), not from rounding.

## What this leaves
The ring bench's time is its simulation: 84 tuning transients, each after a re-parse that the
`.ic` of its start state needs (vr0 follows the previous band), run L's settling and measured
windows, and run A's 50 periods. Apart from run B's tail, no cut was found that keeps every printed
figure; the rest of F15's cut has to come from the other benches.

## Third round (2026-12-22): the re-parses and the first operating point
This round lets a change that removes repeated work without changing the circuit, the stimulus or
what is measured move figures by the rounding of the operating point's own convergence, within:
relative 1e-5 for frequencies, powers, currents, voltages and ratios, 0.01 ps for a time in ps,
0.001 for a figure in % or percentage points, integers and verdicts equal. Compared each time: the
44 printed values and the 160 figures of tuning.txt, by a short script outside the project that
applies those bounds (a figure in mV or uA counted as a voltage or current, relative).

### What a re-parse does for `.ic` (read in ngspice's source, the imr/ngspice repository: CKTic, CKTload, CKTsetup, NIiter, CKTop)
- Every `tran` sets the circuit up again (CKTunsetup, then CKTsetup and NIreinit): the solution
  vectors start from zero, so a transient without `reset` starts its operating point as one after
  a re-parse. Seen: with `.ic` at fixed values, six tuning runs with and without `reset` gave the
  same ta and tb to every printed digit.
- `.ic` does two things in the transient's operating point: it writes the held value into the
  first guess (CKTic), and it replaces the node's row by v = value (CKTload). Its values are fixed
  when the deck is parsed: hence a re-parse for every tuning run, whose vr0 is the previous run's vr.
- Dynamic gmin stepping zeroes the guess before it starts (CKTop): its result does not depend on
  the first guess.

### Tried
Copies of the CI run folders of 14fff4e (`ngspice -b`, the kit's OSDI models), and for the quick
tries a short form of the deck with the first six centre-window runs at tt 27 C.

1. **The tuning sweep without re-parses** (as the second round's item 2, with a softer hold): the
   ten start nodes held in the operating point by B-sources of 1e4 S to a source vhold
   (`time > 0 ? 0 : ...`, 0 A after the first step), the band bits, VCTRL and vhold by `alter`.
   Without `.ic`'s first guess every tuning operating point fails plain Newton (under KLU a
   "singular matrix" at its first iteration, all nodes at zero) and takes dynamic gmin stepping:
   92 in the run against 26 in the CI run's. The same with holds of 1 S and 100 S, with a
   `.nodeset` at the parse-time vr0 for a guess, with `reset` kept, with a Newton limit of 1000
   (itl1), and under Sparse (no singular matrix, still gmin stepping); `.ic` itself at a fixed
   0.9 V, with or without `reset`, took gmin stepping in all six runs too: plain Newton converged
   from `.ic`'s guess at the run's own vr0 only, and that guess cannot be set without a re-parse.
   Newton iterations a run (operating point and transient) in the short form: the CI deck 866,
   484, 496, 906, 921 (plain Newton about 490, gmin stepping about 900); the holds 678, 778, 693,
   716, 824. The short form took 29.2 s with a `reset` before each run and 20.9 s without (`.ic`
   at 0.9 V, all six by gmin stepping, equal figures): about 1.4 s a re-parse.
   Figures at tt 27 C (whole deck) against the CI run: 43 of the 44 values equal to every printed
   digit, kvco_mhz_v 133.7062973 -> 133.7068005 (3.8e-6); tuning.txt: 38 of 160 figures moved,
   pc_mw of band 7 1.4336856 -> 1.4336904 (3.3e-6) the largest, frequencies at most 5.9e-7 (fc of
   band 3 584.9899762 -> 584.99031841), vrc at most 2.3e-7: inside the bounds. CPU: 557 s against
   589 s for the CI deck run beside it (-5 %).
   Then `signoff sim ... ring --corner tt` (with item 2 and 3): at tt -40 C the operating point
   failed from band 10's centre-window run on (dynamic gmin, true gmin and source stepping all
   failed, NaN in the last iterate, "Transient op failed, timestep too small", 162 errors), seven
   rows not measured. **Not taken**: the hold is not robust where `.ic` is, and CI runs 15 points.
2. **Runs A, B, L and the drift from one parse.** They all start from vr_v, so one parse with
   `.ic` at vr_v can serve them: the drift's band bits by `alter` on vb4-vb0, REF and WIN by
   `alter` on their pwl and pulse vectors (built in full precision from the six-digit values that
   `alterparam` passes to the .param lines, so every edge lies where the .param expressions put
   it), the temperature by `option temp` before each run. Over item 1's holds at tt 27 C: all 44
   values and tuning.txt equal to item 1's own run to every printed digit, with the vectors as
   six-digit strings and in full precision. With `.ic` and the tuning sweep as before,
   `signoff sim ... --corner ss_hot`: 43 values and tuning.txt equal to the CI run's at the three
   points, but at 27 C vrr_settle_mv 0.0707 -> 0.0688 (rl_vrre, vrr's mean over a period early in
   run L, 0.9055213 -> 0.9055232 V): 2.1e-6 of the voltage, 2.7 % of the printed difference,
   outside the bound. Run L without its own re-parse starts from another path to its operating
   point. **Not taken** (six re-parses, about 8 s of a run).
3. **The first operating point**, which read vdd's value for the deck after a gmin stepping and
   fed nothing else (each run after it starts from a re-parse): vdd's value read from its source
   (`@vdd[dc]`), the same number (the difference to the operating point's v(vdd) was 0).
   **Taken.**

### After (item 3)
`signoff sim signoff/pukar.toml ring --corner tt` of this branch (the three temperatures side by
side, 2026-12-22, 01:23-01:35): at -40, 27 and 125 C all 44 values, every other printed measure
line and tuning.txt equal to the CI run of 14fff4e to every printed digit, the netlist of cells the
same file; one dynamic gmin stepping fewer in each run (89, 25 and 5 against 90, 26 and 6), the
first operating point's. Then `--corner ss_hot` (01:37-01:46): the same at -40, 27 and 125 C,
all 44 values, every measure line and tuning.txt equal to the CI run's (replica_offset outside its
row at 27 and 125 C as in the CI run: pending), one gmin stepping fewer (80, 3 and 13 against 81, 4
and 14). `time` of the runs: 1982 CPU-s for the three tt points, 1548 for the three ss_hot points
(other members' runs beside them); the copy of the CI deck at tt 27 C took 589 CPU-s earlier the
same night. Under a shared load these do not resolve the cut, one gmin-stepped operating point of
a run (its cost alone was not measured here); the re-parses (about 1.4 s each, 91 a run, about
130 of the 589 CPU-s) stay, each needed by its `.ic`.

## What is left (third round)
The tuning sweep's re-parses are the price of `.ic`'s first guess, which no hold without a
re-parse gives: a hold by B-sources reaches the operating point by gmin stepping from zero, moves
the tuning figures by up to 3.8e-6 and failed outright at tt -40 C. Runs A, B, L and the drift
could share one parse only if run L kept its own (vrr_settle_mv, a difference of two means of a
few tens of uV, moved by 2 uV without it); with run L re-parsed that leaves four re-parses, about
5 s of a run, not run here.
