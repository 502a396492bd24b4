* cp: charge pump, Icp = 0.45*VDD/R1 by design (31.8 uA at tt, 26.6 ss_hot, 38.2 ff_cold), up/down matched by an amplifier
*
* Icp*R1 (design review D8): the down sources mirror MPV (through MPV2 and MNR), whose current
* is VR/RS with VR = 0.45 VDD from an rppd divider and RS = 3 x R1 (same rppd width as the
* filter's R1), so Icp*R1 = 0.45 VDD whatever the rppd sheet resistance and temperature.
* Up/down matching: the pump's sources always conduct and the switches steer their current
* either to VCTRL or to VB, which buffer A2 holds at VCTRL. A dummy branch (the same sources,
* switches held on) meets at Y; amplifier A1 holds Y at VCTRL by trimming the up sources
* (PT), so that up and down currents agree at the output's voltage.
* A1 and A2 have NMOS and PMOS input pairs in parallel: VCTRL spans 0.3-0.7 VDD, beyond either
* pair alone at 1.14 V.
* EN low: PT to VDD and NG to VSS, so the first pump gives no current either way; EN does not gate
* the gear (below), whose sources mirror PG, which A0 keeps regulated with EN low, and whose switches
* follow GEAR and UP/DN alone: EN low turns the pump off only with GEAR low, so GEAR must be low
* whenever EN is low (the controller raises GEAR only in ACQ and STEP_WAIT, with CPEN high).
* IB: 10 uA from the bias cell into MNB (IB at 0.42 V, tt). Draws 0.14 mA from VDD at tt.
* GEAR high (the controller, while the loop acquires with realignment off): a second pump of 8 x Icp
* (240 uA) adds to the first, so that Icp is 9 x; the filter's R1 falls to R1/3 with it (lpf), which
* keeps the damping and makes the loop three times as fast (docs/notes/loop-acquisition-gear.md).
* Its sources come from their own short-L mirrors of MPV (accuracy does not matter during
* acquisition) and are switched at their drains by gates of UP and DN with GEAR: GEAR low leaves
* them without current and their switches off, so the locked loop's pump is the first one alone.
.subckt cp UP UPB DN DNB EN GEAR VCTRL IB VDD VSS
* --- bias from IB
XMNB  IB  IB  VSS VSS sg13_lv_nmos w=2u l=1u $ IB diode, 10 uA
XMNB2 PB  IB  VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA into the PMOS bias diode
XMPB  PB  PB  VDD VDD sg13_lv_pmos w=4u l=1u $ PMOS tail bias
* --- Icp reference: S held at VR = 0.45 VDD, current VR/RS = 0.15 VDD/R1 (10 uA)
XRT   VDD VR  VSS rppd w=0.5u l=254u $ 132 kOhm: divider top (0.55 VDD), 5 uA
XRB   VR  VSS VSS rppd w=0.5u l=208u $ 108 kOhm: divider bottom (0.45 VDD)
XRS   S   VSS VSS rppd w=1u l=207u $ 54 kOhm = 3 x R1 (lpf: w=1u l=69u)
XMPV  S   PG  VDD VDD sg13_lv_pmos w=8u l=1u $ reference, 10 uA
XMPV2 NG  PG  VDD VDD sg13_lv_pmos w=8u l=1u $ copy of MPV: 10 uA into the NMOS diode
XMNR  NG  NG  VSS VSS sg13_lv_nmos w=5u l=5u $ one unit of MNS: the down sources are 3 of these
* A0: PMOS-input OTA (input common mode 0.45 VDD), output PG
XMT0  T0  PB  VDD VDD sg13_lv_pmos w=4u l=1u $ 10 uA tail
XM01  A01 S   T0  VDD sg13_lv_pmos w=4u l=0.5u $ + input (S up: PG up, less current)
XM02  PG  VR  T0  VDD sg13_lv_pmos w=4u l=0.5u $ - input
XM03  A01 A01 VSS VSS sg13_lv_nmos w=2u l=1u $ mirror load
XM04  PG  A01 VSS VSS sg13_lv_nmos w=2u l=1u
XCPG  PG  VDD cap_cmim w=30u l=30u $ 1.4 pF: dominant pole of the reference loop, holds PG through switching
* --- pump: sources always on; switches steer to VCTRL (UP, DN high) or to VB
* Switch widths (design review F13): with the output and off-path switches equal, the charge of a
* period at zero offset moved with VCTRL (static error +39 ps at 0.7 VDD, -25 ps at 0.3 VDD, tt, no
* mismatch) in proportion to the PMOS switches' width at 0.7 VDD and the NMOS switches' at 0.3 VDD:
* the switches' edge charge, which passes through P (N) into whichever path is on. The output switch
* at half the off-path one's width balances it: -1 to +3 ps over 0.3-0.7 VDD (the note on the static
* phase error's spread, its VCTRL 0.7 attempt 2).
XMPS  P   PT  VDD VDD sg13_lv_pmos w=8u l=1u m=3 $ up source, 30 uA, |Vdsat| about 0.15 V; gate trimmed by A1
XMNS  N   NG  VSS VSS sg13_lv_nmos w=5u l=5u m=3 $ down source, 3 x MNR = 30 uA; 75 um2 against mismatch, W/L = 1 keeps it saturated at VCTRL = 0.3 VDD
XMPU  VCTRL UPB P VDD sg13_lv_pmos w=2u l=0.13u $ up to the output; half MPUB: the two switches' edge charges through P cancel at any VCTRL (above)
XMPUB VB    UP  P VDD sg13_lv_pmos w=4u l=0.13u $ up to the off path; twice MPU (above)
XMNU  VCTRL DN  N VSS sg13_lv_nmos w=1u l=0.13u $ down from the output; half MNUB, as MPU
XMNUB VB    DNB N VSS sg13_lv_nmos w=2u l=0.13u $ down from the off path; twice MNU
* --- dummy branch: equal sources, switches held on, node Y
XMPD  PD  PT  VDD VDD sg13_lv_pmos w=8u l=1u m=3 $ replica of MPS; its gm (>> A1's) keeps the Miller loop stable
XMND  ND  NG  VSS VSS sg13_lv_nmos w=5u l=5u m=3 $ replica of MNS
XMPDS Y   VSS PD  VDD sg13_lv_pmos w=2u l=0.13u $ replica of the on switch MPU
XMNDS Y   VDD ND  VSS sg13_lv_nmos w=1u l=0.13u $ replica of the on switch MNU
* A1: holds Y at VCTRL through PT, the up sources' gate (0.6-0.8 V, inside the output range of
* whichever input pair is on); 2.5 uA tails keep its gm well under MPD's
XMT1  T1  IB  VSS VSS sg13_lv_nmos w=0.5u l=1u $ 2.5 uA
XM11  A11 Y     T1 VSS sg13_lv_nmos w=4u l=0.5u $ + input (Y up: PT up, less up current)
XM12  PT  VCTRL T1 VSS sg13_lv_nmos w=4u l=0.5u
XM13  A11 A11 VDD VDD sg13_lv_pmos w=4u l=1u
XM14  PT  A11 VDD VDD sg13_lv_pmos w=4u l=1u
XMT2  T2  PB  VDD VDD sg13_lv_pmos w=1u l=1u $ 2.5 uA
XM15  A12 Y     T2 VDD sg13_lv_pmos w=4u l=0.5u $ + input
XM16  PT  VCTRL T2 VDD sg13_lv_pmos w=4u l=0.5u
XM17  A12 A12 VSS VSS sg13_lv_nmos w=2u l=1u
XM18  PT  A12 VSS VSS sg13_lv_nmos w=2u l=1u
XCC   PT  Y   cap_cmim w=20u l=20u $ 0.6 pF Miller compensation across MPD
* A2: unity-gain buffer, VB = VCTRL; CVB carries the off-path charge while UP and DN differ
XMT3  T3  IB  VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA
XM21  A21 VCTRL T3 VSS sg13_lv_nmos w=4u l=0.5u
XM22  VB  VB    T3 VSS sg13_lv_nmos w=4u l=0.5u
XM23  A21 A21 VDD VDD sg13_lv_pmos w=4u l=1u
XM24  VB  A21 VDD VDD sg13_lv_pmos w=4u l=1u
XMT4  T4  PB  VDD VDD sg13_lv_pmos w=4u l=1u $ 10 uA
XM25  A22 VCTRL T4 VDD sg13_lv_pmos w=4u l=0.5u
XM26  VB  VB    T4 VDD sg13_lv_pmos w=4u l=0.5u
XM27  A22 A22 VSS VSS sg13_lv_nmos w=2u l=1u
XM28  VB  A22 VSS VSS sg13_lv_nmos w=2u l=1u
XCVB  VB  VSS cap_cmim w=36u l=36u $ 2 pF: 30 uA for 1 ns moves VB 15 mV
* --- enable
XMEI  ENB EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ ENB = not EN
XMEN  ENB EN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPE  PT  EN  VDD VDD sg13_lv_pmos w=1u l=0.13u $ EN low: up sources off (overrides A1's 2.5 uA)
XMNE  NG  ENB VSS VSS sg13_lv_nmos w=4u l=0.13u $ EN low: down sources off (sinks MPV2's 10 uA at a few mV)
* --- acquisition gear: 8 x Icp more while GEAR is high (EN does not gate it)
XMGI  GRB GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ GRB = not GEAR
XMGN  GRB GEAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPV3 GS  PG  VDD VDD sg13_lv_pmos w=8u l=1u $ a third copy of MPV: 10 uA while PG is regulated, EN high or low
XMGS  NGB GRB GS  VDD sg13_lv_pmos w=1u l=0.13u $ passes it only while GEAR is high
XMNRG NGB NGB VSS VSS sg13_lv_nmos w=1u l=0.25u $ boost diode; L = 0.25u: 24 x its width stays small at the drain
XMNGO NGB GRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ GEAR low: boost down sources off
XMNR2 PGB NGB VSS VSS sg13_lv_nmos w=1u l=0.25u $ 10 uA into the PMOS boost diode
XMPRG PGB PGB VDD VDD sg13_lv_pmos w=3u l=0.25u $ PMOS boost diode
XMPGO PGB GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ GEAR low: boost up sources off
XMPSG PU2 PGB VDD VDD sg13_lv_pmos w=3u l=0.25u m=22 $ boost up source, 240 uA at VCTRL = VDD/2 (22 units: the PMOS diode runs 10 % high through MNR2)
XMNSG NU2 NGB VSS VSS sg13_lv_nmos w=1u l=0.25u m=24 $ boost down source, 240 uA
* switch drives: UGB = not (UP and GEAR), DG = DN and GEAR (= not (DNB or GRB)); 1 um inputs load the PFD little
XMA1  UGB UP   VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA2  UGB GEAR VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA3  UGB UP   A3X VSS sg13_lv_nmos w=1u l=0.13u
XMA4  A3X GEAR VSS VSS sg13_lv_nmos w=1u l=0.13u
XMO1  O1X DNB  VDD VDD sg13_lv_pmos w=2u l=0.13u
XMO2  DG  GRB  O1X VDD sg13_lv_pmos w=2u l=0.13u
XMO3  DG  DNB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMO4  DG  GRB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPU2 VCTRL UGB PU2 VDD sg13_lv_pmos w=8u l=0.13u $ boost up switch: about 70 mV at 240 uA
XMNU2 VCTRL DG  NU2 VSS sg13_lv_nmos w=4u l=0.13u $ boost down switch
* GEAR low leaves GS, PU2 and NU2 between devices that are all off: tie them to their rails (no
* node without a DC path; the fit bench's pump deck failed its operating point at fs, -40 C, without)
XMGU  GS  GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ GS to VDD: MPV3 without Vds
XMPUU PU2 GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ PU2 to VDD: the up boost source without Vds
XMNDD NU2 GRB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NU2 to VSS: the down boost source without Vds
.ends
