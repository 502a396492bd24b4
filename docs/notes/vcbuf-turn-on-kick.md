# vcbuf: turning on kicks VC_MID by 81-89 mV for about 45 ns

**Seen (vcbuf bench, five corners, `vcmid_kick_mv`, `vcmid_back_ns`).** When PRESET rises, VC_MID (the
bias cell's 75 kOhm tap) dips by 81-89 mV and is back within 1 mV 42-45 ns later; VCHI and VCLO, taps
of the same string, move with it by up to 53-60 mV (`vcref_kick_mv`).

**Cause.** The input pair starts slammed (VCSET comes up from the window end, 0.15 VDD away), so XM2
turns on hard and its channel charge is drawn from the tap; the PMOS parking switches' gate edges add
a smaller positive step through XM2's gate-drain capacitance. A smaller pair halves the kick but slows
the settling at ss_hot (a 4u pair: 196 ns against 157 ns for the 5 mV band, scratch runs at ss_hot of an earlier sizing); a capacitor on
the tap makes the dip smaller but its recovery (75 kOhm times the capacitor) longer, and the buffer
copies the tap's error.

**Left as it is.** It is inside the 200 ns that the settling row judges (VCTRL is measured against
VC_MID before the preset), and it happens while PRESET is high, when the controller reads neither
VC_HI nor VC_LO (band search, drift pre-step). The design review's F3 concern was the string dragged
for microseconds by 33 pF, which the buffer removes.
