# vcbuf: turning on and off kicks VC_MID by up to 111 mV

**Seen (vcbuf bench, five corners, `vcmid_kick_mv`, `vcref_kick_mv`, `vcmid_back_ns`).** When PRESET
rises, and again when it falls, VC_MID (the bias cell's 75 kOhm tap) moves by up to 103-111 mV;
after PRESET rises it is back within 1 mV 99-105 ns later, after PRESET falls VC_MID, VCHI and VCLO
are back within 1 mV in 40-60 ns (`vcref_back_off_ns`). VCHI and VCLO, taps of the same string,
move with it by up to 71-77 mV.

**Cause.** The input pair starts slammed (VCSET comes up from the window end, 0.15 VDD away), so XM2
turns on hard and its gate charge is drawn from the tap, and given back when the buffer turns off; the
PMOS parking switches' gate edges add a smaller step through XM2's gate-drain capacitance. The pair's
area (set for mismatch, docs/notes/vcbuf-mismatch-offset.md) makes both the charge and the tap's
capacitance larger: with a 16u x 0.5u pair the kick was 81-89 mV and gone in 42-45 ns. A smaller pair
also settled more slowly at ss_hot in the first sizings (4u x 0.5u: 196 ns against 157 ns for the
5 mV band, scratch runs). A capacitor on the tap makes the dip smaller, but its recovery (75 kOhm
times the capacitor) longer, and the buffer copies the tap's error.

**Left as it is.** VC_MID's return is inside the settling that the row judges (VCTRL is measured
against VC_MID before the preset, and is within 5 mV by 112 ns at every corner). While PRESET is high
the controller reads neither VC_HI nor VC_LO (band search, drift pre-step); after PRESET falls the
taps are back within 1 mV in 40-60 ns, well inside the 8 periods (160 ns) for which drift tracking
asks VC_HI or VC_LO before it acts. The design review's F3 concern was the string dragged for
microseconds by 33 pF, which the buffer removes.
