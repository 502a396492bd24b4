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
* Band bank on one ring node N: 5 binary switched caps.
* Bit high = switch on = cap in = lower frequency. cap_cmim ~1.5 fF/um2.
* Unit cap 7.4 fF; with the node's own load (stage, latch, tap, wiring, off
* switches) f(0)/f(31) = 2.41 and steps of 2.0-4.3 % at tt (ring bench, schematic with
* the 20 fF wiring allowance that the drawn wires now replace, review D10).
* Binary weights: the step falls from the fast end to the slow end.
.subckt rlg_bank N B4 B3 B2 B1 B0 VSS
* no wiring allowance here: the extracted layout (layout/rlg_core.tcl) carries the drawn
* wires' load (review D10)
* switches: Ron x C ~ 20 ps for every bit (W doubles with C); L minimum
XC0 N n0 cap_cmim w=2.22u l=2.22u
XS0 n0 B0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XC1 N n1 cap_cmim w=2.22u l=4.44u
XS1 n1 B1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u
XC2 N n2 cap_cmim w=4.44u l=4.44u
XS2 n2 B2 VSS VSS sg13_lv_nmos w=2.2u l=0.13u
XC3 N n3 cap_cmim w=4.44u l=8.88u
XS3 n3 B3 VSS VSS sg13_lv_nmos w=4.4u l=0.13u
XC4 N n4 cap_cmim w=8.88u l=8.88u
XS4 n4 B4 VSS VSS sg13_lv_nmos w=8.8u l=0.13u
.ends rlg_bank

* ---------------------------------------------------------------------------
* The injector stage: rlg_stg scaled 2.5 x in width at the ring's L (0.26 um), so
* its delay follows the ring's over temperature and corner (an L = 0.13 um
* version drifted 67 ps against the ring's edge from -40 to 125 C). Drive 2.5 x a
* ring inverter, for beta (3 x gave 0.90 at tt with the vrr follower, 2.5 x 0.80);
* r1/r1b carry 2.5 x a next-stage gate, which slows r1 by a share of the stage
* delay that the lighter injector nodes give back.
* Cross-coupled inverters 2 x the ring's.
.subckt rlg_stg4 I IB O OB S VSS
XMN1 O  I  VSS VSS sg13_lv_nmos w=15u l=0.26u ng=5
XMP1 O  I  S   S   sg13_lv_pmos w=37.5u l=0.26u ng=10
XMN2 OB IB VSS VSS sg13_lv_nmos w=15u l=0.26u ng=5
XMP2 OB IB S   S   sg13_lv_pmos w=37.5u l=0.26u ng=10
XMN3 O  OB VSS VSS sg13_lv_nmos w=5u l=0.26u ng=2
XMP3 O  OB S   S   sg13_lv_pmos w=10u l=0.26u ng=2
XMN4 OB O  VSS VSS sg13_lv_nmos w=5u l=0.26u ng=2
XMP4 OB O  S   S   sg13_lv_pmos w=10u l=0.26u ng=2
.ends rlg_stg4

* The injector nodes' bank: rlg_bank with caps and switches 2 x: with the stage's
* own parasitics, ji's edge then lands where one window leaves a1's phase
* unchanged when the ring is locked, at every band (the ring bench's offset_ps,
* row replica_offset; its figures on the drawn block are in
* docs/notes/rlg_core-extracted-offset.md). The offset follows vrr against vr
* (vrr follower, below): 93 ps for 50 mV of vrr's mean at ff_cold 125 C
* (docs/notes/rlg_core-vrr-follower.md, tries 7 and 8).
.subckt rlg_bankj N B4 B3 B2 B1 B0 VSS
* no wiring allowance (40 fF, review D10): the drawn wires replace it
XC0 N n0 cap_cmim w=4.44u l=2.220u
XS0 n0 B0 VSS VSS sg13_lv_nmos w=1.10u l=0.13u
XC1 N n1 cap_cmim w=4.44u l=4.440u
XS1 n1 B1 VSS VSS sg13_lv_nmos w=2.20u l=0.13u ng=2
XC2 N n2 cap_cmim w=8.88u l=4.440u
XS2 n2 B2 VSS VSS sg13_lv_nmos w=4.40u l=0.13u ng=2
XC3 N n3 cap_cmim w=8.88u l=8.880u
XS3 n3 B3 VSS VSS sg13_lv_nmos w=8.80u l=0.13u ng=4
XC4 N n4 cap_cmim w=17.76u l=8.880u
XS4 n4 B4 VSS VSS sg13_lv_nmos w=17.60u l=0.13u ng=8
.ends rlg_bankj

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

