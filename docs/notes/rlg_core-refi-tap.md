# rlg_core: the window closed 333 ps after the injected edge at ss_hot

**What failed.** Row `wingen_close` (WIN falling at most 300 ps after the injected edge, the ji
crossing; wingen bench with rlg_core's real taps, N = 7, 8, 9): 332.8 ps at ss_hot, 300.0 at tt,
292.6 at ff_cold in the CI run of 2026-12-20, after the vrr follower and the 2.5 x injector were
merged (279 ps worst on the first-cut rlg_core).

**Cause.** The close is REFI's lag behind ji plus wingen's REFI-to-WIN stage (about 70 ps at
ss_hot: its 8 um NMOS pulls WIN low against the output inverter). REFI came from the ring's own
tap cell (`rlg_tap`: first inverter n 1 um / p 0.5 um, output n 1 um / p 2 um), which lagged ji
by 229-263 ps at ss_hot (`refilag`, wingen bench, signoff sim at ss_hot on this branch before the
change: close 332.8, 330.7, 295.8 ps for N = 7, 8, 9). ji's edge is slow (a 0..vrr node, like a
ring node), so most of the lag is the first inverter waiting for ji to pass its threshold, and
the 2 um output PMOS then charges REFI's 10.5 um of wingen gates and 5 fF.

**Fix.** REFI has its own tap cell, `rlg_tapr`: first NMOS 2 um (the inverter trips lower in ji's
rising swing), output PMOS 4 um; the dummy on jib is the same cell, so ji and jib carry equal
loads. Only REFI's rising edge times anything (the close); its falling edge, now slower, comes
half a reference period later and only ends the flop's reset. wingen itself is unchanged (its
planted fault, the direct close left out, patches wingen). The window still opens from A3B and
closes on REFI; only its close moves earlier.

Runs (wingen bench deck with rlg_core, divider and wingen; own copy under build/ with the corner's
models, the deck unchanged): with the new tap on the merged follower, ss_hot: close 270.5, 264.4,
233.0 ps, refilag 212, 203, 184 ps, lead unchanged (187.4 ps). With the new tap and the vrr
follower's level step (docs/notes/rlg_core-vrr-follower.md, tries 9-10) and the wingen bench's
probe fixed (docs/notes/wingen-bench-reference-aim.md):

| corner | close_max_ps (N = 7, 8, 9) | refilag_ps | lead_min_ps | reopen |
|---|---|---|---|---|
| tt | 249.8 (249.8, 229.3, 214.3) | 165-199 | 230.0 | 0 |
| ss_hot | 257.1 (257.1, 248.9, 219.2) | 172-207 | 185.9 | 0 |
| ff_cold | 228.7 (228.7, 221.7, 213.3) | 165-196 | 244.8 | 0 |

(signoff sim of the wingen bench at each corner, 2.1-2.9 CPU-minutes; a copy of the deck under
build/ gave the same figures.) The lead at ss_hot moved by 1.5 ps (187.4 before): the window still
opens from A3B.

The tap-speed note (docs/notes/rlg_core-tap-speed.md) found that a lower threshold costs 60-80 ps
on falling edges and so moves a duty cycle: that is why the ring's own taps keep `rlg_tap`; REFI
has no duty cycle to keep.
