* lpf: second-order loop filter, R1 in series with C1, and C2, from VCTRL to VSS
* Values from the design review (D8): R1 18 kOhm, C1 31 pF, C2 1.6 pF (zero fc/4, pole 5 fc
* at fc about 1.1 MHz). One device each: change w/l here when the loop is re-derived from the
* measured Kvco. cap_cmim 1.5 fF/um2 (+ 0.04 fF/um edge), MINUS (bottom plate) to VSS;
* rppd 260 Ohm/sq. The pump's Icp reference resistor is 3 x R1 at the same width (cp, D8).
* PRESET high ties VCTRL and the C1 node VC1 to VCSET through two transmission gates: through
* VCTRL alone, C1 would charge through R1 (R1*C1 = 0.56 us). Each gate is 170-500 Ohm at tt and
* 245-760 Ohm at ss_hot (highest at mid-supply); at ss_hot a preset from 0.3 V to 0.57 V comes
* within 1 mV in 55 ns at VCTRL and 136 ns at the C1 node, from an ideal VCSET (VCSET must come
* from a low-impedance source). Off, the gates leak 2.5 nA into VCTRL at ss_hot with VCTRL at
* 0.3 VDD and VCSET at 0.5 VDD.
* GEAR high (acquisition, with the pump's 9 x Icp): RG in parallel with R1 through a transmission gate,
* R1/3 in all, so the loop's zero, pole and damping scale with its three times higher natural frequency.
.subckt lpf VCTRL PRESET GEAR VCSET VDD VSS
XR1   VCTRL VC1 VSS rppd w=1u l=69u $ R1 = 17.8 kOhm at res_typ (15.9k bcs, 20.0k wcs): 69 squares of 260 Ohm
XC1   VC1 VSS cap_cmim w=143.7u l=143.7u $ C1 = 31.0 pF
XC2   VCTRL VSS cap_cmim w=32.6u l=32.6u $ C2 = 1.60 pF
XMIP  PRB PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u $ PRB = not PRESET
XMIN  PRB PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN1  VCTRL PRESET VCSET VSS sg13_lv_nmos w=8u l=0.13u $ gate to VCTRL (with MP1)
XMP1  VCTRL PRB    VCSET VDD sg13_lv_pmos w=16u l=0.13u
XMN2  VC1   PRESET VCSET VSS sg13_lv_nmos w=8u l=0.13u $ gate to the C1 node
XMP2  VC1   PRB    VCSET VDD sg13_lv_pmos w=16u l=0.13u
XRG   VCTRL RGX VSS rppd w=1u l=33u $ 8.6 kOhm (33 squares) + the gate's 0.2-0.7 kOhm = R1/2: R1 || (R1/2) = R1/3
XMGI  GRB GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ GRB = not GEAR
XMGN  GRB GEAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNG  RGX GEAR VC1 VSS sg13_lv_nmos w=4u l=0.13u $ gate to the C1 node
XMPG  RGX GRB  VC1 VDD sg13_lv_pmos w=8u l=0.13u
.ends
