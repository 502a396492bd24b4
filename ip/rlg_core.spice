* rlg_core: realigned ring of PUKAR (IHP SG13G2, sg13_lv, 1.2 V)
* Ring (four pseudo-differential current-fed stages crossed at a4 -> a1), vti,
* 5-bit band bank, replica supply VRR, refbuf, replica, injector, rlgsw, taps.
* Ports as in the PUKAR blocks list (cell rlg_core).
*
* Nodes inside: vr  = the ring's shared node (fed by the vti PMOS source)
*                vrr = the replica/injector supply, a buffered copy of vr
*                na1 na1b na2 na2b na3 na3b na4 na4b = ring nodes a1..a4b
*                (swing 0..vr; prefixed n: SPICE names are case-blind, A1 is a pin)
* Ring timing (blocks list, "Ring timing"): a1 = inv(a4b), a1b = inv(a4),
* a2 = inv(a1), a3 = inv(a2), a4 = inv(a3) and likewise for the b nodes.

* ---------------------------------------------------------------------------
* One pseudo-differential stage on supply S: O = inv(I), OB = inv(IB), with
* weak cross-coupled inverters holding O and OB complementary.
.subckt rlg_stg I IB O OB S VSS
* main inverters: L = 2 x min for flicker; W sets vr ~0.85-0.95 V at the
* ring current (vr must leave >= 0.2 V for the PMOS source at 1.14 V)
XMN1 O  I  VSS VSS sg13_lv_nmos w=6u  l=0.26u ng=2
XMP1 O  I  S   S   sg13_lv_pmos w=15u l=0.26u ng=4
XMN2 OB IB VSS VSS sg13_lv_nmos w=6u  l=0.26u ng=2
XMP2 OB IB S   S   sg13_lv_pmos w=15u l=0.26u ng=4
* weak latch, 0.4 x main: strong enough to kill the even-mode (common-mode)
* latch-up of the 8-inverter loop, weak enough to leave the stage delay to the
* main inverters
XMN3 O  OB VSS VSS sg13_lv_nmos w=2.5u l=0.26u
XMP3 O  OB S   S   sg13_lv_pmos w=5u   l=0.26u
XMN4 OB O  VSS VSS sg13_lv_nmos w=2.5u l=0.26u
XMP4 OB O  S   S   sg13_lv_pmos w=5u   l=0.26u
.ends rlg_stg

* ---------------------------------------------------------------------------
* Band bank on one ring node N: wiring allowance plus 5 binary switched caps.
* Bit high = switch on = cap in = lower frequency. cap_cmim ~1.5 fF/um2.
* Unit cap 5.4 fF ~ 4.6 % of the node's ~117 fF at code 0 (step <= 5 %);
* 31 units ~ 1.45 x C(code 0): f(0)/f(31) ~ 2.4.
.subckt rlg_bank N B4 B3 B2 B1 B0 VSS
* wiring allowance (review D10): 20 fF on every ring and replica node
XCW N VSS cap_cmim w=3.65u l=3.65u
* switches: Ron x C ~ 20 ps for every bit (W doubles with C); L minimum
XC0 N n0 cap_cmim w=1.9u l=1.9u
XS0 n0 B0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XC1 N n1 cap_cmim w=1.9u l=3.8u
XS1 n1 B1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XC2 N n2 cap_cmim w=3.8u l=3.8u
XS2 n2 B2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XC3 N n3 cap_cmim w=3.8u l=7.6u
XS3 n3 B3 VSS VSS sg13_lv_nmos w=3.2u l=0.13u
XC4 N n4 cap_cmim w=7.6u l=7.6u
XS4 n4 B4 VSS VSS sg13_lv_nmos w=6.4u l=0.13u
.ends rlg_bank

* ---------------------------------------------------------------------------
* Tap buffer: ring node (0..vr) to full-swing logic at VDD. The first inverter
* is NMOS-heavy so that its threshold sits near vr/2; the second drives a pin
* of 2-4 kit-cell inputs (~10 fF). Dummies (no pin) use the same cell.
.subckt rlg_tap IN OUT VDD VSS
XMN1 m IN VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMP1 m IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN2 OUT m VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP2 OUT m VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends rlg_tap

* ---------------------------------------------------------------------------
.subckt rlg_core REF VCTRL WIN B4 B3 B2 B1 B0 IB A1 A1B A2 A2B A3B A4 REFD REFI VDD VSS

* --- vti: VCTRL and IB to the ring current --------------------------------
* IB (10 uA) sinks in a diode NMOS; long L for matching and low flicker
XMIB IB IB VSS VSS sg13_lv_nmos w=2u l=2u
* fixed part: 3.6 x IB = 36 uA into the PMOS diode
XMIF pb IB VSS VSS sg13_lv_nmos w=7.2u l=2u ng=2
* VCTRL part: degenerated NMOS, ~(VCTRL - Vgs)/Rv ~ 4 uA at 0.6 V; its Vgs
* falls with temperature, which raises f when hot (drift weighting, review D5)
XMV pb VCTRL sv VSS sg13_lv_nmos w=10u l=1u ng=2
XRV sv VSS VSS rppd w=0.5u l=100u
* PMOS diode and the ring source: 1:20, ~0.8 mA into vr at VCTRL = 0.6 V
XMPD pb pb VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMPO vr pb VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32
* decoupling of the shared node: the stages' edge currents come from here
XCVR vr VSS cap_cmim w=36u l=36u

