* bias: constant-gm (beta-multiplier) current reference with start-up and power-down,
* five 10 uA PMOS mirror outputs and the VCLO/VCMID/VCHI reference divider.
* Ports: PD IB1 IB2 IB3 IB4 IB5 VCLO VCMID VCHI VDD VSS
*   PD high: core, start-up and divider off; IB1..IB5 float off (VBP at VDD), VC* at VSS.
*   IB1 ring, IB2 pump, IB3 corrector, IB4 window comparators, IB5 the VCSET buffer (vcbuf):
*   each sources 10 uA into the consumer's diode-connected NMOS (vcbuf opens its path while
*   PRESET is low, and IB5 then rests at VDD with no current).
*   VCLO/VCMID/VCHI = 0.35/0.50/0.65 VDD from a 7:3:3:7 rppd string (about 4 uA); gates only.
.subckt bias PD IB1 IB2 IB3 IB4 IB5 VCLO VCMID VCHI VDD VSS
* --- core: I = 2/(un Cox (W/L)1 R^2) (1 - 1/sqrt(K))^2, K = 4 ---
* M1 diode and M2 (4x) set the current with RS; L = 2u for low drain-voltage sensitivity.
XM1 vbn vbn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XM2 vbp vbn nrs VSS sg13_lv_nmos w=2u l=2u ng=1 m=4
* RS = 12.2 kohm: 10.1 uA at tt, 1.2 V, 27 C. As a constant-gm reference the current follows
* 1/(mobility RS^2): 6.3 uA (ss, 1.14 V, -40 C) to 17.9 uA (ff, 1.26 V, 125 C).
XRS nrs VSS VSS rppd w=1u l=47u
* PMOS mirror: M4 diode on the K side, M3 feeds M1; L = 1u for output resistance.
XM3 vbn vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM4 vbp vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
* --- outputs: copies of M3/M4 ---
XM5 IB1 vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM6 IB2 vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM7 IB3 vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM8 IB4 vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM9 IB5 vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
* --- start-up: while vbn is low, MS2 is off, MS3 lifts su and MS1 pulls vbp down ---
* MS3: weak, long PMOS load (well under 1 uA); MS2 (M1's size) pulls su to VSS once the core runs.
XMS3 su PD VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XMS2 su vbn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMS1 vbp su VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* --- power-down: vbp to VDD, vbn and su to VSS ---
XMI1 pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMI2 pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 vbp pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 vbn PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP3 su PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* --- reference divider: 7:3:3:7 by length at equal width; PMOS switch MPD opens it in PD ---
* MPD (4u/0.13u) adds about 0.25 kohm: RD1 is 0.5u shorter than RD4 to make up for it.
XMPD ntop PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRD1 ntop VCHI VSS rppd w=0.5u l=201.5u
XRD2 VCHI VCMID VSS rppd w=0.5u l=86.6u
XRD3 VCMID VCLO VSS rppd w=0.5u l=86.6u
XRD4 VCLO VSS VSS rppd w=0.5u l=202u
.ends bias
