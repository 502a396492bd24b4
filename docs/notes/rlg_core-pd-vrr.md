# rlg_core: PD left vrr at mid-swing, and rlg_core drew 19.6 uA powered down

What failed: the startup bench's power-down figure (`ipd_ua`: rlg_core's supply current with PD
and RST high, VCTRL at 0.65 VDD, operating point) read 19.6 uA at sf, 1.2 V, -40 C against
0.01 uA at tt, 27 C and at most 2.0 uA elsewhere (row `ring_pd_current`, at most 5 uA; startup
bench at the five corners, -40/27/125 C). PD then held IB at VSS, pulled pb to VDD and opened
the VCTRL branch's foot: vti and the ring were off (vr 0.11 V).

Cause: vrr, the replica and injector supply, stayed up. With IB at VSS its OTA has no tail
current, and its output og, the gate of the PMOS pass device XMPS (16 um, L 0.13 um), is left to
leakage: a DC check at sf, -40 C found og at 1.11 V and vrr at 0.57 V. The replica's and
injector's high nodes sit at vrr, and 0.57 V is mid-swing at the inputs of their tap buffers
(first inverter on VDD), which then conduct from VDD to VSS. Holding vrr at VSS alone was worse
(37-64 uA, DC checks at sf -40 C, tt, ff 125 C): XMPS then conducted into the pull-down.

Fix: PD also pulls og to VDD (XMDO, PMOS 1 um, gate pdb), which turns XMPS off, and holds vrr
at VSS (XMDR, NMOS 1 um). DC checks with VCTRL at 0.65 VDD: 1.4 nA at sf, -40 C, 8 nA at tt,
27 C, 0.14 uA at ss, 1.14 V, 125 C, 0.59 uA at sf, 125 C, 1.45 uA at ff, 1.26 V, 125 C.
vrr is being rebuilt as a follower of vr (the design review, F4): its pass device must go off
with PD the same way, or XMDO goes with the OTA it serves.

Merged build: vrr is the flipped-voltage follower (pass device XMF2, gate fx); XMDO now pulls fx to
VDD and XMDR still holds vrr at VSS. The DC figures above were taken with the OTA; the startup
bench's row `ring_pd_current` judges the merged cell in the CI run (README results).

The merge failed in CI (startup bench, CI run 2026-12-20): rlg_core drew 111-532 uA in PD at all 15
points. Cause: XMDR held vrr at VSS while the follower's XMF1 (gate fs left floating) conducted
from fx, which XMDO pulls up, and XMF2 (gate fx, 0.79 V) sourced into vrr against XMDR; qn and cd,
new bias nodes, floated. Pulling fs to VDD instead forward-biased XMLS's drain into its well (vr).
Fix: PD holds qn and cd at VSS (XMDQ, XMDC), keeps XMDO, and no longer holds vrr: XMF1 pulls vrr to
VDD, the replica's nodes sit at full levels. DC checks of the startup bench's PD point (its own
deck, operating point only): 0.04 uA at ff, 1.26 V, -40 C; 0.05 uA at tt 27 C; 0.5 uA at ss,
1.14 V, 125 C; 2.6 uA at fs, 125 C; 5.5 uA at ff, 1.26 V, 125 C, over the row's 5 uA (leakage; not
yet traced to a device). After this change the startup bench was rerun at ff_cold, 125 C only: 5.46 uA
there, every other startup row met.

Traced (5.46 uA at ff, 1.26 V, 125 C): an operating point of the startup bench's PD point (same
sources, the bias cell, VCTRL at 0.65 VDD; `show all` on every device) gave the PD pull-up XMDO
4.1 uA. Of that, the follower's sinks leaked 1.7 uA with their gate qn held at VSS (XMFK 1.0 uA
from fx, XMSK 0.7 uA from vrr: 32 um and 20 um of NMOS at Vgs = 0, threshold about 0.10 V
there), and 2.4 uA went through XMF1 into vrr, held at VDD, and out through the off NMOS of the
replica and the injector (the injector's stage 0.55 + 0.18 uA, each replica stage about 0.3 uA).
The rest: the ring source XMPO 0.36 uA, XMDU 0.31 uA (pb's branch). It is subthreshold leakage
that grows 25-35 x from 27 to 125 C (ff, tt); the other corners stay under 2.6 uA, their
thresholds being higher.

Fix: an NMOS switch (gate pdb: on in operation, off in PD) in the drain of each sink, XMSF
(8 um, above XMFK) and XMSS (6 um, above XMSK). Off, the switch's source rises until its own
Vgs is negative, and the pair leaks under 0.1 uA. In operation XMSF drops 30-75 mV (fx
0.21 V or more with vr at 0.8-1.05 V, so XMFK's drain stays at 0.18 V or more, saturated); XMSS, above the standing sink,
runs as its cascode (its source 0.16-0.60 V under vrr), which leaves XMSK saturated (DC checks,
ss 1.14 V -40/125 C, tt, ff 1.26 V 125 C). The replica's and injector's leakage stays:
vrr must sit at a rail in PD (at VSS, XMF1's drain at VDD would forward-bias its well, which
is on vrr), and at VDD every stage has one NMOS off across the full supply. DC checks of the
PD point at the 15 points (own deck under build/, operating point only): 3.95 uA at ff,
1.26 V, 125 C; 1.6 uA at fs, 125 C; 1.1 uA at tt, 125 C; 1.0 uA at sf, 125 C; 0.3 uA at ss,
1.14 V, 125 C; at most 0.15 uA at 27 and -40 C.
The startup bench itself (signoff sim at ff_cold 125 C, 1.5 minutes) then read ipd_ua 3.95 uA,
every other startup row met there (ring_startup 99.9 %, ring_start_time 0.29 periods,
ring_reset_state 92.4 %, no reset crossings); at fs 125 C and tt 125 C (1.7 and 1.9 minutes)
1.60 and 1.12 uA, every startup row met. The other 12 points were not rerun with the bench.
