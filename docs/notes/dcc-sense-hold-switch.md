# dcc: where to cut SENSE's filter for the hold

Holding f at the VDD/2 reference while EN is low (the design review, F7) needs a switch in the
filter's path, since the pin is low and RF would drain f. Two placements failed before the one
kept (scratch runs, nominal models, 50 ps step unless said; "duty" is the bench's settled duty
over 355-405 ns, 45 % input; the first cut reads 50.03 % at tt and 49.89 % at ss_hot).

**Failed: switch on the pin side** (a transmission gate from SENSE to RF, 2u/5u, RF's end held at
the reference by an NMOS on enb while EN is low). The settled duty moved to 50.37 % at tt and
50.37 % at ss_hot; with the gate four times wider (8u/20u) to lower its on-resistance, to 51.07 % at tt. The
on-resistance mismatch between the gate's high (PMOS) and low (NMOS) halves would shrink with
size, so that is not the main cause. Not pinned down by a run; the growth with size points at the
pin's full swing coupling through the wider gate's capacitance onto enb (a minimum inverter) and
opening the hold switch for a moment every period.

**Failed: a lone NMOS on the quiet side** (between RF and f, gate EN, 2u): the settled duty went
to 52.10 % at tt (52.21-52.44 % with mismatch, two samples). f sits near 0.6 V, so its Vgs - Vt is
only about 0.15 V while 12 uA flow through it one way and the other in turn: its resistance then
depends on the current's direction, and the filter averages the two halves of the period unequally.

**Kept: a transmission gate on the quiet side** (XS1N/XS1P between RF and f; XS2 holds f at the
reference). With both halves conducting, the direction dependence cancels to first order. Sized by
10 ps-step runs of the duty against the first cut (50.03 % at tt, 50.06 % at fs): 2u/4u moved it
by +0.04 % (tt) and +0.08 % (fs), 4u/10u by +0.01 % and +0.02 %. A wider gate shares more charge onto f on re-enable (RF's end sits
at 0 V during the hold): f dips about 10 mV, and the duty 100 ns after re-enable at ss_hot read
50.36 % (2u/4u), 50.48 % (3u/6u) and 50.73 % (4u/10u). 3u/6u was kept: 0.8-2.3 kohm (ff_cold to
ss_hot, DC runs), 2-5 % of RF.
