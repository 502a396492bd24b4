* pfd: phase-frequency detector of two kit flip-flops with a delayed reset
* REF: the rlg_core's REFD. FB: the divider's DIVRT (retime flop: buf_2, dfrbpq_1 clocked by A3B).
* UP/UPB and DN/DNB drive the pump's steering switches (cp) and lksense.
*
* Ref flop: the reference first passes a flop built like the divider's retime flop (buf_2,
* then dfrbpq_1 with D high), so that both PFD clocks arrive through the same clock-to-q and the
* loop aligns REFD with A3B. It resets itself through a delay cell: a pulse of 445-877 ps
* (ff_cold to ss_hot), long enough that both PFD flops reset with CLK high
* (docs/notes/pfd-ref-pulse-race.md). FB carries an equal dummy input.
*
* Reset: NAND of the two flop outputs straight into RESET_B; sg13g2_dfrbp_1's own reset-to-q
* (about 270 ps at tt) is the delay. Minimum pulse at the pump: 261/357/505 ps at
* ff_cold/tt/ss_hot (no dead zone).
*
* Switch drive: each pump opens its off-path switch first and closes it last, through the same
* kinds of edges (docs/notes/pfd-switch-order.md):
*   UP = inv(inv(Q_up)), UPB = inv(UP)   (PMOS switches: off path gate UP, output gate UPB)
*   DNB = inv(Q_dn),     DN = inv(DNB)   (NMOS switches: off path gate DNB, output gate DN)
* so both pump windows are the flop's Q pulse plus one inverter rise; both Q pins carry the same
* load (an inv_1 and the NAND).
.subckt pfd REF FB UP UPB DN DNB VDD VSS
XBR refb REF VDD VSS sg13g2_buf_2 $ same input buffer as the retime flop's
XFR refq refb VDD rrb VDD VSS sg13g2_dfrbpq_1 $ ref flop, D high: clk-to-q matches the retime flop
XDL r1 refq VDD VSS sg13g2_dlygate4sd3_1 $ self-reset delay: the pulse outlasts the PFD's reset
XI1 rrb r1 VDD VSS sg13g2_inv_1 $ RESET_B = not (delayed refq)
XIF fbl FB VDD VSS sg13g2_dlygate4sd1_1 $ dummy load on FB: the same input stage as XDL's on refq
XFU upq upn refq VDD rst VDD VSS sg13g2_dfrbp_1 $ up flop, D high
XIU1 u1 upq VDD VSS sg13g2_inv_1
XIU2 UP u1 VDD VSS sg13g2_inv_1 $ UP: off-path switch, first
XIU3 UPB UP VDD VSS sg13g2_inv_1 $ UPB: output switch, one stage later
XFD dnq dnn FB VDD rst VDD VSS sg13g2_dfrbp_1 $ down flop, D high
XID1 DNB dnq VDD VSS sg13g2_inv_1 $ DNB: off-path switch, first
XID2 DN DNB VDD VSS sg13g2_inv_1 $ DN: output switch, one stage later
XNR rst upq dnq VDD VSS sg13g2_nand2_1 $ reset when both are high
* REF's dummy load (review F11): REF (REFD) and A3B must draw equal charge, so that a load does
* not move the lock point against the realignment point. A3B's loads (the divider at N = 8 and
* wingen) draw 17.66 fF x VDD an edge at tt, 27 C; REF's (this cell and lksense) 11.94 fF. An
* inverter of 1.26 / 1.91 um, two fingers each, makes up the 5.72 fF (REF's loads with it:
* 17.66 fF; a deck of the blocks with ideal 40 ps edges, docs/notes/rlg_core-clkr.md). Its
* output drives nothing.
XMDN refdm REF VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=2
XMDP refdm REF VDD VDD sg13_lv_pmos w=1.91u l=0.13u ng=2
.ends
