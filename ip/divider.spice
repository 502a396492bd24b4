* divider: N = 7 + NSEL (NSEL1 NSEL0 = 00, 01, 10 -> 7, 8, 9), clocked by the ring tap A3B.
* A chain of three extended-range 2/3 cells (Vaucher's programmable divider): with n active cells
* N = 2^n + sum(p_i 2^i). N = 8, 9 use all three cells (p = 000, 001); N = 7 uses the extended range:
* cell 2's mod input is forced high (the chain's length is cut to two cells, N = 4 + 2 p1 + p0, p = 11).
* The unused code NSEL = 11 gives N = 8.
*
* Each 2/3 cell holds two edge-triggered C2MOS flops clocked by its input CI (local inverse CB):
*   q (the cell output, clock of the next cell):  q+ = NOT(q OR (m AND p))
*   m (the cell's mod output to the previous cell): m+ = (MI OR MX) AND q
* q is high for one CI period and low for one, or for two when the cell swallows (m AND p), so the
* cell divides by 2 or 3. m is high for exactly one CI period once per cycle of the cells behind it.
* The end-of-count is m of cell 1: high for one CLK period, rising one period before the aligned edge.
*
* Outputs:
*   EOC   m1 sampled on the falling CLK edge: high for exactly one ring period, from half a period
*         before the aligned A3B edge to half a period after it, so that it is settled half a period
*         either side of the aligned A3B rising edge and low at the A3B rising edges before and after
*         (wingen samples it there with CLK itself; design review D2 and F6).
*   DIVRT EOC retimed by the ring: CLK -> sg13g2_buf_2 -> the kit's dfrbpq_1 netlist at m = 4
*         (divider_dfrbpq_x4), the same two cells as the pfd's reference flop, so that the PFD
*         compares two matched clock-to-Q paths. DIVRT rises
*         just after the aligned CLK edge, once each N periods, and is high for one period.
*
* The flops are dynamic (no reset): every state is left within one cycle (q toggles on its own and
* m is recomputed each edge), so the divider needs no reset; its nodes hold for at most half a period
* of its slowest clock (cell 3: CLK/8, under 15 ns at 300 MHz).
* Devices: 102 transistors plus the kit's buf_2 and the x4 dfrbpq_1 (36 more): 138.
* Loads: CLK 12.8 fF (charge on a rising edge at tt, with the divider running); NSEL1, NSEL0 gates
* only (static). EOC drives up to 10 fF, DIVRT the pfd's input.

* C2MOS 2/3 cell. Ports: CI clock in, CB its inverse, MI mod in, MX second mod in (OR-ed with MI;
* the extended-range control), P program bit, MO mod out, Q cell output.
* Clocked devices sit next to the output node (no charge sharing into the held node).
* Widths: logic nmos 0.3u, pmos 0.5u (two in series: 0.6u / 1u); clock at 600 MHz at ss leaves half
* a period (830 ps) for each latch, which these sizes meet with a wide margin.
.subckt divider_c23 CI CB MI MX P MO Q VDD VSS
* q master, transparent while CI is low: A = NOT(Q OR (MO AND P)) = q+
XPQ1 pq1 Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XPQ2 pq2 MO pq1 VDD sg13_lv_pmos w=1u l=0.13u
XPQ3 pq2 P pq1 VDD sg13_lv_pmos w=1u l=0.13u
XPQ4 A CI pq2 VDD sg13_lv_pmos w=1u l=0.13u
XNQ4 A CB nq1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNQ1 nq1 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNQ2 nq1 MO nq2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNQ3 nq2 P VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* q slave, transparent while CI is high: QN = NOT A; Q = NOT QN (static, drives the next cell's clock)
XPS1 ps1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPS2 QN CB ps1 VDD sg13_lv_pmos w=1u l=0.13u
XNS2 QN CI ns1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNS1 ns1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPO Q QN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNO Q QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* m master, transparent while CI is low: AM = NOT((MI OR MX) AND Q)
XPM1 pm1 Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPM2 pm2 MI VDD VDD sg13_lv_pmos w=1u l=0.13u
XPM3 pm1 MX pm2 VDD sg13_lv_pmos w=1u l=0.13u
XPM4 AM CI pm1 VDD sg13_lv_pmos w=1u l=0.13u
XNM4 AM CB nm1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNM1 nm1 Q nm2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNM2 nm2 MI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNM3 nm2 MX VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* m slave, transparent while CI is high: MO = NOT AM (held while CI is low; drives gates only)
XPN1 pn1 AM VDD VDD sg13_lv_pmos w=1u l=0.13u
XPN2 MO CB pn1 VDD sg13_lv_pmos w=1u l=0.13u
XNN2 MO CI nn1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNN1 nn1 AM VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends divider_c23

.subckt divider CLK NSEL1 NSEL0 EOC DIVRT VDD VSS
* program decode: X = NOR(NSEL1, NSEL0) = (N = 7): cuts the chain to two cells and sets p1;
* p0 = NOT NSEL0 (7 and 9 swallow in cell 1); p2 = 0.
XPX1 px1 NSEL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPX2 X NSEL0 px1 VDD sg13_lv_pmos w=0.5u l=0.13u
XNX1 X NSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNX2 X NSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP0 P0 NSEL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNP0 P0 NSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* local clock inverses (one inverter's skew between CI and CB; C2MOS is race-free for that overlap)
XPC1 CB1 CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNC1 CB1 CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPC2 CB2 Q1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC2 CB2 Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC3 CB3 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC3 CB3 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* the chain: cell 1 at CLK, cell 2 at Q1, cell 3 at Q2 (mod in tied high: last cell)
XC1 CLK CB1 M2 VSS P0 M1 Q1 VDD VSS divider_c23
XC2 Q1 CB2 M3 X X M2 Q2 VDD VSS divider_c23
XC3 Q2 CB3 VDD VSS VSS M3 Q3 VDD VSS divider_c23
* EOC flop, falling CLK edge: master transparent while CLK is high (EA = NOT M1),
* slave transparent while CLK is low (EB = M1 as sampled), then two inverters (static EOC).
XPE1 pe1 M1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPE2 EA CB1 pe1 VDD sg13_lv_pmos w=1u l=0.13u
XNE2 EA CLK ne1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNE1 ne1 M1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPF1 pf1 EA VDD VDD sg13_lv_pmos w=1u l=0.13u
XPF2 EB CLK pf1 VDD sg13_lv_pmos w=1u l=0.13u
XNF2 EB CB1 nf1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNF1 nf1 EA VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPG1 EN EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNG1 EN EB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* EOC output: drives wingen's gate and the retime flop's D plus wiring (about 10 fF; the x4 retime
* flop's D is four kit D pins, 3.4 um of gate)
XPG2 EOC EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNG2 EOC EN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
* retime: the same two cells as the pfd's reference flop
XBR CKR CLK VDD VSS sg13g2_buf_2
XFR DIVRT CKR EOC VDD VDD VSS divider_dfrbpq_x4 $ x4: its mismatch was 6.5 ps rms of the PFD's static error (ss, 27 C)
.ends divider

* The retime flop: the kit's sg13g2_dfrbpq_1 netlist with every transistor at m = 4 (its W, L and
* fingers, the kit's area and perimeter formulas): each device's threshold mismatch halves, and every
* node's capacitance and drive scale together, so its inner delays stay the kit cell's; its clock pin
* loads buf_2 four times as much (clock-to-q from A3B about 30 ps later at ss, 27 C; the pfd's ref
* flop the same; design review F20, docs/notes/pfdcp-three-sigma.md). The pfd's ref flop (pfd_dfrbpq_x4) is the same netlist.
.subckt divider_dfrbpq_x4 Q CLK D RESET_B VDD VSS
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
.ends divider_dfrbpq_x4
