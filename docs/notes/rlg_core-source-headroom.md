# rlg_core: band overlap lost at the slow, hot corner

What failed: at ss, 1.14 V, 125 C the ring bench gave kvco_mhz_v 65 and overlap_min_pct 1.4
(limit 3), against 112 and 7.1 at tt 27 C (standalone ring bench runs, first full cell). Each
band's span over the window fell to 5.6 % while the steps stayed near 4 %.

Cause: the ring's PMOS source (W 160 um, L 0.5 um, 1:20 from its diode) had only
1.14 - 0.93 = 0.21 V across it; a DC check at that corner showed its current falling 5 % from
vr = 0.80 V to 0.90 V and 12 % by 0.95 V, so the current added by VCTRL partly went into
compression instead of frequency.

Fix: diode and source both twice as wide (16 um and 320 um, L 0.5 um, same 1:20 ratio): a lower
overdrive for the same current. After it, the same corner over codes 8-15 gave kvco_mhz_v 77.5
and overlap_min_pct 3.35 (standalone partial run). The margin there stays small: the ring's
frequency-to-current sensitivity is itself lower at the slow, hot corner (0.47 against 0.59 at tt).
