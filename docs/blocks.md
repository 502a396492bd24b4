# PUKAR blocks: cells, ports and conventions

Each leaf is one hand-written SPICE subcircuit in `ip/CELL.spice`, with the cell's name as the
subcircuit's name and the ports in the order below. `ip/pukar_core.spice` wires them; it is not a
signoff cell. Plan: the PUKAR architecture, sections "Loop" and "Blocks and ports".

## Conventions
- Supplies: every cell ends its port list with `VDD VSS`. One 1.2 V supply (1.14 to 1.26 V).
- Logic levels: full swing, 0 V and VDD. Buses are written bit by bit, most significant first
  (`B4 B3 B2 B1 B0`).
- Devices: analog devices are `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim` only; kit
  standard cells (`sg13g2_*`) only in logic blocks (pfd, divider, wingen, lksense, fcnt).
  No behavioural sources, switches or XSPICE in `ip/`.
- Bias: each `IB*` port carries 10 uA from the bias cell into the consumer, which sinks it in a
  diode-connected `sg13_lv_nmos` to VSS (the consumer mirrors it as it needs).
- Reference voltages from the bias cell: VCLO = 0.35 VDD, VCMID = 0.50 VDD, VCHI = 0.65 VDD
  (a high-impedance divider; consumers load them only with gates).
- Frequency plan: fref = 50 MHz (T = 20 ns), N = 7, 8, 9, f0 = 350, 400, 450 MHz.
- Band code 0 is the highest frequency; code 31 the lowest.

## Ring timing (pseudo-differential, four inverting stages, crossed at a4 to a1)
With the stage delay tau (312.5 ps at 400 MHz, period 8 tau) and a1 rising at 0:
a2 rises at -3 tau, a3b at -2 tau, a4 at -1 tau, a1 at 0, a2b at +1 tau, a3 at +2 tau, a4b at +3 tau.
The divider and the PFD take the ring's own edge a3b, two stages ahead of the realigned node a1
(review D1); the reference reaches a1 through a replica of those two stages, so that at lock the
injected edge and the ring's a1 edge coincide.

## Cells
| cell | ports | function |
|---|---|---|
| rlg_core | REF VCTRL WIN B4 B3 B2 B1 B0 IB RST PD A1 A1B A2 A2B A3B A4 REFD REFI CLKR VDD VSS | ring, band bank, vti, replica, injector, rlgsw, refbuf; REFD buffered reference (to the PFD and lksense only), REFI the injected edge (logic copy), CLKR the controller's clock clk_ref from its own inverter (review F11); taps buffered to full swing; RST high holds a1 low and a1b high, PD high turns the whole vti off (review F1) |
| pfd | REF FB UP UPB DN DNB VDD VSS | two kit flip-flops with a delayed reset; a dummy inverter on REF so that REFD carries A3B's load (review F11) |
| cp | UP UPB DN DNB EN GEAR VCTRL IB VDD VSS | 30 uA pump, op-amp up/down matching; EN low turns the pump off only with GEAR low (the gear's sources mirror PG, regulated with EN low too, and its switches follow GEAR and UP/DN alone), so GEAR must be low whenever EN is low; GEAR high adds a second pump of 8 x Icp (240 uA, own short-L mirrors, drain-switched by UP/DN gated with GEAR) for acquisition |
| lpf | VCTRL PRESET GEAR VCSET VDD VSS | R1 in series with C1, and C2, from VCTRL to VSS; PRESET high ties VCTRL to VCSET; GEAR high puts R1/2 in parallel with R1 (R1/3) through a transmission gate |
| divider | CLK NSEL1 NSEL0 EOC DIVRT VDD VSS | three extended-range 2/3 cells; N = 7 + NSEL (0, 1, 2); EOC high for one ring period; DIVRT retimed by CLK |
| wingen | A3B EOC REFI RLG_EN WIN VDD VSS | flip-flop clocked by A3B (two stages ahead of a1) samples EOC and RLG_EN together, reset by REFI, which also pulls WIN low directly (review F6); a window in progress finishes when RLG_EN falls |
| lksense | UP DN REFD LK SLIP_UP SLIP_DN VDD VSS | LK high while the PFD error stays within +-150 ps; slip flags |
| fcnt | CLK GATE C7 C6 C5 C4 C3 C2 C1 C0 VDD VSS | ripple count of CLK/2 while GATE is high; cleared by an internal pulse on GATE's rising edge; while GATE is low the count holds (static, at least 1 us), read one reference period after GATE falls |
| vcwin | VCTRL VCLO VCHI IB VC_HI VC_LO VDD VSS | VC_HI = VCTRL above VCHI, VC_LO = VCTRL below VCLO, each with at least 10 mV hysteresis |
| dcc | A2 A2B EN IB SENSE DCO VDD VSS | threshold-moved buffer, RC integrator of SENSE (the pin CLK_ADC), error amplifier (degenerated input pair, Miller integrator with a PI zero) so that the loop settles from slow, cold and low supply to fast, hot and high supply (bench dcc_settle, issue 31); holds its state while EN is low (review F7) |
| outbuf | DCO CLK_ADC VDD VSS | output buffer into the ADC's 0.5 pF |
| bias | PD IB1 IB2 IB3 IB4 IB5 VCLO VCMID VCHI VDD VSS | constant-gm with start-up; PD high powers down; IB1 ring, IB2 pump, IB3 corrector, IB4 window comparators, IB5 vcbuf |
| vcbuf | VCMID PRESET IB VCSET VDD VSS | unity-gain buffer of VC_MID driving VCSET, and through the lpf's PRESET gates C1 and C2, while PRESET is high (review F3); PRESET low: no current from VDD or IB, VCSET high-impedance; stable only with the lpf's gates as its load (both follow PRESET) |
| phalign | ALIGN EOC REF RSTC RST VDD VSS | phase-aligned start: ALIGN high for two reference periods; the first EOC edge after it rises stops the ring (RST), and the next reference edge (REF through 530 ps of kit delay cells) restarts it, before the release; once for each ALIGN pulse; ALIGN low clears the stop; RST = RSTC otherwise (kit cells) |
