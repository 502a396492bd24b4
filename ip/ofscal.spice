* ofscal: the static-error calibration of PUKAR (the design review, F10): a 7-bit trim delay in the
* PFD's reference path, its copy fixed at the centre code in the divider's path, and the EARLY
* detector.
*
* Ports: RIN   from REFD (rlg_core's buffered reference)
*        FBIN  from DIVRT (the divider's output, retimed by A3B)
*        ROUT  to the pfd's REF input; FBOUT to the pfd's FB input
*        A1    rlg_core's tap of the realigned node a1
*        JT    a tap on the injector node ji built and loaded as A1's (rlg_tap); this pin stands
*              where the architecture's list put REFI: REFI's own tap (rlg_tapr) lags ji by more
*              than A1's tap lags a1, by an amount that moves over the corners (ofscal design note)
*        T6..T0 the trim code, 0..127, centre 64; a higher code delays ROUT more
*        EARLY high when the ring's own a1 edge came before the injected edge ji, decided at
*              every JT rising edge and held for a reference period (the controller reads it in
*              a period whose window it withheld)
*
* Trim: an RC delay. A strong inverter drives the node x through a poly resistor (rppd); x carries
* a fixed MIM and seven binary banks of unit MIMs (1.14 um square, the kit's smallest), each
* switched to VSS by an NMOS. The delay of a rising edge at x grows by R x Cunit x ln 2 a code;
* R and C are passives, whose spread (rppd +-10 %, MIM +-10 %) sets most of the step's
* spread over the corners, far less than an inverter's delay would (steps 1.64-2.84 ps from ff,
* 1.26 V, -40 C to ss, 1.14 V, 125 C; ofscal
* design note). Binary weights are made of the same unit (m = 2^k) with switches of the same
* unit width, so that each bit's on and off capacitance scales exactly with its weight.
* The fixed MIM keeps x's time constant (about 0.2 ns at code 0) above the driver's own edge:
* with x lightly loaded at the low codes the delay grew by nearly R C a unit there
* against 0.69 R C at the high codes, and the range above the centre fell short at ff, 1.26 V,
* -40 C (90.6 ps; ofscal design note).
* Only rising edges of RIN and FBIN matter (the PFD's flops take rising edges); RIN rising makes x
* rise through the driver's PMOS.

.subckt ofscal_dly IN OUT T6 T5 T4 T3 T2 T1 T0 VDD VSS
* input inverter: 0.9 / 1.8 um draws 5.4 fF an edge, as the pfd's FB pin (the flop clock and
* the delay cell's input, 5.47 fF) that DIVRT drove before ofscal stood between them
XI1N n1 IN VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XI1P n1 IN VDD VDD sg13_lv_pmos w=1.8u l=0.13u
* driver: 16 um PMOS (about 0.1 kohm) against the 0.9 kohm rppd, so that R stays mostly passive
XI2N n2 n1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XI2P n2 n1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* R: 2.2 / 0.5 um of rppd, about 0.9 kohm with its heads: 2.1 ps a code at tt with the unit MIM
XR n2 x VSS rppd w=0.5u l=2.2u
* fixed load: 96 unit MIMs (about 0.2 pF), x's time constant at code 0 above the driver's edge
XCF x VSS cap_cmim w=1.14u l=1.14u m=96
* the binary banks: unit MIM 1.14 x 1.14 um (the smallest drawn, about 2.1 fF with its edge); unit
* switch 0.3 um: Ron x Cunit about 15 ps, short against x's 0.2-0.6 ns edge
XC0 x c0 cap_cmim w=1.14u l=1.14u m=1
XS0 c0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1
XC1 x c1 cap_cmim w=1.14u l=1.14u m=2
XS1 c1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2
XC2 x c2 cap_cmim w=1.14u l=1.14u m=4
XS2 c2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=4
XC3 x c3 cap_cmim w=1.14u l=1.14u m=8
XS3 c3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=8
XC4 x c4 cap_cmim w=1.14u l=1.14u m=16
XS4 c4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=16
XC5 x c5 cap_cmim w=1.14u l=1.14u m=32
XS5 c5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32
XC6 x c6 cap_cmim w=1.14u l=1.14u m=64
XS6 c6 T6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=64
* receiver: 1 / 2 um, threshold near VDD/2 on x's slow edge; output 1 / 2 um drives a pfd pin
* (5.5 fF) in about 30 ps
XI3N n3 x VSS VSS sg13_lv_nmos w=1u l=0.13u
XI3P n3 x VDD VDD sg13_lv_pmos w=2u l=0.13u
XI4N OUT n3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI4P OUT n3 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ofscal_dly

.subckt ofscal RIN FBIN ROUT FBOUT A1 JT T6 T5 T4 T3 T2 T1 T0 EARLY VDD VSS
* --- trim in the reference path, and its copy at code 64 in the divider's path ---------------
XTR RIN ROUT T6 T5 T4 T3 T2 T1 T0 VDD VSS ofscal_dly
XTF FBIN FBOUT VDD VSS VSS VSS VSS VSS VSS VDD VSS ofscal_dly
* REFD's dummy (review F11): REFD must draw A3B's 17.66 fF an edge. With ofscal in the path it
* drives this cell and lksense, not the pfd; the trim's input draws 5.4 fF, and this inverter
* (0.72 / 1.44 um, output unloaded) makes the two draw 17.66 fF together (ofscal bench,
* refd_load_ff; at tt, 27 C 0.6 / 1.2 um read 16.91 fF, 0.74 / 1.48 um 17.74 fF)
XMDN rdm RIN VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XMDP rdm RIN VDD VDD sg13_lv_pmos w=1.44u l=0.13u

* --- EARLY: a mutual-exclusion element on A1 and JT -------------------------------------------
* Two equal kit NAND2, each with its own signal on pin A and the other's output on pin B: whichever
* tap rises first pulls its NAND low and locks the other out, with no systematic preference
* between them (both taps are the same cell with equal loads: a kit NAND2 input and a delay-cell input
* each, A1 with fcnt as well, JT with fcnt's dummy in rlg_core). A1 first: g1 low, g2 high.
XN1 g1 A1 g2 VDD VSS sg13g2_nand2_1
XN2 g2 JT g1 VDD VSS sg13g2_nand2_1
* capture: a flop clocked by JT through two kit delay cells (about 0.25 ns at tt), after the element
* has settled and before A1 falls half a ring period on (1.1 ns at 450 MHz), which would hand the
* element to JT. One cell (0.12 ns at tt) clocked the flop 60 ps after g2 fell, inside its setup
* time, and the flop kept its old state (scratch run on the extracted rlg_core, tt)
XDC1 jt1 JT VDD VSS sg13g2_dlygate4sd1_1
XDC2 jtd jt1 VDD VSS sg13g2_dlygate4sd1_1
XFE EARLY earlyn jtd g2 VDD VDD VSS sg13g2_dfrbp_1
* g1's dummy: the same flop on g1 (output unused), so that g1 and g2 carry equal loads; with the
* capture flop on g2 alone, A1 won with JT about 5 ps ahead at the pins (scratch run on the
* extracted rlg_core, tt)
XFG g1q g1qn jtd g1 VDD VDD VSS sg13g2_dfrbp_1
* A1's dummy: the same delay cell, output unloaded, so that A1 and JT each draw one NAND2 input and
* one delay-cell input here
XDA dad A1 VDD VSS sg13g2_dlygate4sd1_1
.ends ofscal
