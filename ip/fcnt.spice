* fcnt: ripple counter of CLK/2 while GATE is high; holds its count while GATE is low; clears on
* GATE's rising edge.
* CLK is a ring tap (300-500 MHz, up to 600 MHz at ff). Stage 0 halves CLK; stages 1-8 count its
* cycles (C0..C7), 8 bits: 32 reference periods (640 ns) at 500 MHz give 160 counts.
*
* Contract (design note "fcnt: a count read while counting may be wrong in any bit"):
*   GATE rising: an internal pulse CLR (GATE high, GD still low) clears every stage, then CK0 runs.
*   GATE high:   count.
*   GATE falling: GD falls a delay later and CK0 stops; once the last ripple has settled the
*   count holds, statically, for as long as GATE stays low. The controller reads it one reference
*   period after lowering GATE.
* GD = GATE delayed by one long-channel inverter (from HOLD = NOT GATE): it sets CLR's width and
* delays both CK0's start and its stop, so the counted window stays close to GATE's length
* (159-160 counts in 640 ns at 500 MHz at tt, ss_hot, ff_cold and ff 125 C).
*
* Every stage is a falling-edge toggle flop: a master (clocked inverter, transparent while its
* clock is high: A = NOT Q), A's own latch (AB = NOT A, weak AB -> A), a slave (transmission gate
* from AB, open while the clock is low: S = AB = NOT A) and Q = NOT S (the count bit and the next
* stage's clock). Stage i is clocked by Q of stage i-1 with S of stage i-1 as the clock's inverse,
* so no clock inverters are needed and the count goes up. Stage 0 is clocked by CK0 = CLK AND GD.
* Static storage: with the count held, each stage's clock rests in either phase (it is the count
* bit below), so both held nodes keep: A through its own latch, S through a weak inverter Q -> S
* (S = NOT Q in both phases; it only yields while the slave writes S). Stage 0 rests with its clock
* low (the slave drives S0), so it has no keeper on S. A dynamic master node at ff, 1.26 V, 125 C
* leaked from 0 to 0.65 V within 300 ns (design note "fcnt: hold while GATE is low, clear on GATE
* rising, and the device count").
* Clear: CLR pulls every A low. Stage 0's clock is low during CLR (GD low), so its A clears and its
* slave gives S0 = 1, Q0 = 0; each next stage's clock then falls and the same happens there.
* CLR lasts 2.4 ns at ss_hot, 1.1 ns at ff_cold. The first falling CK0 edge after CLR sets Q0, the
* second clears it and counts C0. A GATE edge inside a CLK high phase may give a short first pulse: +-1 count.
* Devices: stage 0 13, stages 1-8 15 each, control 14: 147 transistors.
* Loads (charge on an edge at tt): CLK 2.6 fF, GATE 0.9 fF. Each C output drives the next stage
* (about 4 fF) and the reader.

* toggle stage. Ports: CK clock, CKB its inverse, CLR clear (active high), Q out, S = NOT Q
.subckt fcnt_tff CK CKB CLR Q S VDD VSS
* master, a clocked inverter transparent while CK is high: A = NOT Q
XPA1 pa1 Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPA2 A CKB pa1 VDD sg13_lv_pmos w=0.5u l=0.13u
XNA2 A CK na1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNA1 na1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* clear: A low (CK is low then: the master is off)
XNR A CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* A's own latch: AB = NOT A, and a weak AB -> A (1 um long) that the master and the clear nmos
* override. A keeper fed from S or Q instead raced the slave at every falling CK edge and lost
* the toggle (design note "fcnt: hold while GATE is low, clear on GATE rising, and the device
* count").
XPI AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPKA A AB VDD VDD sg13_lv_pmos w=0.15u l=1u
XNKA A AB VSS VSS sg13_lv_nmos w=0.15u l=1u
* slave, a transmission gate open while CK is low: S = AB = NOT A
XNT S CKB AB VSS sg13_lv_nmos w=0.5u l=0.13u
XPT S CK AB VDD sg13_lv_pmos w=0.5u l=0.13u
* S's keeper Q -> S: weak, yields to the slave (AB through the gate)
XPKS S Q VDD VDD sg13_lv_pmos w=0.15u l=1u
XNKS S Q VSS VSS sg13_lv_nmos w=0.15u l=1u
* Q = NOT S: the count bit and the next stage's clock (about 4 fF)
XPQ Q S VDD VDD sg13_lv_pmos w=1u l=0.13u
XNQ Q S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends fcnt_tff

* stage 0: as fcnt_tff without S's keeper (its clock CK0 rests low, so the slave always drives S0)
.subckt fcnt_tff0 CK CKB CLR Q S VDD VSS
XPA1 pa1 Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPA2 A CKB pa1 VDD sg13_lv_pmos w=0.5u l=0.13u
XNA2 A CK na1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNA1 na1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNR A CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPKA A AB VDD VDD sg13_lv_pmos w=0.15u l=1u
XNKA A AB VSS VSS sg13_lv_nmos w=0.15u l=1u
XNT S CKB AB VSS sg13_lv_nmos w=0.5u l=0.13u
XPT S CK AB VDD sg13_lv_pmos w=0.5u l=0.13u
XPQ Q S VDD VDD sg13_lv_pmos w=1u l=0.13u
XNQ Q S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends fcnt_tff0

.subckt fcnt CLK GATE C7 C6 C5 C4 C3 C2 C1 C0 VDD VSS
* HOLD = NOT GATE
XPH HOLD GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNH HOLD GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* GD = NOT HOLD, slowly: long channels set CLR's width (GD's rise) and CK0's stop delay (GD's fall)
XPD GD HOLD VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XND GD HOLD VSS VSS sg13_lv_nmos w=0.15u l=3u
* CLR = NOR(HOLD, GD): high from GATE rising until GD rises
XPC1 pc1 HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC2 CLR GD pc1 VDD sg13_lv_pmos w=1u l=0.13u
XNC1 CLR HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC2 CLR GD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* CK0B = NAND(CLK, GD), CK0 = NOT CK0B: stage 0's clock pair, low while GD is low
XPK1 CK0B CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XPK2 CK0B GD VDD VDD sg13_lv_pmos w=1u l=0.13u
XNK1 CK0B CLK nk1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNK2 nk1 GD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPK3 CK0 CK0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNK3 CK0 CK0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XT0 CK0 CK0B CLR Q0 S0 VDD VSS fcnt_tff0
XT1 Q0 S0 CLR C0 S1 VDD VSS fcnt_tff
XT2 C0 S1 CLR C1 S2 VDD VSS fcnt_tff
XT3 C1 S2 CLR C2 S3 VDD VSS fcnt_tff
XT4 C2 S3 CLR C3 S4 VDD VSS fcnt_tff
XT5 C3 S4 CLR C4 S5 VDD VSS fcnt_tff
XT6 C4 S5 CLR C5 S6 VDD VSS fcnt_tff
XT7 C5 S6 CLR C6 S7 VDD VSS fcnt_tff
XT8 C6 S7 CLR C7 S8 VDD VSS fcnt_tff
.ends fcnt
