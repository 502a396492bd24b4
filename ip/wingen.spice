* wingen: the realignment window. A D flip-flop clocked by the ring tap A3B samples the divider's
* end-of-count EOC (gated by RLG_EN) and is reset by REFI, the injected reference edge.
* WIN = NOT(that flop's output), pulled low by REFI directly, to rlg_core's realignment switches
* (about 40 fF by estimate).
*
* Clock: A3B, the ring's own edge two stage delays ahead of a1 (the divider's clock too), not A4
* (one stage ahead). rlg_core's tap buffers lag their 0..vr ring nodes by 230-280 ps (A3B, wingen
* bench, tt, ss_hot, ff_cold; the nodes' edges take about 450 ps from rail to rail), and A4 leads a1 by only one
* stage delay (278 ps at 450 MHz): from A4 the window led a1 by 3 ps at tt and trailed it at ss
* (design review, F6; docs/notes/wingen-tap-lag.md). From A3B it has two stage delays less the tap
* lag and the flop's own delay. The earlier opening costs nothing: until a4b falls (one stage
* before a1) the ring's stage 4 and the injector both hold a1 low, so the switches join two low
* nodes. EOC changes on falling A3B edges, so A3B's rising edge samples it half a ring period
* from either change.
*
*   G  = NOT(EOC AND RLG_EN)                static NAND, settled half a ring period before A3B rises
*   M  = NOT(G OR REFI) while A3B is low    master: clocked NOR, transparent while A3B is low; the
*                                           REFI pull-down is unclocked (asynchronous reset)
*   QN : pulled low by A3B AND M; pulled high by NOT M   slave: opens at A3B rising, closes as soon
*        as M is cleared by REFI, whatever the phase of A3B
*   WIN = NOT QN, pulled low by REFI too     REFI closes the window in one stage (review F6: the
*                                           close through M and QN took 193 ps at ss); the reset of M
*                                           and QN keeps it closed once REFI falls again
*
* RLG_EN: the controller launches it on clk_ref's falling edge, half a reference period from every
* reference edge, so it changes about 9 ns after one window opens and 11 ns before the next (the
* design review, F16; clk_ref is CLKR, rising with REF, while A3B rises at REFD, 1.16-1.47 ns after
* REF). The window it starts or stops is that of the reference edge that follows its change: a
* change on the falling edge after E0 acts on E1's window (rtl/ctrl_ofscal.sv counts that period's
* EARLY). It is sampled with EOC rather than AND-ed after the flop, so a late edge would still start
* or stop whole windows, never cut one part-way (a runt pulse on the switches).
*
* Race at A3B falling: the slave closes at once (its clock nmos); the master opens only after CKB
* (one inverter) and CKD (two) have switched, so a new M can't reach the still-open slave.
* Hold: EOC changes on falling A3B edges, half a ring period after the edge that samples it.
* M is held dynamically while A3B is high (at most half a ring period); QN is held while M is high
* and A3B is low (at most half a ring period). No other node is dynamic. A window whose REFI never
* comes closes half a period after its A3B edge, when the master takes the low EOC.
* Devices: 20 transistors. Loads (gate width): A3B 2.8 um, EOC 0.4 um, RLG_EN 0.4 um, REFI 10.5 um.
* WIN drives rlg_core's switch nmos gates and its WIN inverter (about 40 fF by estimate).
.subckt wingen A3B EOC REFI RLG_EN WIN VDD VSS
* G = NAND(EOC, RLG_EN): not timing-critical (half a ring period of set-up)
XPG1 G EOC VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPG2 G RLG_EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNG1 G EOC ng1 VSS sg13_lv_nmos w=0.4u l=0.13u
XNG2 ng1 RLG_EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* CKB = NOT A3B, CKD = NOT CKB: the master's clocks, late on purpose (see the race note); small, to
* keep A3B's load low (A3B also clocks the divider)
XPK1 CKB A3B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNK1 CKB A3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPK2 CKD CKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNK2 CKD CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* master M = NOR(G, REFI) while A3B is low; REFI alone pulls M low at any time (reset), and the
* three-high pull-up includes REFI, so the reset never fights the master
XPM1 pm1 REFI VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPM2 pm2 G pm1 VDD sg13_lv_pmos w=1.5u l=0.13u
XPM3 M CKD pm2 VDD sg13_lv_pmos w=1.5u l=0.13u
XNM3 M CKB nm1 VSS sg13_lv_nmos w=0.4u l=0.13u
XNM2 nm1 G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* reset pull-down: clears M (the slave's gates, about 6 fF) whenever REFI is high
XNR M REFI VSS VSS sg13_lv_nmos w=1u l=0.13u
* slave: A3B rising with M high pulls QN low through a two-high stack; A3B nearest the output (M has
* settled long before, so the stack's middle node is already at VSS). Two stage delays of lead
* leave room for a 2 um clock device (A3B's load), the M device twice that.
XNS1 QN A3B ns1 VSS sg13_lv_nmos w=2u l=0.13u
XNS2 ns1 M VSS VSS sg13_lv_nmos w=4u l=0.13u
* M low (reset, or a zero sampled) pulls QN high
XPS1 QN M VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* output stage into the switches' gates (16 um of nmos gate, the WIN inverter and these drains: about
* 40 fF by estimate): an inverter of QN whose pull-down REFI doubles. REFI's nmos (8 um) overpowers
* the inverter's pmos (3 um) and pulls WIN low; the inverter stops fighting it once the reset has
* reached QN. REFI (50 %) to WIN (50 %) falling: about 60 ps at tt, 70 ps at ss_hot (wingen bench,
* close less refilag). No pmos in series with the pull-up: a NOR's REFI pmos took 85 ps of
* REFI-to-WIN at tt, mostly in the fight while REFI turned it off (wingen bench, first try).
XPO WIN QN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNO1 WIN QN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XNO2 WIN REFI VSS VSS sg13_lv_nmos w=8u l=0.13u
.ends wingen
