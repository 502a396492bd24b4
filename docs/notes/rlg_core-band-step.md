# rlg_core: band step over 5 % at the bank's fast end

What fails: the specification's block list asks that each band step be at most 5 % of frequency;
the locked row band_step reads the ring bench's step_max_pct. The bench took that step only for the
adjacent pairs whose overlap reaches 340-460 MHz, so bands 0-5 were never judged. Taken over every
adjacent pair of the 32 bands at the window centre (bench/ring.sp as changed for this note), the
ring bench on the extracted rlg_core (`signoff sim signoff/pukar.toml ring --corner ss_hot --at
temp=-40 --samples 0`, 2026-12-24) gives step_max_pct 5.228 at bands 1 to 2 (589.10 to 559.84
MHz), against 3.84 % for bands 0 to 1; at ss_hot 125 C 4.977 %, at ff_cold -40 C 4.644 %.

Cause: the bank is not binary in what it adds to the period. Each bit's MIM sits in series with its
bottom plate's own capacitance (the switch's drain, the Metal5 tab and Metal3 drop, about 2 fF
drawn) when its switch is off, so a bit adds its MIM less a near-fixed share when it turns on;
B0's 7.4 fF loses the largest part of it. B1 adds about 2.4 times B0's period, so every step
where B0 turns off and a higher bit turns on is larger than B0's own step, and the largest steps
fall at the fast end, where the node's total capacitance is least.

The bench's first point: each sweep's first run starts from another control voltage's vr and
settled 4 periods; at ss_hot -40 C vr was still rising there and band 0 read 611.7 MHz against
617.4 MHz settled (a scratch deck of the same netlist timing each period from the 2nd to the 21st:
settled from the 9th). That hid part of the 0-to-1 step (3.84 % read, 4.62 % settled). The first
run now settles 9 periods; the same run then gives step_max_pct 5.338 at bands 1 to 2 (ring bench,
ss_hot -40 C, 2026-12-24), with fmax 649.15 MHz against 646.28.
