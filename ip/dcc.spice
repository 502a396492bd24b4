* dcc: duty-cycle corrector in front of outbuf.
* Ports: A2 A2B EN IB SENSE DCO VDD VSS
*   A2      ring tap (full swing); DCO = A2 delayed, its duty moved by the loop (non-inverting)
*   A2B     complementary tap: loads an identical gate pair only, so the ring's taps stay balanced
*   EN      high: run; low: DCO (and so CLK_ADC) held low, error amplifier off (vc holds)
*   IB      10 uA from the bias cell into XMB (diode); the amplifier copies 2 x 2.5 uA of it
*   SENSE   wired to CLK_ADC (the ADC pin, after outbuf): the loop averages the real output
* Loop: SENSE -> RF/CF average -> error amplifier against VDD/2 (rppd divider) -> vc -> the
* threshold-moved stage. A duty above 50 % lowers vc, which slows the stage's falling edge at x.
.subckt dcc A2 A2B EN IB SENSE DCO VDD VSS
* --- threshold-moved stage: A2 switches MPS/MNS; vc starves the pull-up (MPC) and the
* pull-down (MNC) in opposite senses, so raising vc speeds the fall of x and slows its rise.
XMPC np vc VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
XMPB np VSS VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XMPS x A2 np VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNS x A2 nn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNC nn vc VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMNB nn VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
* A2B sees the same gate load as A2 (ring-tap balance); its drains go nowhere.
XMDP nd A2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMDN nd A2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* --- restore the edges, gate with EN, drive outbuf ---
XN2 y x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 y x VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN3A z y n3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN3B n3 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP3A z y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XP3B z EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN4 DCO z VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP4 DCO z VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 m=1
* --- averaging: SENSE through RF (50 kohm) onto CF (0.5 pF) and XM1's gate (about 0.2 pF):
* about 35 ns, so the 400 MHz ripple on f is about 20 mV peak to peak ---
XRF SENSE f VSS rppd w=0.5u l=96u
XCF f VSS cap_cmim w=18.2u l=18.2u
* --- VDD/2 reference: two equal rppd of 100 kohm (6 uA), matched in width and length ---
XRR1 VDD ref VSS rppd w=0.5u l=192u
XRR2 ref VSS VSS rppd w=0.5u l=192u
* --- error amplifier: two-stage Miller integrator (the second stage keeps o1 at the mirror's
* own level, so the first stage's low NMOS output resistance leaves no systematic offset) ---
* IB: 10 uA into XMB (4 units); XMT and XM8 copy one unit each (2.5 uA). EN low opens XME.
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=4
XMT tail IB nt VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XME nt EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* input pair: W*L = 32 um2 for offset (about 0.7 mV sigma each); f on the diode side so that
* a duty above 50 % lowers vc
XM1 d1 f tail VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM2 o1 ref tail VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM3 d1 d1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XM4 o1 d1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
* second stage: XM7 is twice XM4 at twice its current, so o1 rests at d1
XM7 vc o1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=2
XM8 vc IB nt VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* Miller integrator XCC with XRZ in series: a zero at 1/(RZ CC) (about 13 Mrad/s) that
* turns the integral loop into a PI loop whose proportional part crosses over near the
* integrator pole 1/(RF CF), so the loop settles in one or two hundred ns at every corner
XRZ o1 oz VSS rppd w=0.5u l=96u
XCC oz vc cap_cmim w=32u l=32u
.ends dcc
