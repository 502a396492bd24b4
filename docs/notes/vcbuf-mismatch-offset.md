# vcbuf: mismatch offset beyond the preset's 5 mV accuracy

**Failed (scratch op runs, tt, 1.2 V, 27 C, the kit's mos_tt_mismatch section, seeds 1-40).** With the
pair at 16u x 0.5u and the PMOS mirrors at 4u x 0.5u, VCSET minus VC_MID had sigma 2.56 mV (mean
-0.78 mV, -4.7 to +3.8 mV over 40 samples): 3 sigma is about 7.7 mV, so about one preset in twenty
would never come within 5 mV of VC_MID, although every nominal row held.

**Cause.** Not the pair alone. With mismatch on one group of devices at a time (30 samples each):
pair 1.6 mV, PMOS diodes XM3/XM4 0.8 mV, XM5/XM6 0.7 mV, XM7/XM8 0.7 mV. The PMOS diodes
(2 um2, 1.6 mV each at the kit's 2.2 mV um) and the turn-around run at a lower gm/I than the pair,
so their mismatch is multiplied on its way to the input. A longer pair alone (16u x 1u) only moved the
total to 2.36 mV.

**Fix.** Area everywhere it counts: pair 32u x 1u, PMOS mirrors 8u x 1u, XM7/XM8 1.8u x 4u (the width
chosen again for the systematic offset, so that the spread sits between ff_cold and ss_hot).
Scratch, with XM7/XM8 at 2.4u x 4u: sigma 1.28 mV (40 samples, tt). The row
`vcbuf_offset_mismatch` (25 samples; each run holds two independent copies and reports the larger
offset) holds every sample within +-5 mV (`signoff sim signoff/pukar.toml vcbuf --corner C`):
tt -3.26 to +1.81 mV, ss_hot +1.00 to +3.74 mV, ff_cold -4.00 to +0.94 mV; sf -3.09 to +2.00 mV and
fs -3.42 to +1.63 mV (run once, not in the row). The least margin is 1.0 mV (ff_cold). The same
sample runs settled within 5 mV in 91-134 ns (134 ns at ss_hot).
Price: the mirror poles move down (loaded margin 62-83 deg from 97-105 deg), the settling is no
slower (96-112 ns from 52-136 ns), and the gate charge drawn from VC_MID at turn-on grows
(docs/notes/vcbuf-turn-on-kick.md).
