# PUKAR review table

One row for each finding of the plan's design review (PUKAR plan: design review, D1 to D12) and of
its second review (cases from a second review of the plan). "Run" names the run that shows the
fix; "pending" rows name what is still to be built and stand in `signoff/pending` too. The figures
quoted come from the CI run recorded in the README's results table unless a row says otherwise.

## First review (D1 to D12)

| finding | fix in this build | run that covers it | state |
|---|---|---|---|
| D1 PFD and lock sense clocked from the realigned node | divider, retime flop and lksense take A3B, two stages ahead of a1; the reference reaches a1 through a two-stage replica (`ip/rlg_core.spice`, `ip/pukar_core.spice`) | `loop` bench at tt prints `pfd_err_mean_ps` and `a1_pre_err_ps` | built; the forced-pump-offset spur check is pending with the spur row |
| D2 window generator had no valid cycle marker | divider gives EOC, one ring period wide; wingen samples it with A4 and is reset by the injected edge REFI | `wingen` bench at N = 7, 8, 9 at tt, ss_hot, ff_cold (rows `wingen_lead`, `wingen_close`, `wingen_reopen`) | built |
| D3 spur budget hid periodic jitter, beta unbounded | the ring bench prints beta; the periodic term and ofscal are not built | ring bench (`beta`) | pending: fit bench (periodic term), ofscal cell, loop trim and spur |
| D4 every drift band step raised loss of lock | LK-based loss of lock blanked during a commanded relock | none yet | pending: controller (`rtl/`) and its logic bench |
| D5 ramp lag and ring drift unbudgeted | vti's VCTRL branch has a temperature weight (`ip/rlg_core.spice`) | ring rows at -40, 27, 125 C | drift figure and ramp lag pending: fit bench |
| D6 corners paired slow-hot and fast-cold only | ring rows at -40, 27, 125 C at all five corners (locked `at`) | `ring` bench, 15 points | built; misses listed in `signoff/pending` |
| D7 injector fed from the ring's shared node | replica and injector run on `vrr`, a buffered copy of the ring's shared-node voltage with its own decoupling | ring bench prints `disturb_off_ps`, `disturb_on_ps`, `beta` | built at tt; ss_hot and ff_cold figures come from the same bench in the CI run |
| D8 pump current scaled with N, loop-gain spread | Icp is one value for every N; R1, C1, C2 near 18 kOhm, 31 pF, 1.6 pF (`ip/lpf.spice`) | `loop` bench locks at tt | bandwidth and margin rows pending: fit bench |
| D9 band search could not resolve one band | fcnt counts a ring tap / 2 while GATE is high | none yet | pending: controller and logic bench |
| D10 band bank range did not survive corners and extraction | bank sized for f(0)/f(31) >= 2.4 with a 20 fF wiring allowance on every ring node | `ring` bench (`fmin_mhz`, `fmax_mhz`) | built |
| D11 no simulation-time budget | one thread a run, `minutes` on every bench, loop starts from the picked band with VCTRL preset | CI wall time per bench in the README | built |
| D12 phase step too large, spur window too early | the loop's step and spur parts are not built | none yet | pending: loop step and spur parts, with the model comparison |

## Second review

| case | what was run | state |
|---|---|---|
| 1 Replica fed the ring's current but switching at 50 MHz does not have the ring's delay | the replica and injector run from `vrr`, a copy of the ring's shared-node voltage, not of its current; the ring bench prints the injected edge against the ring's own a1 edge | see the issue's closing note for the figures |
