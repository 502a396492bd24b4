* wingen: the realignment window. A D flip-flop clocked by the ring tap A4 samples the divider's
* end-of-count EOC (gated by RLG_EN) and is reset by REFI, the injected reference edge.
* WIN = that flop's output, to rlg_core's realignment switches (about 20 fF).
*
* A4 leads a1 by one stage delay (278 ps at 450 MHz) and its pin lags its node by the tap buffer, so
* the window must be open within about 70 ps of the A4 pin's edge at ss: a kit flop (about 250 ps
* clock-to-Q at ss) is too slow. The flop is drawn in transistors with a two-stage clock-to-output
* path: A4 rising -> QN falls (two-high nmos stack) -> WIN rises (output inverter).
*
*   G  = NOT(EOC AND RLG_EN)                static NAND, settled 5 stage delays before A4 rises
*   M  = NOT(G OR REFI) while A4 is low     master: clocked NOR, transparent while A4 is low; the
*                                           REFI pull-down is unclocked (asynchronous reset)
*   QN : pulled low by A4 AND M; pulled high by NOT M   slave: opens at A4 rising, closes as soon as
*        M is cleared by REFI, whatever the phase of A4
*   WIN = NOT QN
*
* RLG_EN is sampled with EOC rather than AND-ed after the flop: the controller changes RLG_EN on its
* clock (the reference), which falls inside the window, and an AND after the flop would cut or start
* a window part-way (a runt pulse on the switches). Sampled, RLG_EN starts or stops whole windows.
*
* Race at A4 falling: the slave closes at once (its clock nmos); the master opens only after A4B
* (one inverter) and A4D (two) have switched, so a new M can't reach the still-open slave.
* Hold: EOC changes on falling A3B edges, three stage delays after the A4 edge that samples it.
* M is held dynamically while A4 is high (at most half a ring period); QN is held while M is high
* and A4 is low (at most half a ring period). No other node is dynamic.
* Devices: 19 transistors. Loads (charge on a rising edge at tt): A4 7.0 fF, EOC 1.6 fF, RLG_EN about
* the same as EOC, REFI 6.2 fF. WIN drives rlg_core's switch nmos gates and its WIN inverter
* (about 20 fF).
.subckt wingen A4 EOC REFI RLG_EN WIN VDD VSS
* G = NAND(EOC, RLG_EN): not timing-critical (five stage delays of set-up)
XPG1 G EOC VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPG2 G RLG_EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNG1 G EOC ng1 VSS sg13_lv_nmos w=0.4u l=0.13u
XNG2 ng1 RLG_EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* A4B = NOT A4, A4D = NOT A4B: the master's clocks, late on purpose (see the race note); small, to
* keep A4's load low
XPK1 A4B A4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNK1 A4B A4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPK2 A4D A4B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNK2 A4D A4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* master M = NOR(G, REFI) while A4 is low; REFI alone pulls M low at any time (reset), and the
* three-high pull-up includes REFI, so the reset never fights the master
XPM1 pm1 REFI VDD VDD sg13_lv_pmos w=2u l=0.13u
XPM2 pm2 G pm1 VDD sg13_lv_pmos w=2u l=0.13u
XPM3 M A4D pm2 VDD sg13_lv_pmos w=2u l=0.13u
XNM3 M A4B nm1 VSS sg13_lv_nmos w=0.4u l=0.13u
XNM2 nm1 G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* reset pull-down: clears M (the slave's gates, about 16 fF) in about 35 ps at ss
XNR M REFI VSS VSS sg13_lv_nmos w=2u l=0.13u
* slave: A4 rising with M high pulls QN low through a two-high stack; A4 nearest the output (M has
* settled long before, so the stack's middle node is already at VSS). The A4 device is as wide as
* the tap pin's load allows (5u); the M device twice that, since M is not on the opening path
* (at ss, 1.14 V, 125 C, 40 ps edges: A4 to WIN 61 ps; with both at 2.3u it was 86 ps).
XNS1 QN A4 ns1 VSS sg13_lv_nmos w=5u l=0.13u
XNS2 ns1 M VSS VSS sg13_lv_nmos w=10u l=0.13u
* M low (reset, or a zero sampled) pulls QN high and closes the window; 3u against the stack that
* is still on while M falls (REFI to WIN falling: 193 ps at ss with 3u here and in XNO)
XPS1 QN M VDD VDD sg13_lv_pmos w=3u l=0.13u
* output inverter into the switches' gates (about 20 fF): pmos wide for the opening edge, nmos
* for the closing one
XPO WIN QN VDD VDD sg13_lv_pmos w=7u l=0.13u
XNO WIN QN VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends wingen
