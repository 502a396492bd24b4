# rlg_core: band overlap short at ss, 1.14 V, 125 C

What fails: with the ring as it stands (Rv 70 um, source 16/320 um), the ring
bench at ss, 1.14 V, 125 C (res and cap wcs; standalone run of bench/ring.sp) gives
overlap_min_pct 2.28 (limit 3), kvco_mhz_v 72 at 394 MHz (code 9), step_max_pct 4.0. At tt 27 C
the same deck gives 6.77 % and 109 MHz/V; at ff, 1.26 V, -40 C 9.7 % and 126 MHz/V.

Cause: the window span at 400 MHz is 6.3 % there against 10.2 % at tt. Three factors multiply:
the vti's relative current gain (dI/I per volt: 0.42 against 0.48, Rv at wcs), the ring's
frequency-to-current sensitivity (0.47 against 0.59: vr is 0.94 V, 0.2 V under the 1.14 V
supply, and the PMOS source's output resistance, about 1.6 kohm there, takes part of each change),
and the narrower window (0.3 x 1.14 V). The bands that cover 340-460 MHz at that corner are the
fast codes 3-14, where the binary bank's steps are largest (up to 4 %).

Candidates then, none tried: a lower vr at the same frequency (a weaker cross-coupled
latch, 0.3 x, so less crowbar current; it must still stop the even mode), a source with more
output resistance at 0.2 V, or a ring current that rises at the slow corner so that 400 MHz sits
at higher codes with smaller steps. Raising Kvco alone does not do it: tt is at 109 of 90-120.

Fixed by the vti of the drift repair (docs/notes/rlg_core-drift-bias-cell.md), which moved Kvco:
the Vgs/R share of the ring's reference current follows the PMOS diode's own current (XMCX), so
it amplifies VCTRL's share. The ring bench with the bias cell at ss_hot 125 C (signoff sim,
corner ss_hot, this change's run) gives kvco_mhz_v 102.4 against 72, a window span near 8.8 %
at 400 MHz (band 7), and overlap_min_pct 4.56 (3 asked), step_max_pct 4.37 at 27 C. The price is
Kvco at tt: 115-134 MHz/V over -40..125 C, above the architecture's 90-120 MHz/V; the loop's
filter is sized from Kvco.
