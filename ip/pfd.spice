* pfd: phase-frequency detector of two flip-flops with a delayed reset
* REF: the rlg_core's REFD. FB: the divider's DIVRT (retime flop: buf_2, then the kit's dfrbpq_1
* netlist at four times its width, clocked by A3B). UP/UPB and DN/DNB drive the pump's steering
* switches (cp) and lksense.
*
* Ref flop: the reference first passes a flop built like the divider's retime flop (buf_2, then
* the same x4 flop with D high), so that both PFD clocks arrive through the same clock-to-q and the
* loop aligns REFD with A3B. It resets itself through a delay cell: a pulse long enough that both
* PFD flops reset with CLK high (docs/notes/pfd-ref-pulse-race.md). FB carries an equal dummy input.
*
* Reset: NAND of the two flop outputs straight into RESET_B; the flop's own reset-to-q is the
* delay (no dead zone: the pfdcp bench's treset_ps).
*
* Mismatch (design review F20, docs/notes/pfdcp-three-sigma.md): with the kit's cells, the two flops
* and the reset NAND made 14.3 ps rms of the static phase error at ss, 1.14 V, 27 C, the ref and
* retime flops' paths 5.8 and 6.5 ps, the switch drivers 2.8 ps (the pump's devices 6.5): their
* 0.42-1.12 um x 0.13 um devices carry 6-17 mV of threshold mismatch each. So the flops, the NAND
* and the drivers here are the kit's own transistor netlists (sg13g2_dfrbp_1, dfrbpq_1, nand2_1,
* inv_1) with every device at m = 4: each device's mismatch halves, and every node's capacitance
* and drive scale together, so the inner delays stay the kit cell's. The input buffers stay buf_2, so
* REF's and A3B's loads are unchanged (review F11); each now drives a clock pin four times the kit's,
* on both paths alike.
*
* Switch drive: each pump opens its off-path switch first and closes it last, through the same
* kinds of edges (docs/notes/pfd-switch-order.md):
*   UP = inv(inv(Q_up)), UPB = inv(UP)   (PMOS switches: off path gate UP, output gate UPB)
*   DNB = inv(Q_dn),     DN = inv(DNB)   (NMOS switches: off path gate DNB, output gate DN)
* so both pump windows are the flop's Q pulse plus one inverter rise; both Q pins carry the same
* load (an x4 inverter and the x4 NAND).
.subckt pfd REF FB UP UPB DN DNB VDD VSS
XBR refb REF VDD VSS sg13g2_buf_2 $ same input buffer as the retime flop's
XFR refq refb VDD rrb VDD VSS pfd_dfrbpq_x4 $ ref flop, D high: the divider's retime flop (x4), so clk-to-q matches
XDL r1 refq VDD VSS sg13g2_dlygate4sd3_1 $ self-reset delay: the pulse outlasts the PFD's reset
XI1 rrb r1 VDD VSS sg13g2_inv_1 $ RESET_B = not (delayed refq)
XIF fbl FB VDD VSS sg13g2_dlygate4sd1_1 $ dummy load on FB: the same input stage as XDL's on refq
XFU upq upn refq VDD rst VDD VSS pfd_dfrbp_x4 $ up flop, D high; x4: 14.3 ps rms (flops and NAND) at m = 1
XIU1 u1 upq VDD VSS pfd_inv_x4 $ x4 drivers: 2.8 ps rms at m = 1
XIU2 UP u1 VDD VSS pfd_inv_x4 $ UP: off-path switch, first
XIU3 UPB UP VDD VSS pfd_inv_x4 $ UPB: output switch, one stage later
XFD dnq dnn FB VDD rst VDD VSS pfd_dfrbp_x4 $ down flop, D high
XID1 DNB dnq VDD VSS pfd_inv_x4 $ DNB: off-path switch, first
XID2 DN DNB VDD VSS pfd_inv_x4 $ DN: output switch, one stage later
XNR rst upq dnq VDD VSS pfd_nand2_x4 $ reset when both are high; x4 as the flops
* REF's dummy load (review F11): REF (REFD) and A3B must draw equal charge, so that a load does
* not move the lock point against the realignment point. A3B's loads (the divider at N = 8 and
* wingen) draw 17.66 fF x VDD an edge at tt, 27 C; REF's (this cell and lksense) 11.94 fF. An
* inverter of 1.26 / 1.91 um, two fingers each, makes up the 5.72 fF (REF's loads with it:
* 17.66 fF; a deck of the blocks with ideal 40 ps edges, docs/notes/rlg_core-clkr.md). Its
* output drives nothing.
XMDN refdm REF VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=2
XMDP refdm REF VDD VDD sg13_lv_pmos w=1.91u l=0.13u ng=2
.ends

* The kit's cells at four times their width: each transistor of the kit's netlist (its W, L, fingers)
* with m = 4, and nothing else changed (the kit's area and perimeter formulas, as for as = 0).
.subckt pfd_dfrbp_x4 Q Q_N CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN10 net5 clkneg net12 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN12 net2 net5 net11 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN13 net11 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN14 Q_N net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN4 Db clkneg net6 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN5 net6 clkpos net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN6 net9 net4 net8 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN7 net8 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN9 net4 clkpos net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN16 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN15 net1 net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XP11 net5 clkpos net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP12 net2 net5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP13 net2 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP14 Q_N net5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP4 Db clkpos net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP0 Db RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP5 net7 net4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP6 net6 clkneg net7 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP7 net6 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=4
XP9 net4 clkneg net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=4
XP16 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP10 net3 net2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP15 net1 net5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
.ends pfd_dfrbp_x4

.subckt pfd_dfrbpq_x4 Q CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN10 net5 clkneg net12 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN12 net2 net5 net11 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN13 net11 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN4 Db clkneg net6 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN5 net6 clkpos net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN6 net9 net4 net8 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN7 net8 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=4
XN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN9 net4 clkpos net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN15 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN14 net1 net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XP11 net5 clkpos net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP12 net2 net5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP13 net2 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP4 Db clkpos net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP0 Db RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP5 net7 net4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP6 net6 clkneg net7 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP7 net6 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=4
XP9 net4 clkneg net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=4
XP15 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP10 net3 net2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=4
XP14 net1 net5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
.ends pfd_dfrbpq_x4

.subckt pfd_nand2_x4 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
.ends pfd_nand2_x4

.subckt pfd_inv_x4 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=4
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=4
.ends pfd_inv_x4
