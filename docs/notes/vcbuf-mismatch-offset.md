# vcbuf: mismatch offset is larger than the preset's 5 mV accuracy at 3 sigma (open)

**Unmet (scratch op runs, tt, 1.2 V, 27 C, the kit's mos_tt_mismatch section, seeds 1-40).** VCSET
minus VC_MID with the buffer on and the lpf's gates as load: mean -0.78 mV, sigma 2.56 mV, -4.7 to
+3.8 mV over 40 samples. The nominal rows (vcbuf_settle within 5 mV of VC_MID, vcbuf_offset within
+-3 mV) hold without mismatch; with it, 3 sigma is about 7.7 mV, so about one part in twenty would not
come within 5 mV of VC_MID at all. No signoff row runs the buffer with mismatch yet.

**Cause.** The mirrors, not the input pair: the pair's sigma is about 1.9 mV (16u x 0.5u, the kit's
3.9 mV um), and a longer pair (16u x 1u) only moved the total from 2.56 to 2.36 mV (40 samples). The
PMOS diodes XM3/XM4 (4u x 0.5u, 1.6 mV each) and the NMOS turn-around XM7 (1.5u x 2u) are small and
run at a lower gm/I than the pair, so their mismatch is multiplied on its way to the input.

**What it costs.** 7.7 mV is 0.9 MHz at Kvco 120 MHz/V, 0.23 % of f0: about 0.6 of one fcnt count
during the band search, and a start 0.23 % off the band's centre for the loop after a drift pre-step.

**Fix, not made.** Larger PMOS loads and turn-around devices (area at a lower current density) lower
the mirror poles, which the loaded loop tolerates, and a larger pair raises the kick that VC_MID takes
when the buffer turns on (vcmid_kick_mv, 80-90 mV already). A row with samples on the vcbuf bench
would then hold the figure.
