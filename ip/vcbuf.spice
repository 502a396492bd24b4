* vcbuf: unity-gain buffer of VC_MID that drives VCSET, and through the lpf's PRESET gates the loop
* filter (C1 31 pF + C2 1.6 pF), for start-up, the band search and a commanded relock (the design
* review, F3); a drift band step does not preset VCTRL.
* Ports: VCMID PRESET IB VCSET VDD VSS
*   VCMID   the bias cell's 0.50 VDD tap (a 300 kOhm string, about 75 kOhm at the tap): gates only
*   PRESET  high: on, VCSET follows VCMID; low: off, no current from VDD or IB, VCSET high-impedance
*   IB      10 uA from the bias cell (IB5), sunk in the diode XMB while PRESET is high
*
* A symmetrical (current-mirror) OTA in unity gain: an NMOS pair loaded by PMOS diodes, whose
* currents are mirrored 16:1 onto the output (XM5 sources, XM8 sinks through the 1:1 turn-around
* XM6/XM7). Output current up to 16 x the 20 uA tail = 320 uA either way, from a quiescent 160 uA.
* Why: the load is 33 pF behind the lpf's gates (170-760 Ohm each); through them C1 alone has
* tau = 24 ns at ss_hot, so the buffer's own output resistance (1/(16 gm1), a few hundred Ohm) must
* stay near the gates' and its current must charge 33 pF by 0.2 V in a few tens of ns.
* Stability: the only high-impedance node is the output; above 1/(2 pi R C1) (about 10 MHz) the load is
* the gates' resistance, which holds the loop gain near one: the loop crosses over at 14-15 MHz with
* 62-83 deg of margin. vcbuf is stable only with that load: alone (VCSET open) it has
* 15-25 deg at 100-144 MHz. The lpf's gates are on whenever vcbuf is (both follow PRESET).
* (Scratch AC runs, five corners; docs/notes/vcbuf-needs-its-load.md.)
* Systematic offset: the sink path's mirrors see VDS = VCSET (XM8) and VDD - VGS7 (XM6) against their
* diodes' VGS7 and VSG3; to first order the offset is (lambda_n + lambda_p)(VGS7 - VDD/2)/(gm1/I1), so
* XM7 is sized to sit near VDD/2 and XM8 is long (docs/notes/vcbuf-systematic-offset.md).
* Mismatch: the pair (32u x 1u) and the PMOS mirrors (8u x 1u) are sized by area for the offset that
* the kit's mismatch gives (docs/notes/vcbuf-mismatch-offset.md); the price is a larger gate charge
* drawn from VC_MID at turn-on (docs/notes/vcbuf-turn-on-kick.md).
* Off: XMS1 opens the IB path (the bias cell's output then rests at VDD with no current), and XMS2..XMS5
* park every mirror gate at its rail, so neither output device conducts.
* Figures (vcbuf bench, `signoff sim signoff/pukar.toml vcbuf`, five corners, no mismatch): VCTRL and
* the C1 node within 5 mV of VC_MID 96-112 ns after PRESET rises (112 ns at ss_hot); offset -0.95 to
* +1.6 mV; 194-236 uA on (VDD and IB); 10-65 nA off. With the kit's mismatch (25 samples a corner):
* offset -4.0 to +3.7 mV, settling 91-134 ns. 17 devices.
.subckt vcbuf VCMID PRESET IB VCSET VDD VSS
* --- enable: prb = not PRESET ---
XMI1 prb PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI2 prb PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* --- bias: IB through the switch XMS1 into the diode XMB; tail 2 x IB = 20 uA ---
XMS1 IB PRESET nb VSS sg13_lv_nmos w=2u l=0.13u $ series switch: 10 uA drops a few mV
XMB  nb nb VSS VSS sg13_lv_nmos w=2u l=1u $ as every consumer's diode (l = 1u for matching)
XMT  tail nb VSS VSS sg13_lv_nmos w=2u l=1u m=2 $ 20 uA tail: the output current is 16 x this
* --- input pair: 10 uA each in weak inversion (gm/I 18-32/V over corners, op); area for mismatch ---
XM1 x VCSET tail VSS sg13_lv_nmos w=32u l=1u $ feedback side
XM2 y VCMID tail VSS sg13_lv_nmos w=32u l=1u $ VC_MID side
* --- PMOS diode loads and their 16:1 and 1:1 copies (area for mismatch; their gates set the mirror poles) ---
XM3 x x VDD VDD sg13_lv_pmos w=8u l=1u
XM4 y y VDD VDD sg13_lv_pmos w=8u l=1u
XM5 VCSET y VDD VDD sg13_lv_pmos w=8u l=1u m=16 $ sources 16 x I(XM2)
XM6 z x VDD VDD sg13_lv_pmos w=8u l=1u $ turn-around, 1 x I(XM1)
* --- NMOS turn-around diode and the 16:1 sink: 1.8u/4u puts VGS7 near VDD/2 (offset), long for gds ---
XM7 z z VSS VSS sg13_lv_nmos w=1.8u l=4u
XM8 VCSET z VSS VSS sg13_lv_nmos w=1.8u l=4u m=16 $ sinks 16 x I(XM1)
* --- off: every mirror gate parked at its rail (minimum switches: their charge kicks VC_MID) ---
XMS2 nb prb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS3 x PRESET VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS4 y PRESET VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS5 z prb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vcbuf