* --- ring ---------------------------------------------------------------------
XS1 na1  na1b na2  na2b vr VSS rlg_stg
XS2 na2  na2b na3  na3b vr VSS rlg_stg
XS3 na3  na3b na4  na4b vr VSS rlg_stg
* crossed: na1 = inv(na4b), na1b = inv(na4)
XS4 na4b na4  na1  na1b vr VSS rlg_stg
XB1  na1  B4 B3 B2 B1 B0 VSS rlg_bank
XB1B na1b B4 B3 B2 B1 B0 VSS rlg_bank
XB2  na2  B4 B3 B2 B1 B0 VSS rlg_bank
XB2B na2b B4 B3 B2 B1 B0 VSS rlg_bank
XB3  na3  B4 B3 B2 B1 B0 VSS rlg_bank
XB3B na3b B4 B3 B2 B1 B0 VSS rlg_bank
XB4  na4  B4 B3 B2 B1 B0 VSS rlg_bank
XB4B na4b B4 B3 B2 B1 B0 VSS rlg_bank
* taps: pins on na1 na1b na2 na2b na3b na4, dummies on na3 na4b
XT1  na1  A1  VDD VSS rlg_tap
XT1B na1b A1B VDD VSS rlg_tap
XT2  na2  A2  VDD VSS rlg_tap
XT2B na2b A2B VDD VSS rlg_tap
XT3  na3  t3  VDD VSS rlg_tap
XT3B na3b A3B VDD VSS rlg_tap
XT4  na4  A4  VDD VSS rlg_tap
XT4B na4b t4b VDD VSS rlg_tap

* --- vrr: copy of vr for replica and injector (review D7) ------------------
* NMOS-input OTA, 10 uA tail; drives a PMOS pass device; 40 uA standing sink
* keeps the pass device in its gm; own decoupling cap. Gate cap sets the
* dominant pole. vrr above vr raises og and throttles the pass device.
XMOT ot IB VSS VSS sg13_lv_nmos w=2u l=2u
XMO1 og1 vrr ot VSS sg13_lv_nmos w=4u l=0.5u
XMO2 og  vr  ot VSS sg13_lv_nmos w=4u l=0.5u
XMO3 og1 og1 VDD VDD sg13_lv_pmos w=2u l=0.5u
XMO4 og  og1 VDD VDD sg13_lv_pmos w=2u l=0.5u
XMPS vrr og VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMSK vrr IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XCOG og VDD cap_cmim w=12u l=12u
XCRR vrr VSS cap_cmim w=60u l=60u

* --- refbuf -------------------------------------------------------------------
* REF (50 MHz, full swing) to complementary logic; the last refbuf stage is a
* ring-like stage on vrr (r0, r0b), band-loaded and tapped like na3b, so that
* REFD's last buffers mirror the tap buffer of A3B and r0 stands for na3b.
XMR1N rn  REF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMR1P rn  REF VDD VDD sg13_lv_pmos w=2u l=0.13u
XMR2N rp  rn  VSS VSS sg13_lv_nmos w=2u l=0.13u
XMR2P rp  rn  VDD VDD sg13_lv_pmos w=4u l=0.13u
XMR3N rn2 rp  VSS VSS sg13_lv_nmos w=2u l=0.13u
XMR3P rn2 rp  VDD VDD sg13_lv_pmos w=4u l=0.13u
* r0 = inv(rn2) rises with REF (as na3b); r0b = inv(rp) (as na3)
XR0 rn2 rp r0 r0b vrr VSS rlg_stg
XBR0  r0  B4 B3 B2 B1 B0 VSS rlg_bank
XBR0B r0b B4 B3 B2 B1 B0 VSS rlg_bank
XTR0  r0  REFD VDD VSS rlg_tap
XTR0B r0b tr0b VDD VSS rlg_tap

* --- replica: two ring stages on vrr, same node load --------------------------
* r1 = inv(r0) (as na4b), r2 = inv(r1) (as na1)
XR1 r0  r0b r1 r1b vrr VSS rlg_stg
XR2 r1  r1b r2 r2b vrr VSS rlg_stg
XBR1  r1  B4 B3 B2 B1 B0 VSS rlg_bank
XBR1B r1b B4 B3 B2 B1 B0 VSS rlg_bank
XBR2  r2  B4 B3 B2 B1 B0 VSS rlg_bank
XBR2B r2b B4 B3 B2 B1 B0 VSS rlg_bank
XTR1  r1  tr1  VDD VSS rlg_tap
XTR1B r1b tr1b VDD VSS rlg_tap
XTR2  r2  tr2  VDD VSS rlg_tap
XTR2B r2b tr2b VDD VSS rlg_tap

* --- injector: inverter pair on vrr ------------------------------------------
* ji = inv(r2b) rises with r2 (the na1 edge); jib = inv(r2). Gate area equal to a
* ring stage's main inverter so r2/r2b see the load na1/na1b see.
XMJN  ji  r2b VSS VSS sg13_lv_nmos w=6u  l=0.26u ng=2
XMJP  ji  r2b vrr vrr sg13_lv_pmos w=15u l=0.26u ng=4
XMJBN jib r2  VSS VSS sg13_lv_nmos w=6u  l=0.26u ng=2
XMJBP jib r2  vrr vrr sg13_lv_pmos w=15u l=0.26u ng=4

* --- rlgsw: transmission gates ji -> na1, jib -> na1b while WIN is high ----------
XMWN winb WIN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMWP winb WIN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMG1N ji  WIN  na1  VSS sg13_lv_nmos w=4u l=0.13u
XMG1P ji  winb na1  VDD sg13_lv_pmos w=8u l=0.13u
XMG2N jib WIN  na1b VSS sg13_lv_nmos w=4u l=0.13u
XMG2P jib winb na1b VDD sg13_lv_pmos w=8u l=0.13u

* --- REFI: logic copy of the injected edge (after ji, so never before it) -------
XTJ  ji  REFI VDD VSS rlg_tap
XTJB jib tjib VDD VSS rlg_tap
.ends rlg_core
