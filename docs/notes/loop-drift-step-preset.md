# The drift band step: a preset that lost lock on cooling

## Fault

Cooling through the range raised loss of lock at ff. The fit bench's loop with the controller
(d_cosim, CALCFG 0x30) ran the ramp only from -40 to 125 C; drift tracking then always stepped the
band faster (VC_HI). Run 125 to -40 C, it steps slower (VC_LO), and at ff_cold both N = 8 and N = 9
flagged loss of lock.

`signoff sim signoff/pukar.toml fit --corner ff_cold` on cd852f5 (the bench in both directions, the
controller of 567f0ad), 2026-12-24:

| ramp | N | band step | ramp_lol_flags | ramp_slip_flags | LK low, longest | VCTRL | settle |
|---|---|---|---|---|---|---|---|
| heating | 7 | 31 to 29 | 0 | 0 | 35 periods | 0.630-1.216 V | 0.72 us |
| heating | 8 | 24 to 22 | 0 | 0 | 34 | 0.630-1.215 V | 0.70 us |
| heating | 9 | 18 to 17 | 0 | 0 | 33 | 0.618-1.215 V | 0.68 us |
| cooling | 7 | none | 0 | 0 | 0 | 0.444-0.663 V | - |
| cooling | 8 | 20 to 21 at 202.83 us | 1 | 1 (SLIP_DN) | 35 | 0.044-0.630 V | 0.72 us |
| cooling | 9 | 15 to 16 at 204.61 us | 1 | 1 (SLIP_DN) | 34 | 0.044-0.630 V | 0.72 us |

(That run printed the cooling ramp's band steps and settle under the heating rows' names; 56301a3
gave them their own, ramp_cool_band_steps and ramp_cool_settle_us, since a ramp that starts from a
band searched at 125 C need not step at every N.)

## Cause

The controller stepped the band with VCTRL preset to VC_MID through vcbuf (PRESET high, pump off,
12 periods, realignment off). That preset leaves the ring off frequency by the window's half less
the band step: f moves by g (VC_MID - VC_LO) / I at the new band's VC_MID and by the band step the
other way. The fit's law at ff_cold (I0 1494.5 uA, g 486.7 uA/V, C0 1999.7 fF, Cu 79.15 fF) makes
the half window (0.15 VDD, 0.19 V at 1.26 V) worth about 6.6 % at 27 C and the step near 400 MHz
(band 20: Cu / (C0 + 20 Cu)) about 2.2 %, so the preset left the ring about 4-5 % fast, open-loop, for 12 periods: about 1 ns of PFD error a period, past
half a reference period in the tenth. lksense raised SLIP_DN and the controller takes any slip as
loss of lock. Heating did the same the other way (the ring slow after the preset), which needs a
whole period for SLIP_UP: it passed, but with LK low for 33-35 periods and the pump, released in
its gear, driving VCTRL to the rail (1.215 V) before the loop came back.

## Fix

The band step is taken with the loop closed (`rtl/ctrl_seq.sv`, 29b6715): STEP_OFF (RLG_EN low
for one period, blanking starts), then on one edge the band moves by one and the pump takes its
acquisition gear (STEP_WAIT); PRESET stays low and the pump stays on. The ring's frequency then
moves by the band step alone (at most 5 %, the specification's bank), and the pump pulls VCTRL
from the window's edge to where the new band needs it. The logic bench checks that no band step
raises PRESET or turns the pump off (490 checks, none failed).

`signoff sim signoff/pukar.toml fit --corner C` on 1c1195e (the fix), 2026-12-24; at ff_cold and
ss_hot the run began on 29b6715, which printed the cooling ramp's band steps and settle under the
heating names (the same decks and figures):

| corner | ramp | ramp_lol_flags | ramp_slips | band steps | settle (most) | LK low, longest | VCTRL |
|---|---|---|---|---|---|---|---|
| ff_cold | heating, N = 7, 8, 9 | 0 | 0 | 2, 2, 1 | 0.30-0.32 us | 15-16 periods | 0.618-0.838 V |
| ff_cold | cooling, N = 7, 8, 9 | 0 | 0 | 0, 1, 1 | 0.30 us | 0-14 | 0.421-0.663 V |
| ss_hot | heating | 0 | 0 | 2, 1, 2 | 0.54-0.58 us | 23-26 | 0.526-0.764 V |
| ss_hot | cooling | 0 | 0 | 1, 1, 1 | 0.52-0.58 us | 20-23 | 0.379-0.621 V |
| tt | heating | 0 | 0 | 1, 2, 2 | 0.42-0.46 us | 18-20 | 0.590-0.801 V |
| tt | cooling | 0 | 0 | 1, 1, 1 | 0.38-0.42 us | 16-18 | 0.401-0.621 V |
| sf | heating | 0 | 0 | 2, 2, 2 | 0.42-0.44 us | 18-20 | 0.592-0.801 V |
| sf | cooling | 0 | 0 | 1, 1, 1 | 0.40-0.42 us | 16-17 | 0.399-0.621 V |
| fs | heating | 0 | 0 | 1, 1, 1 | 0.42-0.44 us | 18-20 | 0.569-0.801 V |
| fs | cooling | 0 | 0 | 1, 0, 0 | 0.38 us | 0-16 | 0.402-0.631 V |

The power-up and band-fail cases hold (powerup_ok and bandfail_ok 1 at all five corners). The
bench's ramp part now costs 9.6-11.2 CPU-minutes a corner (ramp_cpu_min, eight runs and the
builds); the three cooling runs are 4.5 CPU-minutes of it at tt (1.34-1.58 each).
