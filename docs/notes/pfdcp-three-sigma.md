# pfd and pump: the static phase error's spread, split by its sources and cut at the PFD (review F20)

**Failed.** The locked row `static_phase_error_3sigma` (signed `pfdcp.spe_ps`, 25 samples, mean
+- 3 sigma within +-50 ps at five corners and -40, 27, 125 C) missed at ss, 1.14 V at all three
temperatures, and tt, sf and fs met it by 1-6 ps. Run: `signoff sim signoff/pukar.toml pfdcp -j 3`
on 91a4e4f (the warm-up bench, docs/notes/pfdcp-bench-warm-up.md, with the design of 049b8d6),
500 runs, 60.0 CPU-minutes. Columns: mean, sigma, mean + 3 sigma / mean - 3 sigma of the signed
figure in ps (the interpolated figure also where the zero lay beyond +-50 ps, which the bench
prints as 9999).

| point | before: mean | sigma | +3s / -3s | after: mean | sigma | +3s / -3s |
|---|---|---|---|---|---|---|
| tt -40 C | 9.3 | 13.1 | 48.7 / -30.1 | 3.0 | 8.1 | 27.2 / -21.2 |
| tt 27 C | 8.3 | 13.3 | 48.1 / -31.5 | 3.2 | 7.9 | 26.8 / -20.4 |
| tt 125 C | 7.6 | 12.3 | 44.4 / -29.2 | 3.1 | 8.1 | 27.3 / -21.1 |
| ss, 1.14 V -40 C | 12.0 | 20.5 | 73.6 / -49.5 (1 unbracketed) | 4.5 | 12.0 | 40.5 / -31.5 |
| ss, 1.14 V 27 C | 12.8 | 20.3 | 73.7 / -48.1 (1 unbracketed) | 5.2 | 11.7 | 40.1 / -29.8 |
| ss, 1.14 V 125 C | 8.8 | 18.4 | 64.1 / -46.5 | 4.2 | 11.0 | 37.3 / -28.9 |
| ff, 1.26 V -40 C | 6.5 | 9.4 | 34.8 / -21.7 | 1.9 | 6.0 | 19.8 / -16.0 |
| ff, 1.26 V 27 C | 6.0 | 9.5 | 34.4 / -22.4 | 1.9 | 6.1 | 20.1 / -16.3 |
| ff, 1.26 V 125 C | 5.5 | 9.4 | 33.7 / -22.7 | 1.3 | 6.5 | 20.7 / -18.2 |
| sf -40 C | 8.0 | 13.7 | 49.1 / -33.1 | 3.7 | 8.4 | 28.8 / -21.5 |
| sf 27 C | 7.6 | 13.5 | 48.1 / -32.8 | 3.9 | 8.2 | 28.4 / -20.6 |
| sf 125 C | 6.7 | 12.2 | 43.3 / -30.0 | 3.2 | 8.2 | 27.8 / -21.4 |
| fs -40 C | 9.4 | 13.0 | 48.4 / -29.6 | 2.0 | 8.1 | 26.3 / -22.4 |
| fs 27 C | 8.4 | 13.1 | 47.9 / -31.0 | 2.1 | 7.8 | 25.7 / -21.4 |
| fs 125 C | 7.6 | 12.7 | 45.6 / -30.4 | 2.4 | 7.9 | 26.2 / -21.3 |

"After" is 413da29, the same command (both locked rows and the two F13 rows, 520 runs, 81.2
CPU-minutes with the machine shared): every point meets the row, the worst +40.5 ps at ss, 1.14 V,
-40 C; no run at these 15 points printed a failing figure. The worst single sample of the five
corners' `static_phase_error` row: 21.8 ps (48.2 before).

