* lksense: lock and slip sense from the PFD's UP and DN pulses.
* The PFD raises UP at the reference edge and DN at the feedback edge and resets both a reset delay
* (260-500 ps over corners) after the later one, so e = t(DN rises) - t(UP rises) is the phase error
* (positive: feedback late).
*
*   LATE  = DN rising samples UP delayed by TD   (1: the feedback came more than the threshold late)
*   EARLY = UP rising samples DN delayed by TD   (1: the feedback came more than the threshold early)
*   LK    = NOR(LATE, EARLY), sampled on the falling REFD edge (half a reference period after the
*           PFD's edges, when both flops have settled) and held for a reference period; the
*           controller reads it on the rising REFD edge, ten nanoseconds after it last moved.
*   SLIP_UP = UP sampled at REFD rising: UP still high a whole reference period after its edge,
*           so the next reference edge finds the PFD waiting (feedback missing: ring slow).
*   SLIP_DN = DN sampled at REFD falling and still high at the next REFD rising: DN high for over
*           half a reference period with no reference edge (the ring runs ahead by more than half a
*           period, on the way to the feedback edge the PFD drops). The feedback edge is not a pin
*           of this cell, so the DN side flags an error beyond about half a period early, ahead of
*           the slip itself; the UP side flags the slip (an error of a period less the REFD to REF delay).
* The slip flags change just after REFD rises and are held for one reference period.
*
* Flops: true-single-phase-clock (TSPC) flops drawn in sg13_lv, without reset (the kit flops they
* replace had theirs tied off). Each is three clocked stages; the second and third are dynamic in
* one clock phase. The longest a node floats: the third stage of the LATE/EARLY flops while UP/DN
* are low (under 20 ns); every other floating node at most half a reference period (10 ns).
* The LK and slip outputs are driven by static inverters.
*   lksense_ffp:  rising-edge flop,  QB = NOT D
*   lksense_ffpa: rising-edge flop,  QB = NOT (D1 AND D2) (the AND folded into the first stage)
*   lksense_ffn:  falling-edge flop, QB = NOT D
*   lksense_ffna: falling-edge flop, QB = NOT (D1 AND D2)
* Threshold: TD (two inverters, the second long-channel) plus the TSPC flop's set-up time (the time
* for its first stage to turn the second stage's nmos off), both gate delays, so the threshold
* follows the corner (design notes "lksense: LK threshold too wide, then corner-dependent" and
* "lksense: lean flops, and the threshold they moved"): LK high at +-140 ps and low at +-160 ps at
* tt; high at +-200 / low at +-240 at ss_hot; high at +-100 / low at +-140 at ff_cold.
* Devices: 4 x 9 + 2 x 11 in flops, 4 x 2 in output inverters, 2 x 4 in delays: 74 transistors.
* Loads (charge on a rising edge at tt, over VDD): UP 4.1 fF, DN 5.5 fF, REFD 8.7 fF (the kit-flop
* cut, same bench: 6.4, 9.3, 11.1 fF).

.subckt lksense_dly A X VDD VSS
* two inverters: the first small (its gate is the load on UP/DN), the second long-channel sets
* most of TD (about 150 ps at tt: the TSPC flop adds almost no set-up time)
XP1 n1 A VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XN1 n1 A VSS VSS sg13_lv_nmos w=0.15u l=0.25u
XP2 X n1 VDD VDD sg13_lv_pmos w=0.3u l=0.65u
XN2 X n1 VSS VSS sg13_lv_nmos w=0.15u l=0.65u
.ends lksense_dly

* rising-edge TSPC flop. CK low: X = NOT D, Y precharged high, QB floats.
* CK high: Y = NOT X (evaluated once: X can then only fall), QB = NOT Y = NOT D(at the edge).
.subckt lksense_ffp D CK QB VDD VSS
XP1 x1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2 X CK x1 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 X D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3 Y CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ precharge
XN2 Y X y1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN3 y1 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP4 QB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN4 QB CK q1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN5 q1 Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends lksense_ffp

* rising-edge TSPC flop with D = D1 AND D2: first stage a clocked NAND
.subckt lksense_ffpa D1 D2 CK QB VDD VSS
XP1A x1 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP1B x1 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2 X CK x1 VDD sg13_lv_pmos w=0.3u l=0.13u
XN1A X D1 xn VSS sg13_lv_nmos w=0.3u l=0.13u
XN1B xn D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP3 Y CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ precharge
XN2 Y X y1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN3 y1 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP4 QB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN4 QB CK q1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN5 q1 Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends lksense_ffpa

* falling-edge TSPC flop (the dual of lksense_ffp). CK high: X = NOT D, Y discharged, QB floats.
* CK low: Y = NOT X (X can then only rise), QB = NOT Y = NOT D(at the edge).
.subckt lksense_ffn D CK QB VDD VSS
XN1 x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2 X CK x1 VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 X D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN3 Y CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ predischarge
XP2 Y X y1 VDD sg13_lv_pmos w=0.5u l=0.13u
XP3 y1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN4 QB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP4 QB Y q1 VDD sg13_lv_pmos w=0.5u l=0.13u
XP5 q1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends lksense_ffn

* falling-edge TSPC flop with D = D1 AND D2: first stage a clocked NAND
.subckt lksense_ffna D1 D2 CK QB VDD VSS
XN1A x1 D1 xn VSS sg13_lv_nmos w=0.3u l=0.13u
XN1B xn D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2 X CK x1 VSS sg13_lv_nmos w=0.3u l=0.13u
XP1A X D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP1B X D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN3 Y CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ predischarge
XP2 Y X y1 VDD sg13_lv_pmos w=0.5u l=0.13u
XP3 y1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN4 QB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP4 QB Y q1 VDD sg13_lv_pmos w=0.5u l=0.13u
XP5 q1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends lksense_ffna

.subckt lksense_inv A X VDD VSS
* static output driver
XP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends lksense_inv

.subckt lksense UP DN REFD LK SLIP_UP SLIP_DN VDD VSS
XDU UP UPD VDD VSS lksense_dly
XDD DN DND VDD VSS lksense_dly
* LATEB = NOT LATE, EARLYB = NOT EARLY (third-stage nodes, held while UP/DN are low)
XFL UPD DN LATEB VDD VSS lksense_ffp
XFE DND UP EARLYB VDD VSS lksense_ffp
* LK = NOR(LATE, EARLY) = LATEB AND EARLYB, taken at REFD falling
XFK LATEB EARLYB REFD LKB VDD VSS lksense_ffna
XOK LKB LK VDD VSS lksense_inv
* slips
XFU UP REFD SUB VDD VSS lksense_ffp
XOU SUB SLIP_UP VDD VSS lksense_inv
XFA DN REFD DNHB VDD VSS lksense_ffn
XIA DNHB DNH VDD VSS lksense_inv
XFD DN DNH REFD SDB VDD VSS lksense_ffpa
XOD SDB SLIP_DN VDD VSS lksense_inv
.ends lksense
