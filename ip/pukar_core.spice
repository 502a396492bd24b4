* PUKAR core: the leaf cells wired as the PUKAR architecture's "Loop" section draws them.
* Not a signoff cell (a listed parent would hide its children's layout): benches .include it.
* Controls that the controller drives (RLG_EN, PRESET, CPEN, GEAR, PD, RST, ALIGN, band, NSEL, GATE, OEN) are ports here.
*
* Ports: REF        50 MHz reference input
*        NSEL1 NSEL0  N = 7 + NSEL
*        B4..B0     band code (0 = highest frequency)
*        RLG_EN     realignment enable (gates WIN)
*        PRESET     ties VCTRL to VCSET, vcbuf's copy of VC_MID (band search and band steps; F3)
*        CPEN       charge pump enable
*        GEAR       acquisition gear: the pump's second source (9 x Icp in all) and R1/3 (cp, lpf)
*        PD         power-down: bias cell off, the whole vti off (F1)
*        RST        ring reset: a1 held low, a1b high until the sequencer releases it (F1)
*        ALIGN      phase-aligned start: two reference periods high just before the pump is released
*        GATE       frequency-count gate
*        OEN        output clock enable (corrector and buffer)
*        CLK_ADC    the ADC's sampling clock (0.5 pF outside)
*        CLKR       clk_ref, the controller's clock: the reference buffer's own copy of REF, rising
*                   with it, ahead of the replica (review F11; never REFD)
*        LK SLIP_UP SLIP_DN VC_HI VC_LO C7..C0  status to the controller
.subckt pukar_core REF NSEL1 NSEL0 B4 B3 B2 B1 B0 RLG_EN PRESET CPEN GEAR PD RST ALIGN GATE OEN
+ CLK_ADC CLKR LK SLIP_UP SLIP_DN VC_HI VC_LO C7 C6 C5 C4 C3 C2 C1 C0 VDD VSS
* bias: IB1 ring, IB2 pump, IB3 corrector, IB4 window comparators, IB5 vcbuf; window references
xbias PD ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi VDD VSS bias
* the realigned ring with its band bank, vti, replica, injector, switches and reference buffer
xrlg REF vctrl win B4 B3 B2 B1 B0 ib1 rstr PD a1 a1b a2 a2b a3b a4 refd refi CLKR VDD VSS rlg_core
* PFD: reference (refd, through its matched ref flop) against the retimed divider output; refd
* drives only the PFD (with its dummy) and lksense, the load that a3b carries (review F11)
xpfd refd divrt up upb dn dnb VDD VSS pfd
xcp up upb dn dnb CPEN GEAR vctrl ib2 VDD VSS cp
xlpf vctrl PRESET GEAR vcset VDD VSS lpf
* VCSET buffer: a copy of VC_MID for the preset, on only while PRESET is high (review F3); vcwin
* keeps its own references (the string's VCLO and VCHI taps)
xvcb vcmid PRESET ib5 vcset VDD VSS vcbuf
* divider clocked by the ring's own edge two stages ahead of the realigned node (review D1)
xdiv a3b NSEL1 NSEL0 eoc divrt VDD VSS divider
* window: a3b (two stages ahead of a1) samples the end-of-count, the injected edge closes it
* (review D2, F6)
xwin a3b eoc refi RLG_EN win VDD VSS wingen
* the ring stopped at its end of count and restarted by the reference (phase-aligned start)
xpha ALIGN eoc REF RST rstr VDD VSS phalign
xlk up dn refd LK SLIP_UP SLIP_DN VDD VSS lksense
xfc a1 GATE C7 C6 C5 C4 C3 C2 C1 C0 VDD VSS fcnt
xvcw vctrl vclo vchi ib4 VC_HI VC_LO VDD VSS vcwin
* duty-cycle corrector senses the output pin itself
xdcc a2 a2b OEN ib3 CLK_ADC dco VDD VSS dcc
xob dco CLK_ADC VDD VSS outbuf
.ends pukar_core
