* dcc: duty-cycle corrector in front of outbuf.
* Ports: A2 A2B EN IB SENSE DCO VDD VSS
*   A2      ring tap (full swing); DCO = A2 delayed, its duty moved by the loop (non-inverting)
*   A2B     complementary tap: loads an identical gate pair only, so the ring's taps stay balanced
*   EN      high: run; low: DCO (and so CLK_ADC) held low and the loop's state held (below)
*   IB      10 uA from the bias cell into XMB (diode); the amplifier copies 2 x 2.5 uA of it
*   SENSE   wired to CLK_ADC (the ADC pin, after outbuf): the loop averages the real output
* Loop: SENSE -> RF/CF average -> error amplifier against VDD/2 (rppd divider) -> vc -> the
* threshold-moved stage. A duty above 50 % lowers vc, which slows the stage's falling edge at x.
* Hold while EN is low (the design review, F7): the pin is low, so the filter node f would
* drain to 0 V and the amplifier would wind vc to a rail. Instead f is cut from RF and held at
* the VDD/2 reference (XS1, XS2), and the amplifier is parked: its output node da is cut from
* vc (XWN/XWP) and tied, with o1, to the mirror node d1 (XWH, XSH). vc then floats on the Miller
* capacitor XCC, whose other plate (o1) stays at its working level, so the integrator keeps its
* charge; on re-enable every node returns within tens of mV of where it left (no kick).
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
* --- enb = not EN, for the PMOS halves of XS1 and the da switch and for the parking switches
XIN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* --- averaging: SENSE through RF (50 kohm) and XS1 onto CF (0.5 pF) and XM1's gate (about
* 0.2 pF): about 35 ns, so the 400 MHz ripple on f is about 20 mV peak to peak ---
XRF SENSE fr VSS rppd w=0.5u l=96u
* XS1 sits on the quiet side of RF (f stays near VDD/2 within the ripple), so a switch on the
* pin side, which would see 0 and VDD and add its mismatch to the duty, is avoided. It is a full
* transmission gate: at 0.6 V a lone NMOS (Vgs - Vt about 0.15 V) has an on-resistance that
* depends on the current's direction, and skewed the duty by +2.1 %. 3u/6u: 0.8-2.3 kohm
* (ff_cold to ss_hot, 2-5 % of RF), which moves the duty by about 0.03 %.
XS1N fr EN f VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XS1P fr enb f VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
* XS2 holds f at the reference while EN is low: f only has to stay where the loop left it
* (within the amplifier's offset of ref), so a minimum PMOS (Vsg about 0.6 V) is enough.
XS2 f EN ref VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XCF f VSS cap_cmim w=18.2u l=18.2u
* --- VDD/2 reference: two equal rppd of 100 kohm (6 uA), matched in width and length ---
XRR1 VDD ref VSS rppd w=0.5u l=192u
XRR2 ref VSS VSS rppd w=0.5u l=192u
* --- error amplifier: two-stage Miller integrator (the second stage keeps o1 at the mirror's
* own level, so the first stage's low NMOS output resistance leaves no systematic offset) ---
* IB: 10 uA into XMB (4 units); XMT and XM8 copy one unit each (2.5 uA), always on: the first
* stage keeps d1 at its working level through the hold, and XM8 is parked at its drain (da).
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=4
XMT tail IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* input pair: W*L = 32 um2 for offset (about 0.7 mV sigma each); f on the diode side so that
* a duty above 50 % lowers vc
XM1 d1 f s1 VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM2 o1 ref s2 VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
* source degeneration, about 33 kohm a side: gm of the pair (22-33 uS over the corners) falls to
* about 12-16 uS, so the loop's integral gain crosses over at 0.9-2 MHz, under the averaging pole
* at every corner (at ss, 1.14 V, -40 C, 158 %/V at the stage, the bare pair put it at 3 MHz);
* it takes about 27 mV of the tail's headroom at ss, 1.14 V, -40 C (tail node 0.24 V)
XRS1 s1 tail VSS rppd w=0.5u l=64u
XRS2 s2 tail VSS rppd w=0.5u l=64u
XM3 d1 d1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XM4 o1 d1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
* second stage: XM7 is twice XM4 at twice its current, so o1 rests at d1; both drains meet at da
XM7 da o1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=2
XM8 da IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
* da to vc while EN is high: a full transmission gate, since vc spans 0.2-1.0 V over the
* stage's range; it carries only the integrator's current, so minimum devices (their few kohm
* in series with the current-source output change nothing).
XWN da EN vc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XWP da enb vc VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* parking while EN is low: o1 and da tied to d1. XM3, XM4 and XM7 then form one diode of four
* units carrying the tail's 2.5 uA and XM8's 2.5 uA, 1.25 uA a unit as in operation, so d1,
* o1 and da sit within about 10 mV of o1's working level (nominal models) and XM7 never charges vc.
* XSH is what keeps the parked stage stable: with o1 free, XM7 into d1 closes a positive loop
* (o1 down, more current into d1, XM4 sources less, o1 further down) and o1 ran away, 0.14 V
* in the 150 ns hold at tt. XSH must also be stiff against that loop (well under 1/(2 gm4),
* about 15 kohm): with minimum 0.3u switches o1 and d1 still crept apart at sf (vc up 15-49 mV
* in the hold, 25 samples). 2u at Vgs about 0.6 V gives a few kohm; with it vc held within
* 0.1 mV over a 1 us hold (sf, nominal models). XWH carries only XM7's and XM8's mismatch.
XWH da enb d1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSH o1 enb d1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* Miller integrator XCC with XRZ in series. XRZ first cancels the right-half-plane zero of the
* Miller stage (1/gm7, 43-55 kohm over the corners); only what it has beyond 1/gm7 (about 25-45
* kohm) makes the PI zero, at 2-4 MHz, which lifts the phase at crossover: 78 kohm gives 70 deg
* of phase margin at ss, 1.14 V, -40 C and keeps the proportional gain under one above the
* averaging pole (docs/notes/dcc-slow-cold-ringing.md); XCC (1.5 pF) is also the hold capacitor
* of vc while EN is low
XRZ o1 oz VSS rppd w=0.5u l=150u
XCC oz vc cap_cmim w=32u l=32u
.ends dcc