**The split (method).** `bench/pfdcp_split.py` reruns signoff's own runs of a point (its decks,
seeds, corner) with the kit's mismatch on one group of devices alone. The kit draws each device's
numbers with agauss/gauss(..., (mm_ok != 1 ? 0 : 1)), and a device with mm_ok = 0 draws nothing,
which would shift every later device's draw; so the script copies the kit's model folder and
rewrites each draw to be made always, its deviation multiplied by (mm_ok == 1). A device then keeps
the numbers it had in signoff's run. Checks: with every device on, the script's runs equal
signoff's to every printed digit (ff, 1.26 V, 125 C, samples 1-3; ss, 1.14 V, 27 C, samples 1-2 of
the new design); with every device off, it gives the corner without mismatch (5.72 ps at ff,
1.26 V, 125 C, which the design review's F13 gives as 5.7 ps).

**The split at ss, 1.14 V, 27 C** (the worst point; 25 samples a group, sigma of the signed figure
in ps; before: 049b8d6's design on the warm-up bench; all devices: 12.80 +- 20.29, none: 15.75):

| group | devices | sigma before |
|---|---|---|
| pfdff | the PFD's up and down flops and the reset NAND | 14.34 |
| fbpath | A3B's path: the retime flop's buffer and flop, FB's dummy load | 6.46 |
| refpath | REF's path: buffer, ref flop, its self-reset, REF's dummy load | 5.82 |
| src | the pump's sources MPS, MNS and their dummies MPD, MND | 5.10 |
| sw | the pump's four switches and the dummy's two | 4.02 |
| drv | the PFD's five switch drivers | 2.82 |
| a2 | buffer A2 (VB) | 0.80 |
| other | the pump's enable and gear devices, the bench's R1 copy | 0.33 |
| a1 | op-amp A1 (the up sources' trim) | 0.11 |
| a0 | Icp's reference: bias mirrors, A0, MPV, MPV2, MNR | 0.03 |
| passive | the pump's resistors and capacitors | 0.00 |

The groups' variances add to 18.2 ps rms against 20.3 ps for all devices together. So the spread
is the PFD's logic, not the pump: the flops and the reset path alone are half the variance, and
the two clock paths another fifth. The kit cells' devices are 0.42-1.12 um wide at 0.13 um: 6-17 mV
of threshold mismatch each (3.9 and 2.2 mV um, the kit's figures), where the pump's sources have
0.45 mV. The op-amps' offsets hardly show: A1's moves only the dummy's drain, to which the long
sources' currents are insensitive, and A2's only the off path's node VB.

**Attempt 1 (not kept).** The PFD's flops, reset NAND and five drivers as the kit's transistor
netlists at m = 4 (each device's mismatch halved, every node's capacitance and drive scaled
together). ss, 1.14 V, 27 C, 25 samples: 3.41 +- 15.28 ps, +3 sigma 49.24 ps: met by 0.8 ps. The
ref flop, still the kit's, then drove a clock pin four times its old load: REF to UP 760 ps in place
of 717 (ref flop clock-to-q 345 ps in place of 315), and the FB path, in the loop the divider's
retime flop, the same; the two paths were no longer alike.

**Attempt 2 (kept, 413da29).** Also the ref flop and the divider's retime flop (the pfdcp bench's
replica follows) as the kit's dfrbpq_1 netlist at m = 4; the input buffers stay buf_2, so REF's and
A3B's loads are unchanged (review F11). ss, 1.14 V, 27 C: 5.16 +- 11.66 ps, +3 sigma 40.13 ps; the
whole set in the table above. The mean fell too (15.75 to 7.95 ps without mismatch at that point):
the PFD's two clock paths are now alike at the flops' pins as well.

The split of the new design at ss, 1.14 V, 27 C (the same 25 samples; all devices 5.16 +- 11.66,
none 7.95): pfdff 7.71, src 5.44, refpath 5.25, fbpath 4.46, sw 4.20, drv 1.46, a2 0.96, a1 0.12,
other 0.06, a0 0.02, passive 0.00 ps rms (variances adding to 12.5 ps). The flops still lead, then
the pump's sources and the two clock paths, whose input buffers (buf_2) and the ref flop's
self-reset are the kit's; any further cut is there.

**The pump's other figures** (min/max of 25 samples, before / after, signoff sim of the set above):
icp 26.1-27.4 / 26.3-27.4 uA at ss_hot, 37.6-39.5 / 37.6-39.5 uA at ff_cold; icp_r1_v 0.520-0.549 /
0.524-0.549 V (ss_hot), 0.594-0.629 / 0.597-0.629 V (ff_cold); mismatch -2.2 to 4.7 % / -2.0 to
3.3 % over all runs of the set; treset (UP's width at zero offset, no dead zone) 250-524 / 258-518 ps;
REF to UP 698-728 / 709-731 ps and FB to DN 392-414 / 360-376 ps at ss_hot; the ref flop's pulse
863-883 / 928-947 ps at ss_hot (it ends 19 ns before the next REF edge).

**Cost.** About 280 um of added gate width (5 flops' worth, a NAND and 5 inverters at m = 4 in place
of m = 1, 94 um before), in the kit cells' footprint about 0.0006 mm2 more; the flops switch at
50 MHz, a few uW. The loop at tt (`signoff sim signoff/pukar.toml loop --corner tt` on 413da29's
design, extracted rlg_core, 31.7 CPU-minutes): locked, band 14, lock with realignment off complete at
1.089 us, judged PFD error 25.1 / 37.1 ps mean / peak (34.8 / 44.7 in the README's CI run of
14fff4e, which this change moves by the PFD's own offset, about 8 ps less at ss, 27 C without
mismatch, 5 ps less in the mean at tt), one window a period, power 2.81 mW (2.75 mW there). Its
rows lock, lock_tt and power met; step_agreement is not built (signoff/pending). The wingen bench at
tt (the divider's EOC now also drives the x4 flop's D): lead 225.4 ps, close 260 ps, no reopening.

**Not met: the static phase error at VCTRL 0.7 VDD (row static_phase_error_vctrl, review F13).**
At tt with VCTRL held at 0.3 and 0.7 VDD (10 samples each, signoff sim of 413da29): -22.6 +- 6.1 ps
(worst -29.9) and 42.4 +- 6.3 ps (worst 52.1; sample 2's zero lay beyond +50 ps, so it printed
9999). The design of 049b8d6 on the same runs (its pfd, divider and bench, signoff's headers and
seeds): -15.8 +- 12.2 (worst -41.6) and 49.1 +- 13.4 ps, with 6 of 10 samples beyond +50 ps (52.6-65.5 ps, each printed 9999). So
the miss was there before; this change halved its spread. It is a systematic term that moves by
about +39 ps from 0.5 to 0.7 VDD and -26 ps from 0.5 to 0.3 VDD (the means) while the up and down
currents agree within -1.7 to 1.7 % there (mismatch_pct). A run with the pump's four switches at half width (not
committed; the same four samples at tt): 0.7 VDD 24.4 ps mean against 46.6, 0.3 VDD -4.3 against
-18.8: the term scales with the switches, so it is their edge charge (channel charge and overlap,
which move with VCTRL in opposite ways for the PMOS and NMOS switch), not the sources. Narrower
switches need their drop at 0.7 VDD (ss, 1.14 V: 0.34 V for source and switch) checked at every
corner, and a loop run; they were not taken here. Seen too: the design of 049b8d6 at ff, 1.26 V,
125 C and VCTRL 0.7 VDD read 48.0-56.9 ps (3 samples), a point that no row names.

Run record (signoff sim unless said; CPU-minutes as /usr/bin/time's user time):
- before set, 91a4e4f: 500 runs, 60.0 CPU-minutes; after set, 413da29: 520 runs, 81.2 CPU-minutes
  (the machine shared by three helpers: 9.4 CPU-seconds a run against 7.2).
- split before, ss, 1.14 V, 27 C: all, none and 11 groups, 301 runs, about 45 CPU-minutes (not
  timed: 9 CPU-seconds a run); split after: none and 11 groups, 276 runs, about 40 CPU-minutes.
- attempts 1 and 2 at ss, 1.14 V, 27 C: 25 runs each, 3.3 and 3.6 CPU-minutes (signoff's run folders
  of the before set, rerun with the attempt's cells).

## VCTRL 0.7 attempt 2: the pump's switches moved charge from VCTRL to VB (review F13)

**Met** at tt (row static_phase_error_vctrl): 0.3 VDD 5.3 +- 7.2 ps (worst 17.0), 0.7 VDD 1.2 +- 6.7 ps
(worst 11.2), no 9999, in place of -22.6 +- 6.1 and 42.4 +- 6.3 ps (one 9999) above.

**Cause** (`bench/pfdcp_switch_charge.py`: signoff's tt deck of the pfdcp bench without mismatch,
0 V sources in series with the four switches, the charge each passes in the measured zero-offset
period; "off" ties the sources' gates off, so only the switches' own edge charge moves). The design
of 413da29, net charge into VCTRL in the period, fC (Icp x 1 ps = 0.032 fC):

| VCTRL | sources on: net | spe_lin_ps | sources off: MPU | MNU | MPUB | MNUB |
|---|---|---|---|---|---|---|
| 0.3 VDD | +0.78 | -25.2 | -0.01 | +1.03 | +0.01 | -1.08 |
| 0.5 VDD | -0.12 | 6.1 | -0.31 | +0.26 | +0.27 | -0.33 |
| 0.7 VDD | -1.38 | 38.6 | -1.25 | 0.00 | +1.40 | -0.07 |

With no current in the sources, the PMOS pair still takes 1.25 fC a period out of VCTRL at 0.7 VDD
and puts it into VB; at 0.3 VDD the NMOS pair moves 1.03 fC the other way. That is most of the net
charge with the sources on. Both switches of a pair share P (N), and the PFD opens the off-path
switch first and closes it last (the note on the PFD's switch drive order, its fix), so P floats between the two
switches' edges: what a switch leaves on P at its edge goes on through the other one, the off-path
switch's into VCTRL at the pulse's start and the output switch's into VB at its end. The amount
grows with the switch's gate drive: the PMOS pair's at high VCTRL, the NMOS pair's at low VCTRL,
where the other pair's is near its threshold. Also run (the same deck, one change each; spe_lin_ps
at 0.3 / 0.5 / 0.7 VDD): the PMOS pair at half width -25.6 / 1.2 / 21.8, the NMOS pair at half width
-10.1 / 7.5 / 35.9, VB held at VCTRL by an ideal source in place of A2 -19.7 / 5.4 / 30.8 (A2 leaves
VB 11 mV below VCTRL at 0.7 VDD and 8 mV above at 0.3: a smaller share). The up and down currents
agree at either end (mismatch_pct 0.07 and 0.69 %), so the sources are not the cause.

**Change** (ip/cp.spice, the pump alone): each output switch at half its off-path switch's width:
MPU 2 um, MPUB 4 um, MNU 1 um, MNUB 2 um; the dummy branch's replicas of the output switches follow
(MPDS 2 um, MNDS 1 um). The same deck (spe_lin_ps at 0.3 / 0.5 / 0.7 VDD): first MPU 2 um alone
(MPUB 4 um) -14.3 / 8.1 / 13.4; then MNU 1 um too: 2.1 / -0.6 / -5.3; with the replicas: 2.6 / 2.3 /
-0.8. Tried and not taken: both PMOS switches 1 or 1.5 um (0.5 / 0.7 VDD: 3.3 / 20.7 and 1.5 / 18.8),
MPU 4 um with MPUB 2 um (-3.2 / 41.4) and MPU 4 um with MPUB 8 um (-27.1 / 8.2). With the sources
off the new pair still moves +0.41 fC at 0.7 VDD (table below), but the net with the sources on is
within 0.11 fC at all three points: the balance holds for the working pump, not for bare switches.

| VCTRL (new) | sources on: net | spe_lin_ps | sources off: MPU | MNU | MPUB | MNUB |
|---|---|---|---|---|---|---|
| 0.3 VDD | -0.05 | 2.6 | +0.02 | -0.11 | -0.02 | +0.04 |
| 0.5 VDD | -0.11 | 2.3 | +0.85 | -0.56 | -0.89 | +0.50 |
| 0.7 VDD | +0.08 | -0.8 | +0.41 | -0.01 | -0.39 | -0.06 |

Without mismatch at ss, 1.14 V (same deck, -40 / 125 C; spe_lin_ps at 0.3 / 0.5 / 0.7 VDD): before
-26.3 / 8.2 / 48.9 and -25.5 / 7.4 / 52.9 (consistent 0 at 125 C: beyond 50 ps); after 5.1 / 3.4 /
7.7 and -5.1 / 5.0 / 7.2. ff, 1.26 V, 125 C at 0.3 / 0.7 VDD: before -29.0 / 37.8, after -11.7 / -4.6.

**Headroom.** The narrower PMOS switch drops more at 0.7 VDD, which leaves the up source less: P
reaches 0.978 V at tt in the pulse (0.972 before, VDD - P = 0.22 V against |Vdsat| about 0.15 V).
At ss, 1.14 V (`signoff sim signoff/pukar.toml pfdcp --corner ss_hot --at vcf=0.5,0.7 --samples 3`,
-40, 27 and 125 C, 18 runs, 4.5 CPU-minutes): the up current (icp x (1 + mismatch/200)) at 0.7 VDD
is 0.4 to 1.0 % above its value at 0.5 VDD in each of the 9 paired samples, the down current -0.1
to +0.4 %: no source leaves saturation.

**The rows** (`signoff sim signoff/pukar.toml pfdcp -j 4` on 002000a: all four pfdcp rows, 520 runs,
88.3 CPU-minutes with the machine shared; all met, no inconsistent run). static_phase_error_3sigma,
mean, sigma, +3 sigma / -3 sigma of the signed figure in ps, "before" from the table above (413da29):

| point | before: mean | sigma | +3s / -3s | after: mean | sigma | +3s / -3s |
|---|---|---|---|---|---|---|
| tt -40 C | 3.0 | 8.1 | 27.2 / -21.2 | -1.9 | 8.4 | 23.4 / -27.2 |
| tt 27 C | 3.2 | 7.9 | 26.8 / -20.4 | -0.1 | 8.0 | 23.8 / -24.0 |
| tt 125 C | 3.1 | 8.1 | 27.3 / -21.1 | -2.1 | 8.2 | 22.6 / -26.8 |
| ss, 1.14 V -40 C | 4.5 | 12.0 | 40.5 / -31.5 | -0.2 | 12.7 | 37.8 / -38.2 |
| ss, 1.14 V 27 C | 5.2 | 11.7 | 40.1 / -29.8 | 3.2 | 12.3 | 40.2 / -33.8 |
| ss, 1.14 V 125 C | 4.2 | 11.0 | 37.3 / -28.9 | 1.8 | 11.0 | 34.9 / -31.2 |
| ff, 1.26 V -40 C | 1.9 | 6.0 | 19.8 / -16.0 | -3.8 | 6.1 | 14.4 / -22.0 |
| ff, 1.26 V 27 C | 1.9 | 6.1 | 20.1 / -16.3 | -3.5 | 6.1 | 14.8 / -21.8 |
| ff, 1.26 V 125 C | 1.3 | 6.5 | 20.7 / -18.2 | -6.6 | 6.4 | 12.4 / -25.7 |
| sf -40 C | 3.7 | 8.4 | 28.8 / -21.5 | -8.5 | 9.0 | 18.4 / -35.3 |
| sf 27 C | 3.9 | 8.2 | 28.4 / -20.6 | -8.1 | 8.4 | 17.2 / -33.5 |
| sf 125 C | 3.2 | 8.2 | 27.8 / -21.4 | -11.7 | 8.7 | 14.3 / -37.6 |
| fs -40 C | 2.0 | 8.1 | 26.3 / -22.4 | 4.2 | 8.1 | 28.6 / -20.3 |
| fs 27 C | 2.1 | 7.8 | 25.7 / -21.4 | 7.0 | 7.6 | 29.8 / -15.9 |
| fs 125 C | 2.4 | 7.9 | 26.2 / -21.3 | 6.8 | 7.9 | 30.6 / -17.0 |

Worst point +40.2 ps at ss, 1.14 V, 27 C (40.5 before): the row keeps its 10 ps margin, no more. The
mean moved by -5 to -15 ps at sf and ff and +2 to +5 ps at fs, so the corners now spread the mean
from -11.7 to +7.0 ps (1.3 to 5.2 before): sf and fs, whose NMOS and PMOS are unequal, moved most and in
opposite directions, as a balance between the PMOS and the NMOS pair's edge charge would (not run
apart). static_phase_error (five corners, 25 samples): worst 22.9 ps (sf;
21.8 before); static_phase_error_hot (ff, 1.26 V and fs at 125 C, 10 samples): worst 21.2 ps.
Other figures over all 520 runs: icp 25.8-27.3 uA at ss, 1.14 V, 36.4-38.9 uA at ff, 1.26 V (at tt
without mismatch 31.27 uA against 31.81 before, 31.36 with the output switches changed and the old
replicas: the narrower output switches, by the pump's slope measure); icp_r1_v 0.500-0.539 V at ss, 1.14 V
(0.45 VDD = 0.513 V), 0.540-0.581 V at tt, sf and fs, 0.588-0.621 V at ff, 1.26 V, all within 15 % of
0.45 VDD; mismatch -2.7 to 3.0 %; treset 257-518 ps (258-518 before).

At the control range's ends at 125 C (`signoff sim signoff/pukar.toml pfdcp --corner
ff_cold,ss_hot,sf,fs --at temp=125 --at vcf=0.3,0.7 --samples 3`, 24 runs, 3.9 CPU-minutes, no row
asks it): every sample within 26.0 ps (sf, 0.3 VDD), none inconsistent; ff, 1.26 V, 0.7 VDD -11.2
to 5.0 ps where the design of 049b8d6 read 48.0-56.9 ps. That run, and the ss_hot run above, print
static_phase_error_3sigma "missed" (up to 54 ps): mean +- 3 sigma of 3 samples, not the row's 25;
not a figure of the row.

**The loop at tt** (`signoff sim signoff/pukar.toml loop --corner tt` on 002000a's design, extracted
rlg_core, 36.1 CPU-minutes on one core): locked = 1, locked_off = 1, band 14, lock with realignment
off complete at 1.069 us (1.089 before), judged PFD error 21.9 / 32.5 ps mean / peak (25.1 / 37.1 on
413da29), one window a period, window lead 321.7 ps and close 206.6 ps on the core's own nodes, mean
frequency 400.01 MHz, power 2.82 mW (2.81). Rows lock, lock_tt and power met; step_agreement printed
no value (not built: signoff/pending), so the command exits 1, as before.

**Not run here:** the other loop corners, the spur, startup and noise benches, and any layout of the
pump (it has none; rlg_core's layout does not hold it).

**Why the m = 4 cells are written out and not the kit's cells with m = 4 on the instance.** The kit's
cells carry the multiplier to every device when ngspice reads them once (a deck of 30 sg13g2_inv_1
at m = 1 and 30 at m = 4 with 4 x the load, mos_tt_mismatch: the same delay, 43.9 ps, and the
spread 1.02 ps rms against 0.54 ps). But the file of cells that signoff writes for the pfdcp bench
holds sg13g2_buf_2 and sg13g2_dfrbpq_1 twice (once as the bench's own cells, once as the pfd's), and
with a second definition of the cell ngspice stops on the instance's m: "Mismatch: 0 formal but 1
actual params" at both dfrbpq_1 instances (signoff sim of the pfdcp bench at ss_hot, 27 C, with
`sg13g2_dfrbpq_1 m=4` in place of pfd_dfrbpq_x4, 2026-12-23; not committed). So the pfd and the
divider keep their own subcircuits of the kit cells' devices at m = 4, which the same bench runs.

**The fit bench's pump deck with the m = 4 flops (clean-clone CI run of ce80bc1, 2026-12-23).** The fit
bench stopped at its pump deck at tt, sf, fs and ss_hot ("the pump's charge does not grow with the
offset near the centre"): every small-offset period read -0.64 pC. That deck drives the pfd from ideal
sources and, unlike the pfdcp bench, did not start the PFD's flops reset: the operating point left the
m = 4 down flop set, 32 uA flowed through VC into the charge meter's 1 mOhm, and the meter started
3e-8 high, so its leak (tau 1 ms) read -0.64 pC a period and the simulator's tolerance on that node
hid the fC. Fix (`model/fit.py`): `.ic` holds the meter at zero and the three flops reset, as the
pfdcp bench does. The same deck at tt then read -6.1, -7.7, -9.3 fC at +50, 0, -50 ps (32 uA a
slope); `signoff sim` of the fit bench at the five corners after the fix: every pump deck ran, its
centred second run inside (the zero near -240 ps, the ref flop's clock-to-q, which FB's ideal edge
lacks).
Every fit row met at the five corners (signoff sim of 41653ae's fit, 2026-12-23, 9.8-13.7 wall
minutes a corner): bw_off 1.61-2.63 MHz, pm_off 58.7 deg worst, jitter 6.14 ps worst (ss_hot),
realign_gain 11.0 dB worst, ramp_lol 0, ramp_slips 0, ramp_settle 0.70 us worst, model_powerup and
model_bandfail 1.
