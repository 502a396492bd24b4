# PUKAR controller

SystemVerilog under `rtl/`, one module a file, synthesisable; clock `clk_ref` (the buffered 50 MHz
reference from pukar_core's CLKR, one step a reference period), asynchronous active-low reset `rst_n`. Plan: the PUKAR
architecture, "Blocks and ports" (Controller) and "Loop"; the specification, use case 2; the design
review, D3, D4, D9 and F10. Bench: `tb/` (`make logic`, or signoff's command bench `logic`).

| module | what |
|---|---|
| `pukar_ctrl` | top: input flops and synchronisers, output flops |
| `ctrl_regs` | register block (map below) |
| `ctrl_seq` | the sequence: start-up, search, acquisition, calibration, lock, loss of lock, drift |
| `ctrl_fcount` | one count through fcnt (GATE, read one period after GATE falls) |
| `ctrl_bsearch` | band search |
| `ctrl_lockdet` | LK streaks (lock and loss counts) |
| `ctrl_ofscal` | offset calibration search and background offset tracking (EARLY to TRIM) |
| `ctrl_sync` | two-flop synchroniser |

## Ports

| port | dir | core pin | meaning |
|---|---|---|---|
| clk_ref, rst_n | in | CLKR | 50 MHz clock (rlg_core's own inverter on the reference buffer's first node, rising with REF; never REFD: the design review, F11); reset, active low, asynchronous |
| PSEL PENABLE PWRITE PADDR[3:0] PWDATA[7:0] | in | | register port (APB-style, no wait states, no PSLVERR) |
| PRDATA[7:0] | out | | read data (0 when PSEL is low or the address is unused) |
| LK, SLIP_UP, SLIP_DN | in | lksense | one flop each (lksense moves them away from clk_ref's rising edge) |
| VC_HI, VC_LO | in | vcwin | two flops each (asynchronous comparators) |
| CNT[7:0] | in | fcnt C7..C0 | read while fcnt holds its count |
| EARLY | in | ofscal (not built) | two flops; with realignment on only a withheld window's EARLY is counted (Offset tracking) |
| PD, RST | out | bias, rlg_core (RST through phalign's RSTC) | power-down; ring reset (a1 low, a1b high) |
| BAND[4:0] | out | B4..B0 | band code, 0 the highest frequency |
| PRESET | out | lpf, vcbuf | VCTRL tied to VCSET (VC_MID) |
| CPEN | out | cp EN | pump on |
| ALIGN | out | phalign ALIGN | high for two reference periods just before the pump is released after a band search or the manual band (sequence, step 3); phalign then stops the ring at its first end of count and restarts it at the next reference edge |
| GEAR | out | cp, lpf GEAR | the acquisition gear: the pump's second source (9 x Icp in all) and R1/3, from each release of the pump (acquisition, a drift step's wait) until lock |
| RLG_EN | out | wingen | realignment on, launched on clk_ref's falling edge (10 ns from every window: the design review, F16); while the offset is tracked, low for one period every K periods (one window withheld) |
| GATE | out | fcnt | count gate |
| OEN | out | dcc | output clock enable |
| NSEL[1:0] | out | divider | N = 7 + NSEL |
| TRIM[6:0] | out | ofscal (not built) | PFD reference-path delay trim, about +-100 ps over codes 0 to 127 (a step of at most 3 ps), code 64 at the centre; more delay moves the locked ring's edge later |
| LOCKED | out | | STATUS.LOCKED, for the ADC side |

Every output but GATE comes from a flop (no decode glitch on an analog pin); GATE comes from
`ctrl_fcount`'s own flop. Every output flop but RLG_EN's takes clk_ref's rising edge; RLG_EN's
takes its falling edge, so RLG_EN moves half a period before the outputs decoded from the same
state and about 10 ns from every window at every corner (Offset tracking). ALIGN is `ctrl_seq`'s state ALIGN decoded and flopped like PRESET and
CPEN, so ALIGN and PRESET fall and CPEN and GEAR rise on one clk_ref edge; GEAR falls on the rising
edge half a period after RLG_EN rises, before that edge's window (the first realigned) opens, or on
the edge on which calibration starts. Where realignment stops (loss of lock, a drift step, a
commanded relock) RLG_EN falls half a period before PRESET, the pump or GEAR moves. STATUS.RLG is flopped from the state alone, so it
stays high through a withheld window while the RLG_EN pin drops. Top parameters (defaults):
`BIAS_WAIT` 50 periods, `PRESET_LEN` 12, `ALIGN_LEN` 2 (in ctrl_seq), `ACQ_MAX` 1000, `CAL_WAIT` 32, `CAL_VOTES` 16; a
transistor-level bench may shorten them.

## Sequence (`ctrl_seq`)

1. **Start-up.** EN high (its reset value): PD low, PRESET high, band 16, RST held for 50 periods
   (1 us: bias and vcbuf settle); RST low and an 8-period count. Under 4 counts (a live ring gives
   24 or more) the ring is dead: PD and RST high for 8 periods and the whole start again; after three
   attempts STATUS.DEAD, PD and RST stay high until EN is cleared and set.
2. **Band search** (`ctrl_bsearch`; review D9). PRESET high, pump off. Each count is GATE high for
   32 periods, read one period after GATE falls; the target is 16 N (f0 / 2 over 640 ns). A 5-step
   successive approximation keeps a bit while the trial counts at or above the target; the final
   band is the nearer of the two bracketing bands (both measured), with a one-count correction for
   fcnt's whole-period counting. If no bit was kept, band 0 is counted in a sixth measurement. At a
   bank end the search fails (STATUS.BANDFAIL; PRESET stays high, pump off) when the end band cannot
   reach the target with VCTRL inside vcwin's window: 2 d + 1 > step + T/32 in counts (d the end
   band's distance, step the count difference to its neighbour, T/32 about 2 x 1.5 % of T).
   Design note `docs/notes/controller-count-resolution.md` has the resolution: 0.78 % a count at
   400 MHz.
3. **Aligned start and acquisition.** After a band search, or with the manual band (CTRL.MAN),
   two periods in the final band with ALIGN high, PRESET still high and the pump still off: phalign
   stops the ring at its first end of count and restarts it at the next reference edge, so that
   acquisition starts near zero phase error. At the next clk_ref edge ALIGN and PRESET fall and
   the pump turns on in its acquisition gear (GEAR: 9 x Icp, R1/3; a loop three times as fast,
   docs/notes/loop-acquisition-gear.md). This holds after every search, so also after a commanded
   relock and after an acquisition time-out's new search; a search that fails (BANDFAIL) never
   raises ALIGN. LK high for the lock count (LOCKCFG.LKN, 32) gives lock; no lock in 1000
   periods (20 us): STATUS.ACQTO and a new search.
4. **Offset calibration** (`ctrl_ofscal`; review D3), once after each search if CALCFG.CALEN, with
   realignment off and the loop locked: a 7-step successive approximation on EARLY, each trial
   code held 32 periods for the loop to move, then 16 EARLY samples and a strict majority (EARLY
   high: the ring's edge first, so more delay, a higher code). It ends at the highest code c still
   voting early; then two final trials, c and c + 1, each held 32 periods and voted on 32 samples,
   and the code whose count is nearer an even toss (16 of 32) is kept (a tie keeps c; at c = 127
   they are skipped). Without noise the crossing lies within one step above c; with EARLY's jitter
   near a step a trial just below the crossing can vote late and leave c up to 1.6 steps below it,
   and the final pair brings the code within a step of the crossing on either side
   (`docs/notes/controller-trim-tracking.md`). Chosen over a bang-bang walk: nine trials instead of
   up to 64 steps, and the majority vote averages the flop's jitter-driven tosses near zero error.
   7 x 48 + 2 x 64 = 464 periods (9.3 us).
5. **Lock.** RLG_EN on (CTRL.RLGEN), OEN on (CTRL.OE), STATUS.LOCKED. OEN, once on, stays on
   through losses of lock and relocks (the corrector holds its state) until EN falls. With
   CALCFG.OTEN the offset is tracked (below) for as long as the loop stays in lock with RLG_EN on.
6. **Loss of lock.** A slip (either flag), or LK low for the loss count (LOCKCFG.LOSN, 16): STATUS.LOL
   (sticky), RLG_EN off, back to acquisition in the same band, with no ALIGN (the ring is near
   lock, the pump stays on).
7. **Drift tracking** (CTRL.TRKEN; review D4). VC_HI or VC_LO for 8 periods: RLG_EN off for one
   period, then band -1 (VC_HI: one band faster) or +1 with the loop closed: the pump stays on and
   takes its gear on the edge that steps the band, PRESET stays low (VCTRL is not preset: a preset to
   VC_MID would leave open-loop, for 12 periods, the window's half less the band step, up to 5 % the
   other way at the fast corner), and there is no ALIGN (the ring's phase carries on through a
   step); LK high for the lock count
   puts RLG_EN on again (no such streak within 1000 periods: loss of lock). From the step's start
   LK-based loss of lock is blanked for LOCKCFG.BLANK x 16 periods (4.8 us at reset, at most 240
   periods, so never over 5 us); a slip is loss of lock at any time. At band 0 (VC_HI) or 31 (VC_LO) no step is taken: STATUS.DRIFTEND, the loop stays locked.
8. **Commanded relock.** Writing a new NSEL or MAN, or BAND while MAN is set: RLG_EN off at once,
   PRESET for 12 periods, then a new search (or the manual band) and the aligned start (step 3);
   no loss-of-lock flag.
9. **EN low**: PD and RST high, everything off; EN high again starts from step 1 and clears the
   sticky flags, STEPS and the calibration (the trim code itself is kept until the next search).

## Offset tracking (`ctrl_ofscal`; review F10)

The static offset of the injected edge drifts with temperature, as the replica's does (the ring
bench's extracted `replica_offset`: 33.9 ps from -40 to 125 C at tt, 41.1 ps at fs); the search
runs once, with realignment off. With CALCFG.OTEN and realignment on (state LOCK with CTRL.RLGEN)
the controller follows the drift in the background:

- Once every K periods (K = 16 << CALCFG.KSEL, 256 at reset) one window is withheld: RLG_EN is low
  for exactly one period, every other output unchanged (no PRESET, GEAR, band or pump move;
  STATUS.LOCKED and STATUS.RLG stay high). That period the ring runs free and ofscal's flop sees the
  loop's own static error, as in the search; with a window the ring is pulled onto the injected
  edge and EARLY is a toss.
- Which window is withheld (the design review, F16). clk_ref is CLKR, which rises 0.11-0.20 ns
  after REF (`bench/clkr_delay.sp`, 15 points); a reference edge's window opens at A3B's rise, with
  REFD at lock, 1.16-1.47 ns after REF (the ring bench's `refd_delay_ps`, 15 points), where wingen
  samples RLG_EN. A flop on clk_ref's rising edge would move RLG_EN a clock-to-Q and a clock tree
  after REF, about 1 ns before the window of that same edge opens: a race, lost or won by the
  routed tree's latency. RLG_EN's flop takes clk_ref's falling edge instead. With clk_ref edges
  E0, E1, ...: ofscal's skip rises at E0 and `ctrl_seq`'s rlg_en is low from E0 to E1; RLG_EN falls
  at the falling edge after E0, about 9 ns after E0's window opened and 11 ns before E1's, and rises
  again half a period after E1; so the window of the reference edge at E1, and only that one, is
  withheld.
- The withheld period's EARLY is launched by ofscal at the injected edge after E1, taken by
  `ctrl_sync`'s first flop at E2 and its second at E3, and counted at E4; the same two flops take
  the tosses of the windows at E0 and E2 at E1 and E3, and those are never counted. This holds if
  EARLY changes after clk_ref's edge has reached the synchroniser (ofscal is clocked by the
  injected edge, which lags CLKR through the reference buffers and the injector); ofscal's cell
  must keep it so (or retime EARLY on REFD's falling edge, as lksense does with LK, which leaves
  the same edge E2 half a period of margin either side).
- After V votes (V = 8 << CALCFG.VSEL, 16 at reset) the code moves one step toward the majority
  (more than V/2 early: up; fewer: down; V/2: no move), saturating at 0 and 127. A TRIM write
  loads the code and restarts the tally.
- Tracking pauses wherever realignment is off: band steps, loss of lock and re-acquisition, a
  commanded relock (its new search runs again), CTRL.RLGEN off. The votes already in flight are
  dropped, the tally so far is kept, and the K count restarts: the first window is withheld K
  periods after RLG_EN rises again. With CALEN off and OTEN on, tracking starts from the code in
  use (reset or written).
- CALCFG.TEND (read-only, live) is high while the code sits at 0 or 127: the offset lies at or
  beyond an end of the trim, or EARLY is stuck. Live rather than sticky: it clears by itself when
  the drift brings the offset back inside the range.

Rates: one step at most every K V periods, 82 us at the reset values (16 x 8 = 128 periods = 2.6 us
at the fastest, 2048 x 64 = 2.6 ms at the slowest); the drift to follow is about 40 ps over the
temperature range, which takes minutes, so even the slowest setting follows it with a thousandfold
margin. K V of at least 128 periods also leaves the loop (crossover near 1 MHz, 32 periods of
settling in the search) time to settle after each step. The withheld window is a disturbance at
fref / K (195 kHz at reset, 24 kHz to 3.1 MHz over KSEL): one period in K runs with the loop's
residual static error (within a step or two, a few ps, after the trim) instead of being realigned.

## Register map (`ctrl_regs`)

8-bit registers at PADDR 0 to 6; 7 to 15 are unused. A write takes effect in the access phase
(PSEL, PENABLE and PWRITE high). A write to a read-only or unused address, a CTRL write with
NSEL = 3, or a TRIM write with bit 7 set (a code above 127) changes nothing and sets STATUS.ERR.
Bits marked "-" read 0 and ignore writes.

| addr | name | access | reset |
|---|---|---|---|
| 0 | CTRL | RW | 0x4F |
| 1 | BAND | RW (write: manual band; read: band in use) | 0x10 |
| 2 | STATUS | RO | 0x00 |
| 3 | LOCKCFG | RW | 0xFA |
| 4 | STEPS | RO | 0x00 |
| 5 | TRIM | RW (write: load the code; read: code in use) | 0x40 |
| 6 | CALCFG | RW (bit 7 read-only) | 0x33 |

**CTRL (0)**

| bit | name | reset | meaning |
|---|---|---|---|
| 0 | EN | 1 | run the sequence; 0: powered down (PD, RST high); 0 -> 1 restarts from power-up |
| 1 | RLGEN | 1 | realignment once locked (RLG_EN) |
| 2 | TRKEN | 1 | drift tracking (band steps on VC_HI / VC_LO) |
| 3 | OE | 1 | output clock (OEN) once locked |
| 4 | MAN | 0 | manual band: BAND's written value instead of the search |
| 5 | CLR | 0 | write 1: clear LOL, DRIFTEND, ACQTO, ERR; reads 0 |
| 7:6 | NSEL | 01 | N = 7 + NSEL (7, 8, 9); 3 is refused (ERR) |

A write that changes NSEL or MAN while the loop runs is a commanded relock.

**BAND (1)**

| bit | name | reset | meaning |
|---|---|---|---|
| 4:0 | BAND | 16 | write: the manual band (a relock to it if MAN is set); read: the band in use (B4..B0) |
| 7:5 | - | 0 | |

**STATUS (2), read-only**

| bit | name | reset | meaning |
|---|---|---|---|
| 0 | LOCKED | 0 | locked: calibrating, locked, or in a band step (no loss of lock declared) |
| 1 | LOL | 0 | sticky: a loss of lock (slip, or LK low for the loss count outside blanking) |
| 2 | BANDFAIL | 0 | the search ended at a bank end out of reach; the sequence holds (relock or EN to retry) |
| 3 | DEAD | 0 | the ring gave no count in three start-up attempts; powered down |
| 4 | DRIFTEND | 0 | sticky: drift tracking asked for a band beyond the bank |
| 5 | ACQTO | 0 | sticky: no lock within 1000 periods of acquisition; a new search was started |
| 6 | RLG | 0 | realignment is on (RLG_EN, high through the tracking's withheld windows) |
| 7 | ERR | 0 | sticky: a write to a read-only or unused address, NSEL = 3, or a TRIM code above 127 |

Sticky bits clear with CTRL.CLR or a restart (EN 0 -> 1).

**LOCKCFG (3)**

| bit | name | reset | meaning |
|---|---|---|---|
| 1:0 | LKN | 2 | lock after LK high for 8 << LKN periods (8, 16, 32, 64) |
| 3:2 | LOSN | 2 | loss of lock after LK low for 4 << LOSN periods (4, 8, 16, 32) |
| 7:4 | BLANK | 15 | LK blanking after a band step, BLANK x 16 periods (0 to 4.8 us) |

**STEPS (4), read-only**

| bit | name | reset | meaning |
|---|---|---|---|
| 7:0 | STEPS | 0 | drift band steps since the sequence started (saturates at 255) |

**TRIM (5)**

| bit | name | reset | meaning |
|---|---|---|---|
| 6:0 | TRIM | 64 | write: load the trim code (ignored during a calibration; while tracking, tracking goes on from it); read: the code in use |
| 7 | - | 0 | a write with bit 7 set (a code above 127) is refused: nothing changes, STATUS.ERR |

**CALCFG (6)**

| bit | name | reset | meaning |
|---|---|---|---|
| 0 | CALEN | 1 | run the offset calibration (the search) after each band search's first lock |
| 1 | OTEN | 1 | offset tracking with realignment on (withheld windows, votes, steps) |
| 4:2 | KSEL | 4 | a window withheld every K = 16 << KSEL periods (16 to 2048; 256) |
| 6:5 | VSEL | 1 | V = 8 << VSEL votes a tracking step (8 to 64; 16) |
| 7 | TEND | 0 | read-only, live: the trim code is 0 or 127; writes ignore it |

Every value of CALCFG's fields is taken (none is refused). CALCFG replaces the CALEN bit that TRIM
held at bit 5 when the trim had five bits; the reasons for a register of its own are in
`docs/notes/controller-trim-tracking.md`.

## The logic bench

`tb/run_logic.sh` (signoff command bench `logic`; `make logic`): Verilator `--lint-only -Wall` on
`rtl/` (figure `lint_warnings`), Yosys `read_slang` and `synth -flatten` with the latch cells of the
netlist counted (`latches`; `synth_cells` is printed too), then `tb/tb_pukar_ctrl.sv` under Icarus
(`failures`, `checks`); the script exits non-zero if a step cannot run. The plant
(`tb/pukar_plant.sv`) is behavioural, one step a reference period: ring frequency from band, VCTRL
and temperature (bank ratio 2.4, Kvco about 96 MHz/V), fcnt's count with a settable error, a
type-II loop (Icp 30 uA, R1 18 kOhm, C1 31 pF) with PRESET, realignment (beta 0.6), LK within
+-150 ps, slips at +-T, vcwin with 10 mV hysteresis, EARLY (a period without a window: the
offset against the trim, 1.6 ps a step or as set, with 1 ps rms seeded noise; a period with a
window: a seeded toss; or stuck high or low) from an offset that drifts with temperature as the
replica's does (the ring bench's extracted replica_offset, tt and fs fitted by a quadratic), and
phalign (a period of ALIGN restarts the ring at zero phase error). Its clock is clk_ref (CLKR),
and it keeps the core's timing where it decides which window opens (the design review, F16): each
step takes the controls held through the period just ended at clk_ref's rising edge, then, at
A3B's rise, t_a3b - t_clkr later, samples the RLG_EN that the core sees (the pin a clock-to-Q
t_cq after its clk_ref edge), and that sample, not the controller's intent, decides the window of
that reference edge: the realignment and whether EARLY is a toss. Defaults: t_a3b 1.31 ns (REF to
A3B's rise, with REFD at lock: REF to REFD in the loop bench at tt; the ring bench's
`refd_delay_ps` spans 1.16-1.47 ns over its 15 points), t_clkr 0.143 ns (REF to CLKR,
`bench/clkr_delay.sp` at tt 27 C; 0.109-0.196 ns over the 15 points),
t_cq 0.3 ns (the loop bench's T_CLK_Q); each is set with a plusarg (`+t_a3b_ps=N`, `+t_clkr_ps=N`,
`+t_cq_ps=N`). Cases: reset
values; start-up to lock with calibration; the search at N = 7, 8, 9 over a +-18 % process spread; counts +-1 off with the target on a band and between bands (D9); each bank
end, on the end band and out of reach; a ring that never starts and one that starts at the second
attempt; loss of lock by LK (15 periods low: none; 16: lock lost) and by slips; the lock thresholds;
a -40 -> 125 C ramp over 200 us and back (band steps, no loss of lock, no slip; LK low 76 periods in
a step, so blanking is needed: D4); blanking that ends (LK never back: loss of lock 240 periods after
the step, BLANK = 4: 64), LK chattering after a step (loss of lock after 1000 periods), a slip
inside the blanking; drift at both bank ends and with tracking off;
bad register writes at every read-only and unused address and of TRIM codes above 127, CALCFG
read back, TEND at codes 0 and 127; manual band; N changed while locked;
twelve calibration offsets (-120 to +200 ps; steps of 1.6 and 3 ps; the code within one step of
the plant's zero, or at the end beyond the range, with TEND); an acquisition that never locks (its ring 0.4 % off its band: started
at zero phase error, a ring right on the target holds LK with no pump); the enables; a phalign
that misses its end of count (the plant ignores ALIGN: lock from the ring's own phase, -16 ns);
tracking at K = 16, 256 and 2048 (a window withheld every K periods, nothing else moving, STATUS
steady); tracking off (OTEN = 0), paused by RLGEN = 0 and by a loss of lock, and resumed; the
drift of the replica's offset through a -40 -> 125 C ramp of 8 ms at the reset values (tt law,
33.9 ps) and a 125 -> -40 C ramp of 2 ms at K = 64, V = 8 (fs law, 41.1 ps), each through two
band steps (the code within two steps of the plant's zero); offsets beyond either end (the code at
the end, TEND set, and clear again once the offset is back; a TRIM write while tracking); EARLY
stuck high and low from power-up and then the other way while tracking (the code at the matching
end, TEND, the lock undisturbed).
Withheld windows are judged at the pins in every case: RLG_EN low for exactly one period, each K
periods after the one before (the first K periods after RLG_EN rose), with LOCKED, STATUS.RLG and
the pump on and no other output moving, and none with tracking off. Every vote the tracking counts
is checked against the plant's EARLY two edges earlier: it must come from a period without a
window; and the period voted must be the period whose window the plant withheld (the plant's own
step count, two steps before the vote), in each of the two drift ramps and through every case.
Each one-period dip of the RLG_EN pin (read 2 ns after the rising edge) must withhold the window of
the reference edge inside it in the plant, and no other (through every case). The trim must move
only in a search, by a write or by tracking.
ALIGN is judged at the pins in every case: two periods, right before each release of the pump
(PRESET falling, CPEN rising) out of a search or the manual band, in the final band, with PRESET
high for at least 13 periods before it and the pump off, LOCKED and RLG_EN low; none in a failed
search, a dead ring, a drift step (each step's release counted) or a re-acquisition after a loss
of lock (LK, slip, in and after a step); again after a commanded relock (N, manual band), an
acquisition time-out and EN off and on. GEAR is judged at the pins in every case: high at each
release of the pump, only with the pump on and never with PRESET, RLG_EN, PD or RST, and low in
LOCK (also with realignment disabled); the pins are read 2 ns after each rising edge, so RLG_EN's
rise half a period before GEAR falls is not seen there, as intended: the first window it lets open
is that of the edge at which GEAR falls.
Run (`signoff sim signoff/pukar.toml logic` and `SIGNOFF_DIR=/tmp/rlgen-logic bash tb/run_logic.sh`,
2026-12-22, RLG_EN on the falling edge and the plant's window from the core's delays, F16):
failures 0, checks 490, lint_warnings 0, latches 0, 1976 generic cells; 14.3 ms simulated (714747
periods), 25 s on one core. Search: codes within 0.50 step of the plant's zero at the nine in-range
offsets. Tracking: the code at most 1.44 steps from the zero in the tt ramp (101 steps, 1638
windows withheld, 2 band steps) and 1.39 in the fs ramp (206 steps, 1871 windows), 1.12 and 1.32
in the holds. The same at the ends of the plant's delays (t_a3b 1.16 and 1.47 ns with t_clkr 0.109
and 0.196 ns; t_cq 8 ns): failures 0 of 490 in each. On the RTL before F16's fix, the same bench:
15 failures (every tracking vote for another period than the one withheld;
`docs/notes/controller-rlg-en-falling-edge.md`).
Earlier run (`SIGNOFF_DIR=/tmp/ctrl-logic bash tb/run_logic.sh`, 2026-12-22, the 7-bit trim with
tracking, RLG_EN on the rising edge and the plant sampling it there): failures 0, checks 486, lint_warnings 0, latches 0, 1983 generic cells; 14.3 ms
simulated (714748 periods), 28 s on one core. Search: codes within 0.50 step of the plant's zero at
the nine in-range offsets. Tracking: the code at most 1.35 steps from the zero in the tt ramp (97
steps, 1638 windows withheld, 2 band steps) and 1.53 in the fs ramp (207 steps, 1871 windows), 0.88
and 1.32 in the 20000-period holds that follow.
Earlier run (`bash tb/run_logic.sh`, 2026-12-20, with GEAR and the two-period ALIGN): failures 0, checks
345, lint_warnings 0, latches 0, 1481 generic cells (the CI run's figures are in the README). Before
GEAR (`signoff sim signoff/pukar.toml logic --corner tt`, the same day): failures 0, checks 343,
1462 cells after loss of lock was gathered into one branch of the sequencer. The same bench built with Verilator 5
(`verilator --binary --timing -Wno-fatal --top-module tb_pukar_ctrl tb/pukar_plant.sv
tb/tb_pukar_ctrl.sv rtl/*.sv`, not part of the script; its twelve warnings are width warnings in
the bench, none in rtl/) printed the same: failures 0, checks 343, two band steps in the ramp with
LK low for 76 periods.
