# rlg_core: the drawn layout

`layout/rlg_core.tcl` (Magic, the kit's generators `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`,
`rppd`) draws rlg_core; `make layout` runs it and adds EXTBlock over the resistors
(`layout/extblock.py`). `signoff/rlg_core.toml` checks it: DRC (the kit's KLayout deck, main and
extra rules), LVS (Magic and netgen against `ip/rlg_core.spice`), extraction (capacitance only).
Picture: `docs/plots/layout_rlg_core.png` (`layout/plot_layout.py`).

## Floorplan

![rlg_core](../plots/layout_rlg_core.png)

- **Ring column** (left), rows bottom to top: S1 S2 S3 S4 (supply vr), the switch row (rlgsw's
  transmission gates, the reset NMOS on na1 and na4, WIN's inverter), J (rlg_stg4 and rlg_bankj,
  two rows high), R1 R0 R00 R000 (supply vrr), the refbuf inverters. Every row is
  `[bank] [tap] gap [stage] gap [tap] [bank]`: the a-nodes on the left, their complements
  mirrored on the right. Each stage's output leaves on Metal2 at its edge; in each gap four
  Metal3 lines carry the nodes between rows. The crossed pairs (a4 -> a1b, a4b -> a1, and the
  replica's r000/r00 crossings) cross on Metal4 over the stage, mirror-drawn, so that each node of
  a pair has the same length of wire. rlg_stg4 is two tiers of the ring stage's columns (so the
  gaps sit next to the ring stages); J's nodes run beside stage 4 with its orientation.
- **Bank bits**: Metal3 lines through each bank column (the bank cells abut), Metal4 buses under
  row 0 to the pins B0..B4.
