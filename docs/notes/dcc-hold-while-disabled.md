# dcc: the corrector did not hold its state while EN was low (the design review, F7)

**Failed.** The first cut's EN only opened the amplifier's tail (XME) and gated DCO. With EN low the
pin is low, so the filter node f drained through RF to 0 V, and o1 floated up and took vc with it
through XCC (XM7 kept sourcing). Scratch run of the first cut (tt, nominal models, 50 ps step, EN
low 200 ns after 405 ns of settling): vc rose from 0.638 to 1.07 V (time constant about 35 ns)
and f fell to 0.001 V (about 30 ns). Duty after re-enable, 4-period windows at 100 / 200 / 300 ns:

| corner | 100 ns | 200 ns | 300 ns |
|---|---|---|---|
| tt | 56.0 % | 50.7 % | 49.2 % |
| ss_hot | 58.6 % | 53.9 % | 46.9 % |
| ff_cold | 53.7 % | 50.4 % | 49.8 % |
| sf | 56.0 % | 50.5 % | 49.1 % |
| fs | 55.9 % | 50.8 % | 49.2 % |

The first 10 ns read 57-75 %. At ss_hot the loop rings after such an upset and is outside
48.5-51.5 % at 300 ns.

**Cause.** Nothing held either state variable of the loop: f (on CF) and the charge of the Miller
integrator XCC (vc against o1).

**Fix.** While EN is low:
- f is cut from RF by a transmission gate (XS1N/XS1P) and held at the VDD/2 reference (XS2), the
  value the loop keeps it at (within the amplifier's offset);
- the amplifier is parked: its output node da (XM7 and XM8 drains) is cut from vc (XWN/XWP), and
  o1 and da are tied to the mirror node d1 (XSH, XWH). XM3, XM4 and XM7 then form one diode of
  four units carrying the tail's and XM8's 2.5 uA each, 1.25 uA a unit as in operation, so o1
  stays within about 10 mV of its working level, XCC's lower plate does not move, and vc floats
  on XCC with its charge kept. The first stage and XM8 stay biased (XME is gone).

Scratch runs of the fix (sf, nominal models, 50 ps step; vc averaged over 4 periods): vc 0.6581 V
before the hold, 0.6636 V at the end of a 150 ns hold (the 5.5 mV is o1 and d1 meeting, undone on
re-enable), 0.6578 V 300 ns after; through a 1 us hold vc stayed at 0.6636 V within 0.1 mV, and
the duty after re-enable was the same as after 150 ns (49.4 % in the first 10 ns, 50.0-50.3 % from
10 to 310 ns). The bench's figures with mismatch are in the README (dcc bench, rows `duty` and
`duty_reenable`).

## Parking schemes that failed on the way (scratch runs, nominal models, EN low 150-200 ns)

- **o1 pulled to VDD** (a PMOS from o1 to VDD, tail and XM8 off, as the review first proposed):
  vc floats up with o1 while EN is low and comes back on re-enable, but moving o1's own
  capacitance (mostly XM7's gate) back down by 0.6 V takes its charge through XCC: the
  integrator's state (vc - o1) fell from +23 to -17 mV at tt. Duty 47.3-47.8 % from 20 to 80 ns
  after re-enable, 48.2 % at 100 ns, above 49.7 % only after about 170 ns.
- **XM7 cut at its source** (a PMOS switch between VDD and XM7): at disable, XM7's source node
  (XM7's large gate-source capacitance) discharged through XM7 into vc, +23 mV at ss_hot; on
  re-enable it snapped back to VDD and kicked o1 up through the same capacitance. Duty 52.96 %
  in the first 10 ns and 49.15 % in the next at ss_hot.
- **XM7 and XM8 cut at their drains, the drains left free**: XM7's drain rose to VDD in the hold
  (XM7 in triode, large gate-drain capacitance) and dumped its charge into vc and o1 on
  re-enable: vc +57 mV at tt, 52.1 % in the first 10 ns. Hence da is tied to d1 in the hold, where
  it rests within tens of mV of vc.
- **parking switches too weak** (XSH and XWH at the minimum 0.3u): dcc bench, 25 mismatch
  samples a corner, before they were widened: vc rose 15-49 mV during the 150 ns hold in 17 of
  25 samples at sf (20.7 mV in one at ff_cold), and at sf with nominal models o1 and d1 drifted
  apart (o1 +19 mV, d1 -18 mV, scratch run) and were still moving when EN rose. The duty 300 ns after re-enable
  still met its row (49.89-50.18 % at sf), but a longer hold would not have held. XSH is in the
  positive loop described next and must be stiff against it (by estimate well under 1/(2 gm4),
  about 15 kohm); at 2u (a few kohm) o1 and d1 meet within 1 mV and stay (sf, nominal models).
- **o1 left free** (the scheme above without XSH): XM7 into d1 closes a positive loop (o1 down,
  more current into d1, XM4 sources less, o1 further down); o1 fell 0.14 V in the 150 ns hold at
  tt and the first 10 ns after re-enable read 56.1 %.

A corrector whose amplifier runs on through the hold (not parked, but with f held at the
reference) integrates only its own offset, by estimate about 25 mV/us per mV (gm of XM1 over
XCC): within 150 ns it stayed within 0.4 % of 50 % (scratch runs, tt and ss_hot, nominal models),
so the bench's hold cannot show it; it would show in holds of microseconds. The planted fault `tests/faults/dcc_amp_not_parked.patch` is
the review's case instead (XM7 keeps sourcing into vc).
