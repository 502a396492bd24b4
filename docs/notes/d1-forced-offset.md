# D1's check: a forced static offset and the spur that 20 log10(beta f0 dt) predicts

The design review D1 asks that a forced pump offset give the spur that 20 log10(beta f0 dt) predicts
(dt the static offset at a1 before the window, beta the realigning factor). It is a check run by
hand, not a CI row: `bash bench/d1/run.sh` copies the committed tree to build/d1/tree, applies
bench/d1/pfd_forced_offset.patch (a deliberate test bug: 9 fF on the PFD's reference path after its
input buffer, which delays the reference flop's clock) and runs the spur bench at ss_hot on the copy.

## Run 1 (2026-12-23, commit 4912bfd's spur bench, ss_hot, extracted rlg_core)

The spur bench's own pump deck read the forced offset: the FB offset of zero charge 373.93 ps against
343.43 ps in the clean-clone CI run of 583e4f4 without the patch, +30.5 ps (a first try with 20 fF
moved it 67 ps and was stopped). Icp 26.43 uA (26.50 without).

| figure (spur bench, ss_hot) | without the patch (CI run of 583e4f4) | with the forced +30.5 ps |
|---|---|---|
| mean PFD error over the record | -22.26 ps | -26.11 ps |
| a1's pre-window error (`a1_pre_err_ps`) | +17.76 ps | +37.39 ps |
| spur at CLK_ADC (`spur_measured_dbc`, unjudged) | -44.80 dBc | -40.29 dBc |
| 20 log10(beta f0 a1_pre_err), beta 0.646 (`spur_pred_a1_dbc`) | -46.77 dBc | -40.30 dBc |
| settling: still to move against the tolerance | 11.55 against 2.67 ps | 19.54 against 3.13 ps |

The forced offset moved a1's pre-window error by +19.6 ps (of the +30.5 ps at the pump), and the
spur by +4.5 dB; the spur with the offset is within 0.01 dB of 20 log10(beta f0 dt) at the a1 error
that the record shows. 20 log10(beta f0 dt) with dt = 30.5 ps alone (the forced part) gives -42.1 dBc.
Without the patch the spur reads 2 dB above the a1 prediction: the other 50 MHz pattern (the
reference's edge moving a1 with the window low, the design review F18) adds to it there.

Neither record settled (the spur bench's settling test, `docs/notes/spur-bench.md`), so both spur
figures are the unjudged record's, 2.3 us from the preset rest: the mean error was still moving
(slope -3.5 ps/us with the patch). The share of the forced offset that reached a1 (19.6 of 30.5 ps)
is that of an unsettled record and may grow as the slow mode settles.

Cost: 33.1 CPU-minutes of ngspice (2.0 of them the blocks), one core.
