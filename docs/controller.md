# PUKAR controller

SystemVerilog under `rtl/`, one module a file, synthesisable; clock `clk_ref` (the buffered 50 MHz
reference from pukar_core's CLKR, one step a reference period), asynchronous active-low reset `rst_n`. Plan: the PUKAR
architecture, "Blocks and ports" (Controller) and "Loop"; the specification, use case 2; the design
review, D4 and D9. Bench: `tb/` (`make logic`, or signoff's command bench `logic`).

| module | what |
|---|---|
| `pukar_ctrl` | top: input flops and synchronisers, output flops |
| `ctrl_regs` | register block (map below) |
| `ctrl_seq` | the sequence: start-up, search, acquisition, calibration, lock, loss of lock, drift |
| `ctrl_fcount` | one count through fcnt (GATE, read one period after GATE falls) |
| `ctrl_bsearch` | band search |
| `ctrl_lockdet` | LK streaks (lock and loss counts) |
| `ctrl_ofscal` | offset calibration search (EARLY to TRIM) |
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
| EARLY | in | ofscal (not built) | two flops |
| PD, RST | out | bias, rlg_core (RST through phalign's RSTC) | power-down; ring reset (a1 low, a1b high) |
| BAND[4:0] | out | B4..B0 | band code, 0 the highest frequency |
| PRESET | out | lpf, vcbuf | VCTRL tied to VCSET (VC_MID) |
| CPEN | out | cp EN | pump on |
| ALIGN | out | phalign ALIGN | high for two reference periods just before the pump is released after a band search or the manual band (sequence, step 3); phalign then stops the ring at its first end of count and restarts it at the next reference edge |
| GEAR | out | cp, lpf GEAR | the acquisition gear: the pump's second source (9 x Icp in all) and R1/3, from each release of the pump (acquisition, a drift step's wait) until lock |
| RLG_EN | out | wingen | realignment on |
| GATE | out | fcnt | count gate |
| OEN | out | dcc | output clock enable |
| NSEL[1:0] | out | divider | N = 7 + NSEL |
| TRIM[4:0] | out | ofscal (not built) | PFD reference-path delay trim, code 16 at the centre |
| LOCKED | out | | STATUS.LOCKED, for the ADC side |

Every output but GATE comes from a flop (no decode glitch on an analog pin); GATE comes from
`ctrl_fcount`'s own flop. ALIGN is `ctrl_seq`'s state ALIGN decoded and flopped like PRESET and
CPEN, so ALIGN and PRESET fall and CPEN and GEAR rise on one clk_ref edge; GEAR falls on the edge
on which RLG_EN rises (or calibration starts). Top parameters (defaults):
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
4. **Offset calibration** (`ctrl_ofscal`; review D3), once after each search if TRIM.CALEN, with
   realignment off and the loop locked: a 5-step successive approximation on EARLY, each trial
   code held 32 periods for the loop to move, then 16 EARLY samples and a strict majority (EARLY
   high: the ring's edge first, so more delay, a higher code). It ends at the highest code still
   voting early, within one step (2.5 ps) of the crossing. Chosen over a bang-bang walk: five
   trials instead of up to sixteen, and the majority vote averages the flop's jitter-driven tosses
   near zero error. 5 x 48 = 240 periods (4.8 us).
5. **Lock.** RLG_EN on (CTRL.RLGEN), OEN on (CTRL.OE), STATUS.LOCKED. OEN, once on, stays on
   through losses of lock and relocks (the corrector holds its state) until EN falls.
6. **Loss of lock.** A slip (either flag), or LK low for the loss count (LOCKCFG.LOSN, 16): STATUS.LOL
   (sticky), RLG_EN off, back to acquisition in the same band, with no ALIGN (the ring is near
   lock, the pump stays on).
7. **Drift tracking** (CTRL.TRKEN; review D4). VC_HI or VC_LO for 8 periods: RLG_EN off for one
   period, then band -1 (VC_HI: one band faster) or +1 with PRESET high and the pump off for 12
   periods (VCTRL pre-stepped to VC_MID through vcbuf), then the pump on in its gear with no ALIGN (the ring's
   phase carries on through a step); LK high for the lock count
   puts RLG_EN on again (no such streak within 1000 periods: loss of lock). From the step's start
   LK-based loss of lock is blanked for LOCKCFG.BLANK x 16 periods (4.8 us at reset, at most 240
   periods, so never over 5 us); a slip is loss of lock at any time. At band 0 (VC_HI) or 31 (VC_LO) no step is taken: STATUS.DRIFTEND, the loop stays locked.
8. **Commanded relock.** Writing a new NSEL or MAN, or BAND while MAN is set: RLG_EN off at once,
   PRESET for 12 periods, then a new search (or the manual band) and the aligned start (step 3);
   no loss-of-lock flag.
9. **EN low**: PD and RST high, everything off; EN high again starts from step 1 and clears the
   sticky flags, STEPS and the calibration.

## Register map (`ctrl_regs`)

8-bit registers at PADDR 0 to 5; 6 to 15 are unused. A write takes effect in the access phase
(PSEL, PENABLE and PWRITE high). A write to a read-only or unused address, or a CTRL write with
NSEL = 3, changes nothing and sets STATUS.ERR. Bits marked "-" read 0 and ignore writes.

| addr | name | access | reset |
|---|---|---|---|
| 0 | CTRL | RW | 0x4F |
| 1 | BAND | RW (write: manual band; read: band in use) | 0x10 |
| 2 | STATUS | RO | 0x00 |
| 3 | LOCKCFG | RW | 0xFA |
| 4 | STEPS | RO | 0x00 |
| 5 | TRIM | RW (write: load the code; read: code in use) | 0x30 |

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
| 6 | RLG | 0 | RLG_EN is on |
| 7 | ERR | 0 | sticky: a write to a read-only or unused address, or NSEL = 3 |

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
| 4:0 | TRIM | 16 | write: load the trim code (ignored during a calibration); read: the code in use |
| 5 | CALEN | 1 | run the offset calibration after each band search's first lock |
| 7:6 | - | 0 | |

## The logic bench

`tb/run_logic.sh` (signoff command bench `logic`; `make logic`): Verilator `--lint-only -Wall` on
`rtl/` (figure `lint_warnings`), Yosys `read_slang` and `synth -flatten` with the latch cells of the
netlist counted (`latches`; `synth_cells` is printed too), then `tb/tb_pukar_ctrl.sv` under Icarus
(`failures`, `checks`); the script exits non-zero if a step cannot run. The plant
(`tb/pukar_plant.sv`) is behavioural, one step a reference period: ring frequency from band, VCTRL
and temperature (bank ratio 2.4, Kvco about 96 MHz/V), fcnt's count with a settable error, a
type-II loop (Icp 30 uA, R1 18 kOhm, C1 31 pF) with PRESET, realignment (beta 0.6), LK within
+-150 ps, slips at +-T, vcwin with 10 mV hysteresis, EARLY from a set offset and the trim with
seeded noise, and phalign (a period of ALIGN restarts the ring at zero phase error). Cases: reset
values; start-up to lock with calibration; the search at N = 7, 8, 9 over a +-18 % process spread; counts +-1 off with the target on a band and between bands (D9); each bank
end, on the end band and out of reach; a ring that never starts and one that starts at the second
attempt; loss of lock by LK (15 periods low: none; 16: lock lost) and by slips; the lock thresholds;
a -40 -> 125 C ramp over 200 us and back (band steps, no loss of lock, no slip; LK low 76 periods in
a step, so blanking is needed: D4); blanking that ends (LK never back: loss of lock 240 periods after
the step, BLANK = 4: 64), LK chattering after a step (loss of lock after 1000 periods), a slip
inside the blanking; drift at both bank ends and with tracking off;
bad register writes at every read-only and unused address; manual band; N changed while locked;
six calibration offsets; an acquisition that never locks (its ring 0.4 % off its band: started
at zero phase error, a ring right on the target holds LK with no pump); the enables; a phalign
that misses its end of count (the plant ignores ALIGN: lock from the ring's own phase, -16 ns).
ALIGN is judged at the pins in every case: two periods, right before each release of the pump
(PRESET falling, CPEN rising) out of a search or the manual band, in the final band, with PRESET
high for at least 13 periods before it and the pump off, LOCKED and RLG_EN low; none in a failed
search, a dead ring, a drift step (each step's release counted) or a re-acquisition after a loss
of lock (LK, slip, in and after a step); again after a commanded relock (N, manual band), an
acquisition time-out and EN off and on. GEAR is judged at the pins in every case: high at each
release of the pump, only with the pump on and never with PRESET, RLG_EN, PD or RST, and low in
LOCK (also with realignment disabled).
Run (`bash tb/run_logic.sh`, 2026-12-20, with GEAR and the two-period ALIGN): failures 0, checks
345, lint_warnings 0, latches 0, 1481 generic cells (the CI run's figures are in the README). Before
GEAR (`signoff sim signoff/pukar.toml logic --corner tt`, the same day): failures 0, checks 343,
1462 cells after loss of lock was gathered into one branch of the sequencer. The same bench built with Verilator 5
(`verilator --binary --timing -Wno-fatal --top-module tb_pukar_ctrl tb/pukar_plant.sv
tb/tb_pukar_ctrl.sv rtl/*.sv`, not part of the script; its twelve warnings are width warnings in
the bench, none in rtl/) printed the same: failures 0, checks 343, two band steps in the ramp with
LK low for 76 periods.