* REFI's tap: rlg_tap with a 2 um first NMOS, which moves the first inverter's threshold
* down (it trips lower in ji's rising swing), and a 4 um output PMOS for REFI's load
* (wingen's 10.5 um of gates and 5 fF): 50 ps less lag than rlg_tap at ss, 1.14 V,
* 125 C (wingen bench refilag, first run with it: 184-212 ps against 229-263). The first PMOS
* stays 0.5 um: ji's high level is vrr, under VDD, and a wider one would conduct there.
.subckt rlg_tapr IN OUT VDD VSS
XMN1 m IN VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMP1 m IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN2 OUT m VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP2 OUT m VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends rlg_tapr

* ---------------------------------------------------------------------------
* RST high holds the ring (a1 low, a1b high); PD high turns the whole vti off (review F1).
.subckt rlg_core REF VCTRL WIN B4 B3 B2 B1 B0 IB RST PD A1 A1B A2 A2B A3B A4 REFD REFI CLKR VDD VSS

* --- vti: VCTRL and IB to the ring current --------------------------------
* IB (10 uA) sinks in a diode NMOS; long L for matching and low flicker
XMIB IB IB VSS VSS sg13_lv_nmos w=2u l=2u
* fixed part, two shares with opposite temperature slopes (review D5, F2): the bias
* cell's IB rises about 1.9 x from -40 to 125 C, and alone (3.35 x IB) it made the ring
* run 19 % faster hot than cold at tt. IB's share 1.2 x IB = 12 uA into the PMOS diode ...
XMIF pb IB VSS VSS sg13_lv_nmos w=2.4u l=2u
* ... and a Vgs/R share: XMC1, wide and long in weak inversion on 1/10 of the diode's
* current, sets its Vgs (0.23 V at tt, falling ~1.3 mV/K) across XRC through the follower
* XMC2, whose drain current (~21 uA at tt) the PMOS diode carries. The mix holds the ring's
* current near flat over temperature, so the ring keeps its own slow-down when hot (drift
* 8.2 % at tt, 7.5-9.4 % over the five corners, ring bench). A slow corner (higher Vgs)
* gets more current.
XMCX cd pb VDD VDD sg13_lv_pmos w=1.6u l=0.5u
XMC1 cd cg VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XMC2 pb cd cg VSS sg13_lv_nmos w=4u l=0.5u
XRC cg VSS VSS rppd w=0.5u l=21u
* VCTRL part: NMOS degenerated by Rv, ~(VCTRL - Vgs)/Rv, about 8 uA at 0.6 V; Rv
* sets Kvco (134, 127, 115 MHz/V at tt, -40, 27, 125 C with the bias cell; the
* Vgs/R share above follows the diode's current and adds to it). Its Vgs falls with
* temperature, which raises the current when hot against the ring's own slow-down
* (review D5). f moves 0.43 % per % of the fixed part.
XMV pb VCTRL sv VSS sg13_lv_nmos w=10u l=1u ng=2
XRV sv svs VSS rppd w=0.5u l=70u
* PMOS diode and the ring source: 1:20, ~0.8 mA into vr at VCTRL = 0.6 V;
* wide for a low saturation voltage (vr reaches 0.94 V at ss, 1.14 V, 125 C)
XMPD pb pb VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XMPO vr pb VDD VDD sg13_lv_pmos w=320u l=0.5u ng=64
* decoupling of the shared node (2 pF): the stages' edge currents come from
* here; vr ripples +-3 mV at 400 MHz. Drawn as three caps of 20.78 um (the kit's
* Magic generator draws at most 30 um a side): 1295 um2, as the 36 um cap's 1296
XCVR vr VSS cap_cmim w=20.78u l=20.78u m=3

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

* --- vrr: copy of vr for replica and injector (review D7, F4) -----------------
* Flipped-voltage follower with PMOS devices (no NMOS follower fits: vr reaches
* 0.95 V at 1.14 V). XMLS, source on vr, is a diode on I1 (XMLK): fs = vr - Vsg.
* XMF1 (its source on vrr, its drain fx) carries I2 = 16 x I1: XMFK sinks 20 x I1 from
* fx, of which XMUP's 4 x I1 comes through XRS. vrr sits one Vsg of XMF1 above fs; XMLS at
* 1.9 um (XMF1's density 0.95 x XMLS's) puts vrr's static level 2-20 mV above vr, so that
* the injected edge lands on a1's own edge over the corners (ring bench offset_ps; DC
* checks with vr forced: 1.6 um put vrr 18 mV lower, 2.4 um 24 mV higher).
* The pass device XMF2 sources every edge's charge; its gate g2 sits one fixed step above
* fx: XMUP's 4 x I1 (about 43 uA at tt) through XRS (5.2 kohm) gives 0.23 V at every corner
* (DC checks, tt, ss 1.14 V -40/125 C, ff 1.26 V 125 C). Without that step fx = g2 had to
* sit where XMF2 draws the follower's current, 0.81 V at ff, 1.26 V, 125 C, which is above
* fs + Vt of XMF1 (fs 0.35 V there): XMF1 fell into triode and vrr rose 63 mV above vr
* between the REF edges (ring bench at ff_cold 125 C: vrr's mean 44 mV above vr, offset_ps
* -54.0, the row's only miss; docs/notes/rlg_core-vrr-follower.md, try 7). With the step
* XMF1 stays saturated from ss, 1.14 V, -40 C (fx 0.24 V, XMFK still saturated) to ff, 1.26
* V, 125 C (fx 0.59 V); a smaller XMF2 instead (20 um, L 0.3 um) kept XMF1 saturated but
* left vrr 25 mV under vr at ss, 1.14 V, 125 C, where XMF2 has 0.2 V of headroom, and beta
* fell to 0.34 there. XCS (0.5 pF, several times XMF2's gate by estimate) carries fx's fast
* moves to g2:
* through XRS alone (5.2 kohm into XMF2's gate, about 0.4 ns) the loop answered an edge
* late, vrr drooped 92 mV and overshot to 0.93 V at tt, and offset_ps read +48 at tt
* 27 C (ring bench, realignment part); with XCS, 53 mV and +0.1 ps. The local loop (fx
* and g2) is the follower's only high-impedance node: its gain and speed come from I2,
* so that vrr answers within the replica's edge and is low-impedance at DC.
* Wells on the sources: no body effect between the matched pair.
* The follower's currents are copies of a quarter of the ring's own reference current
* (XMQP on pb, about 10 uA at tt into the diode XMQN; XMUP likewise on pb), which is near
* flat over temperature and largest at the slow corner: with IB's copies (IB falls to 6.4
* uA at ss, 1.14 V, -40 C) the follower drooped 85 mV at each REF edge there, against 47 mV
* at tt, and the replica offset reached +83 ps.
* XMSF and XMSS (gate pdb, on in operation) sit in the drains of the sinks XMFK and XMSK:
* in PD the sinks' gate qn is at VSS, but at ff, 1.26 V, 125 C these wide devices still
* leaked 1.7 uA from fx and vrr (held at VDD, below); the off switch above each cuts that
* to under 0.1 uA (PD, below).
XMQP qn pb VDD VDD sg13_lv_pmos w=4u l=0.5u
XMQN qn qn VSS VSS sg13_lv_nmos w=2u l=2u
XMLS fs fs vr vr sg13_lv_pmos w=1.9u l=0.26u
XMLK fs qn VSS VSS sg13_lv_nmos w=2u l=2u
XMF1 fx fs vrr vrr sg13_lv_pmos w=32u l=0.26u ng=8
XMFK fk qn VSS VSS sg13_lv_nmos w=40u l=2u ng=10
XMSF fx pdb fk VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMUP g2 pb VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XRS g2 fx VSS rppd w=0.5u l=10u
XCS g2 fx cap_cmim w=18u l=18u
XMF2 vrr g2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
* standing sink (10 x): XMF2 stays well on, and vrr comes down after an edge's overshoot
XMSK sk qn VSS VSS sg13_lv_nmos w=20u l=2u ng=4
XMSS vrr pdb sk VSS sg13_lv_nmos w=6u l=0.13u
* decoupling 19.2 pF (cap_cmim 113 x 113 um of area): holds vrr while the loop turns XMF2
* on at each REF edge; with XCS the whole follower stays under the 20 pF the review allows.
* Drawn as 16 caps of 28.25 um, the same area: one MIM may hold at most 5625 um2 (the kit's
* rule MIM.g) and the generator draws at most 30 um a side
XCRR vrr VSS cap_cmim w=28.25u l=28.25u m=16

* --- refbuf -------------------------------------------------------------------
* REF (50 MHz, full swing) to complementary logic, then three ring-like stages on
* vrr: r000 and r00 only shape the edge as a ring node's; r0 stands for a3b. REFD
* is r0's tap, the same buffer as A3B's on a3b, so at lock a3b and r0 coincide; REFD drives
* only the PFD's reference and lksense (with the PFD's dummy, the load that A3B carries).
XMR1N rn  REF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMR1P rn  REF VDD VDD sg13_lv_pmos w=2u l=0.13u
XMR2N rp  rn  VSS VSS sg13_lv_nmos w=2u l=0.13u
XMR2P rp  rn  VDD VDD sg13_lv_pmos w=4u l=0.13u
XMR3N rn2 rp  VSS VSS sg13_lv_nmos w=2u l=0.13u
XMR3P rn2 rp  VDD VDD sg13_lv_pmos w=4u l=0.13u
* CLKR: the controller's clock (clk_ref) from its own inverter on rn, ahead of the replica
* stages (review F11): its load never reaches REFD or the replica. Rises with REF. The kit's
* inv_1 size: drives the controller's clock input (20 fF) in about 60 ps, and adds rn no more
* load than XMR2's gate does
XMR4N CLKR rn VSS VSS sg13_lv_nmos w=1u l=0.13u
XMR4P CLKR rn VDD VDD sg13_lv_pmos w=2u l=0.13u
* r000 = inv(rn2) rises with REF; fixed 150 fF (a mid-band ring node) each side
XR000 rn2 rp r000 r000b vrr VSS rlg_stg
XC000 r000 VSS cap_cmim w=10u l=10u
XC000B r000b VSS cap_cmim w=10u l=10u
* r00 = inv(r000b) rises with REF
XR00 r000b r000 r00 r00b vrr VSS rlg_stg
XBR00  r00  B4 B3 B2 B1 B0 VSS rlg_bank
XBR00B r00b B4 B3 B2 B1 B0 VSS rlg_bank
* r0 = inv(r00b) rises with REF (as a3b); r0b (as a3)
XR0 r00b r00 r0 r0b vrr VSS rlg_stg
XBR0  r0  B4 B3 B2 B1 B0 VSS rlg_bank
XBR0B r0b B4 B3 B2 B1 B0 VSS rlg_bank
XTR0  r0  REFD VDD VSS rlg_tap
XTR0B r0b tr0b VDD VSS rlg_tap

* --- replica: r0 (above) and r1, ring stages on vrr loaded as ring nodes -----
* r1 = inv(r0) (as a4b)
XR1 r0  r0b r1 r1b vrr VSS rlg_stg
XBR1  r1  B4 B3 B2 B1 B0 VSS rlg_bank
XBR1B r1b B4 B3 B2 B1 B0 VSS rlg_bank
XTR1  r1  tr1  VDD VSS rlg_tap
XTR1B r1b tr1b VDD VSS rlg_tap
* r1/r1b's own load: the drawn a1/a1b lines carry about 20 fF more than the other ring nodes
* (docs/notes/rlg_core-extracted-offset.md); 2.2 x 4.4 um of MIM (about 15 fF with its strap) on
* r1 and r1b delays the replica's second stage by that share of a stage, so ji lands with a1
XCR1  r1  VDD cap_cmim w=2.2u l=4.4u
XCR1B r1b VDD cap_cmim w=2.2u l=4.4u

* --- injector: the replica's last stage, a strong ring stage ----------------
* ji = inv(r1) rises as a1 does; jib = inv(r1b). rlg_stg4 drives 2.5 x a ring
* inverter; its nodes carry a scaled bank (rlg_bankj) so that r1 plus ji take two
* ring-stage delays and ji's edge lands on a1's own edge at lock, at every band.
* No inverter sits between the replica and a1. Through rlgsw it outdrives the
* ring's stage 4, so that one window removes 0.6-0.9 of a1's error (row realign_beta,
* REF running; figures on the drawn block in docs/notes/rlg_core-extracted-offset.md).
XJ r1 r1b ji jib vrr VSS rlg_stg4
XBJ  ji  B4 B3 B2 B1 B0 VSS rlg_bankj
XBJB jib B4 B3 B2 B1 B0 VSS rlg_bankj

* --- rlgsw: transmission gates ji -> na1, jib -> na1b while WIN is high -------
XMWN winb WIN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMWP winb WIN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMG1N ji  WIN  na1  VSS sg13_lv_nmos w=8u  l=0.13u ng=2
XMG1P ji  winb na1  VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMG2N jib WIN  na1b VSS sg13_lv_nmos w=8u  l=0.13u ng=2
XMG2P jib winb na1b VDD sg13_lv_pmos w=16u l=0.13u ng=4

* --- REFI: logic copy of the injected edge (after ji, so never before it) -----
* rlg_tapr (below), not the ring's tap: the window closes on REFI, and with the vrr
* follower and the 2.5 x injector the ring's tap put REFI 229-263 ps after ji at ss,
* 1.14 V, 125 C, and the close 333 ps after it (wingen bench, 300 ps asked). The dummy on
* jib is the same cell, so ji and jib carry equal loads.
XTJ  ji  REFI VDD VSS rlg_tapr
XTJB jib tjib VDD VSS rlg_tapr

* --- ring reset and power-down (review F1) -------------------------------------
* RST high holds a1 low and, through stage 4, a1b high: NMOS pull-downs on na1 and
* on na4 (stage 4's input for a1b: a1b = inv(a4) is pulled up by the ring's own PMOS,
* so no pull-up has to fight a ring NMOS that vr's limited current cannot outdrive).
* Rest state: a1/a1b, a2/a2b, a3/a3b complementary, a4 = a4b = 0; on release na1 and
* na4 rise at once, the odd mode's next edges (first A1 edge 0.7-0.9 ns after RST falls
* at tt, startup bench). 4 um: the held nodes sink all of the current-fed ring's
* current (1.1-2 mA) against the ring's PMOS; na4 (stage 3's inverter and latch) stays
* at or below 0.16 V, 19 % of vr (DC checks at tt 27 C, ss/ff/sf/fs 125 C, ss/sf -40 C
* with the bias cell's current; worst ff, 1.26 V, 125 C, 17.9 uA); 2 um let na4 rise to
* 0.43 V at ss, 1.14 V, 125 C, and a1b fell with it to 0.28 V. The drains slow the ring
* by 0.35 % (tt, band 16, VC_MID).
* Without them the ring powers up latched in its even mode (a1 = a1b = 0.65 V at tt).
XMRA na1 RST VSS VSS sg13_lv_nmos w=4u l=0.13u
XMRD na4 RST VSS VSS sg13_lv_nmos w=4u l=0.13u
* PD high: IB held at VSS (XMIB, XMIF, vrr's tail and sink off), pb pulled to VDD
* (XMPD and the ring source XMPO off), and the VCTRL branch XMV/XRV opened at its
* foot by XMDV (a few hundred ohm on, against Rv's 36 kohm). The vrr follower: PD holds
* its bias node qn (XMDQ) and the drift share's node cd (XMDC) at VSS and pulls the pass
* device's gate fx to VDD (XMDO); vrr is then pulled up to VDD through XMF1, so that the
* replica's and injector's nodes sit at full logic levels and their tap buffers draw nothing.
* Merged with the PD devices sized for the earlier OTA-driven vrr (an NMOS holding vrr at
* VSS against the follower, and qn and cd left floating), rlg_core drew 111-532 uA in PD
* (startup bench, row ring_pd_current, 15 points, CI run 2026-12-20). DC checks of the
* startup bench's PD point after this change: 0.04 uA at ff, 1.26 V, -40 C; 0.05 uA at tt;
* 2.6 uA at fs, 125 C; 5.5 uA at ff, 1.26 V, 125 C, over the row's 5 uA. Traced there
* (device currents of that operating point): XMDO fed 4.1 uA, of which the follower's
* sinks XMFK (1.0 uA, from fx) and XMSK (0.7 uA, through XMF1 from vrr) leaked 1.7 uA with
* their gate qn at VSS, the replica's and injector's off NMOS 2.4 uA (their supply vrr at
* VDD), the ring source XMPO 0.36 uA. XMSF and XMSS (gate pdb) now open those sinks'
* drains in PD: 3.95 uA at ff, 1.26 V, 125 C (startup bench, signoff sim at ff_cold
* 125 C), 1.6 uA at fs, 125 C, at most 1.1 uA at the other points (DC checks of the same
* point; docs/notes/rlg_core-pd-vrr.md). XMDO's
* pull-up on fx also takes g2 to VDD through XRS (XMUP is off with pb at VDD).
* XMDU and XMDV move the ring by -0.04 % (tt, band 16, VC_MID).
XMDI pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMDN pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDB IB  PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMDU pb  pdb VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMDV svs pdb VSS VSS sg13_lv_nmos w=4u   l=0.13u
XMDO fx  pdb VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMDQ qn  PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMDC cd  PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends rlg_core
