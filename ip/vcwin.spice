* vcwin: control-voltage window comparators.
*   VC_HI high while VCTRL > VCHI (0.65 VDD), VC_LO high while VCTRL < VCLO (0.35 VDD),
*   each with internal hysteresis (at least 10 mV at every corner).
* IB: 10 uA from the bias cell, sunk in the diode MNB; every current here is mirrored from it.
* VCLO, VCHI come from a high-impedance divider: they see only gates.
*
* Each comparator is a differential pair whose loads are a diode in parallel with a cross-coupled
* pair of the same type (the cross-coupled devices BETA times the diodes' W/L: the positive feedback
* that gives the hysteresis, set by a ratio of like devices and the tail current, so it holds over
* corners), a common-source output stage mirroring one load diode 2:1 against half the tail current
* (the conducting diode carries I/(1+BETA), so a 1:1 mirror would never beat the sink), and an
* inverter. Hysteresis (40 us ramps): HI 28.7-36.6 mV, LO 23.8-34.9 mV over tt, ss_hot, ff_cold, sf, fs;
* 19.7-34.1 mV at ss, -40 C and ff, 125 C; trips within 18 mV of VCHI and VCLO. Mismatch not run.
*   HI: nmos pair (inputs near 0.65 VDD leave room under it), pmos loads.
*   LO: pmos pair (inputs near 0.35 VDD leave room above it), nmos loads.
* Currents: 10 uA tail + 5 uA output stage per comparator, plus 10 uA in the pmos bias branch:
* 37 uA from VDD at tt (measured, 45 uW) besides IB. VCTRL moves slowly (loop bandwidth about 1 MHz);
* the comparators' delay was not measured.
* Devices: 25 transistors.
.subckt vcwin VCTRL VCLO VCHI IB VC_HI VC_LO VDD VSS
* bias: IB into the diode; l = 1u for matching and output resistance
XMNB IB IB VSS VSS sg13_lv_nmos w=2u l=1u
* HI tail 10 uA, HI output-stage sink 5 uA
XMNT1 th IB VSS VSS sg13_lv_nmos w=2u l=1u
XMNS1 oh IB VSS VSS sg13_lv_nmos w=1u l=1u
* pmos bias branch (10 uA) -> LO tail 10 uA, LO output-stage source 5 uA
XMNP pb IB VSS VSS sg13_lv_nmos w=2u l=1u
XMPB pb pb VDD VDD sg13_lv_pmos w=6u l=1u
XMPT tl pb VDD VDD sg13_lv_pmos w=6u l=1u
XMPS ol pb VDD VDD sg13_lv_pmos w=3u l=1u

* ---- HI comparator: nmos pair, XH (VCTRL side) and YH (VCHI side) ----
* input pair: l = 0.5u, w = 4u for offset (a few mV) against the hysteresis
XMH1 xh VCTRL th VSS sg13_lv_nmos w=4u l=0.5u
XMH2 yh VCHI th VSS sg13_lv_nmos w=4u l=0.5u
* loads: diodes 1u/0.5u, cross-coupled BETA = 2 times that (the nmos pair, in stronger inversion than
* the pmos pair, needs the larger ratio for the same hysteresis)
XMH3 xh xh VDD VDD sg13_lv_pmos w=1u l=0.5u
XMH4 yh yh VDD VDD sg13_lv_pmos w=1u l=0.5u
XMH5 xh yh VDD VDD sg13_lv_pmos w=2u l=0.5u
XMH6 yh xh VDD VDD sg13_lv_pmos w=2u l=0.5u
* output stage: mirrors the VCHI side's diode against 5 uA: OH high while VCTRL < VCHI
XMH8 oh yh VDD VDD sg13_lv_pmos w=2u l=0.5u
XMH9 VC_HI oh VDD VDD sg13_lv_pmos w=1u l=0.13u
XMH10 VC_HI oh VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- LO comparator: pmos pair, XL (VCTRL side) and YL (VCLO side) ----
XML1 xl VCTRL tl VDD sg13_lv_pmos w=8u l=0.5u
XML2 yl VCLO tl VDD sg13_lv_pmos w=8u l=0.5u
* loads: diodes 0.5u/0.5u, cross-coupled BETA = 1.5 times that
XML3 xl xl VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XML4 yl yl VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XML5 xl yl VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XML6 yl xl VSS VSS sg13_lv_nmos w=0.75u l=0.5u
* output stage: mirrors the VCTRL side's diode against 5 uA: OL low while VCTRL < VCLO
XML8 ol xl VSS VSS sg13_lv_nmos w=1u l=0.5u
XML9 VC_LO ol VDD VDD sg13_lv_pmos w=1u l=0.13u
XML10 VC_LO ol VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vcwin