- **Supplies** (the ring's current, up to about 2 mA, on wide metal): vr and vrr on 2 um Metal3
  straps over the stages (rows of vias on every stage's S rail); XMPO's drains on a 1.6 um Metal2
  track with Metal3 and Metal4 bands over it, up to the vr strap on a 2.4 um Metal4 bus; XMPO's
  sources on a 2 um Metal2/Metal3 band over its rail, where the VDD pin is; VDD to the taps on
  1 um Metal3 over the tap columns; VSS on every row's Metal1 rail, joined by 1.3 um Metal1 at the
  column's outer edges and by the bottom plates (Metal5) of XCVR and of XCRR's sixteenth cap,
  tabbed down to the rows' rails on both sides. The widths assume about 1 mA/um; the kit's
  current-density table was not read (its process specification is a PDF that no tool here opens).
- **Guard ring** (substrate ties on VSS) round the bias part: vti, the vrr follower, the
  power-down devices and the resistors.
- **Bias part** (right, under XCRR): vti (XMIB ... XMPO), the vrr follower and the power-down
  devices in rows of devices with their own Metal2 channels and a Metal3 line for each net; XMPO
  (64 fingers) in a row of its own; the follower's PMOS XMLS (well vr) and XMF1 (well vrr) in
  rows of their own wells; the three rppd upright at the right.
- **MIM**: XCRR (vrr, 16 caps of 28.25 um) over the bias part (15) and over the column's middle
  (1); XCVR (vr, 3 caps of 20.78 um) and XCS over the column's middle. The ring stages sit under
  MIM bottom plates that are VSS.

Area 32,395 um2 (207.9 x 155.8 um; 32,146 before CLKR's inverter, `docs/notes/rlg_core-clkr.md`), against the issue's 0.03 mm2: see "Unmet" below.

## Ring-node wiring (extraction of the committed layout)

`signoff extract signoff/rlg_core.toml rlg_core` (build/extracted/rlg_core.spice). Magic's extracted capacitance of each node, all its coupling capacitors summed (wires, the
devices' overlaps; the junctions are in the devices' ad/as), fF:

| na1 | na1b | na2 | na2b | na3 | na3b | na4 | na4b | ji | jib |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 40.6 | 37.7 | 20.5 | 20.5 | 20.8 | 20.7 | 33.4 | 25.1 | 42.9 | 42.4 |

| r000 | r000b | r00 | r00b | r0 | r0b | r1 | r1b | vr | vrr |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 18.5 | 17.5 | 23.9 | 23.8 | 21.0 | 21.9 | 25.2 | 25.5 | 155.5 | 217.6 |

The schematic carried 20 fF on each ring and replica node and 40 fF on ji and jib (XCW, the
design review, D10); XCW is gone from the schematic now. na1, na1b and na4 carry more: na1 and
na1b reach the switch row (rlgsw and the reset NMOS) on a line four rows long, na4 its reset
NMOS there, and the transmission gates' interleaved source and drain strips couple ji to na1
(9.3 fF) and jib to na1b (11.0 fF).

## The ring bench on the extracted netlist

`signoff sim signoff/pukar.toml ring --corner tt --at temp=27`, one point, bias cell on its
schematic; first on the schematic with its wiring allowance (XCW), then on the extracted netlist of
the layout as committed before the wide supply metal and the guard ring were added (XCW removed
from the schematic). Those two changes left every ring and replica node's capacitance as it was
except na1 (+0.2 fF) and na1b (+0.6 fF), and added 39 fF to vr; the bench was not run again:

| figure | schematic with XCW | extracted layout |
|---|---|---|
| fmin_mhz (row ring_fmin, at most 340) | 251.76 | 256.48 |
| fmax_mhz (row ring_fmax, at least 460) | 675.39 | 693.97 |
| overlap_min_pct (row band_overlap, at least 3) | 8.60 | 8.74 |
| step_max_pct (row band_step, at most 5) | 3.45 | 3.55 |
| realign_beta (0.6-0.9) | 0.819 | 0.774 |
| offset_ps (row replica_offset, +-40) | +0.11 | -9.01 |
| drift_pct (row ring_drift, 6-12) | 8.13 | 8.32 |
| f400_band, f400_mhz, kvco_mhz_v | | 14, 402.13, 133.8 |
| power_mw, vr_v | | 1.31, 0.877 |
| vrr_offset_mv, vrr_droop_mv, refi_lag_ps | | 11.2, 81.2, 194.7 |
| CPU-minutes | 7.6 | 18.7 |

The drawn wiring stands in for the allowance within a few per cent at tt: the ring runs 2-3 %
faster, beta falls 0.045 and the replica offset moves 9 ps. The extracted netlist (1,470
capacitors) takes about 2.5 times the schematic's simulation time. An earlier draw of the layout
(41,358 um2, the same ring-node loads within 1 fF but ji 3.6 fF lighter) gave 255.61 / 689.13 MHz,
8.77 %, 3.53 %, beta 0.774, offset -15.8 ps, drift 8.32 % (17.6 CPU-minutes).

`signoff run signoff/rlg_core.toml -j 1` on the committed layout (3.3 minutes): DRC, LVS and
extraction pass; row `runs` 383.3 MHz at tt, 307.2 at ss_hot, 474.9 at ff_cold (the drawn ring
starts from RST and runs at the mid band); row `area` fails (below).

## DRC and LVS problems met, and their fixes

- **Duplicated devices** (Magic: "Can't place a cell on an exact copy of itself"): a rerun loaded
  the cells saved by the last run and `erase *` keeps instances. The script now clears
  `build/mag` first.
- **Magic DRC while drawing** (each fixed before the KLayout deck saw it): n-tap too near the
  well's edge (NW.e, tap inset 0.3 um); a gate column's Metal1 0.14 um from a strip's end (M1.b,
  columns end on the gate bars); Metal2/3/4 via pads under the minimum area (M2.d-M4.d, pads 0.4
  um); Metal5 notches at the caps' tabs (M5.b, tab as tall as its pad); TopMetal1 1.4 um from a
  cap's top plate in rlg_bankj (TM1.b, the N strip moved to 1.65 um); pFET 0.3 um from an n-tap
  in rlg_tapr (pSD.i, its 4 um PMOS in two fingers); Metal4 of a bus over a bank's tab pads (M4.b,
  buses across a bank column only 6.4-11.6 um above a row's base, where the banks have no Metal4).
- **MIM sizes**: the generator draws at most 30 um a side and the deck allows 5625 um2 for one MIM
  (MIM.g, extra rules). XCRR (113 x 113 um) and XCVR (36 x 36 um) are drawn as 16 caps of 28.25
  um and 3 caps of 20.78 um, the same area, and the schematic says so (`m=16`, `m=3`).
- **LVS, VDD split in two**: the VDD rails of the switch row and the refbuf row reached the left
  VDD strap but stopped short of the right one, where the VDD pin is: the left strap, its taps
  and those two rows were a net of their own.
- **LVS, rows joined only through the substrate**: each row's VSS rail was its own net until the
  Metal1 straps at the column's outer edges joined them.
- **LVS, vrr shorted to VSS**: vrr's island under TopVia1 sat on the Metal5 bridge that joins the
  XCRR bottom plates (VSS); the bridges now run 5.5-10.5 um under the caps' centres.
- **LVS, VDD shorted to VSS**: a VSS via stack (the sixteenth XCRR cap's bottom plate) overlapped
  the left VDD strap by 0.02 um once the gaps moved in; moved 0.8 um out.
- **LVS, XMPO's well and XRC's VSS end floating**: Metal1 extensions that stopped short of the
  rails after XMPO got a row of its own.
- **EXTBlock**: Magic writes rppd without EXTBlock (111/0); `layout/extblock.py` adds it over each
  resistor's pSD (the pSD that touches SalBlock, as the kit's rppd PCell draws it).

## Unmet

- **Area** 32,395 um2 against 30,000 (row `area` of `signoff/rlg_core.toml`). The MIMs need
  about 18,000 um2 of cap area (XCRR alone 12,769 um2, cut into 16 by MIM.g); the 16 banks use
  their rows poorly (5 small caps, each with 0.6 um of Metal5 round it and 1.15 um gaps for the
  bottom-plate tabs). First drawn at 41,358 um2 (rlg_bankj in one row set the column's width, XCRR
  as 4 x 4 beside it); rlg_bankj in two rows, XCRR as 3 x 5 plus one over the column and
  rlg_stg4 in two tiers gave 31,987; the guard ring 159 more. Still open: stacking the banks' bit-2 and bit-0 caps (about
  1,200 um2), rows 11.6 um high (about 450 um2).
