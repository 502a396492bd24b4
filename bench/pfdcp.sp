* pfdcp: static phase error of PFD and pump, with mismatch
* REF (REFD) and A3B are 50 MHz squares with 100 ps edges. A3B clocks a replica of the
* divider's retime flop (buf_2, divider_dfrbpq_x4), whose output is the PFD's FB, as DIVRT is in the loop;
* so the offset printed is between the edges the loop aligns, REFD and A3B. The pump drives
* VCTRL held at vcf x VDD by a source (vcf = 0.5; a row's `at` sets 0.3 or 0.7); its charge is
* integrated over each 20 ns period.
* Periods (A3B after REF): W0 0, W1 0 (warm-up), then the measured +50 ps, 0, -50 ps, +2 ns, -2 ns.
* Warm-up (design review F13): the flops' inner latches start in any state (.ic sets only their
* outputs), so the ref flop may fire at t = 0 and the first period carry a start-up pulse (120 fC at
* ff, 1.26 V, 125 C, sample 2, against 1.9 fC for Icp x 50 ps) that also pulls VB down 60 mV, which
* A2 restores with a time constant of about 13 ns. Two periods at zero offset let both settle
* before the first measured one (docs/notes/pfdcp-bench-warm-up.md).
*   spe_ps       A3B delay after REF at zero net charge, linear between the two small offsets that
*                bracket it (positive: the loop locks with A3B late)
*   spe_abs_ps   |spe_ps|: the specification's static phase error (limit 50 ps)
*   icp_ua       (Iup + Idn)/2, from the slopes dQ/dt between +-50 ps and +-2 ns
*   mismatch_pct (Iup - Idn)/icp (dynamic: includes the pump's switching charge at +-2 ns)
*   icp_r1_v     icp times a copy of the filter's R1
*   treset_ps    width of UP at zero offset (the PFD's minimum pulse: reset delay)
*   tref_up_ps   REF rise to UP rise; tfb_dn_ps FB rise to DN rise; trefq_ps ref-flop clk-to-q
*   trefw_ps     width of the ref flop's pulse (all four in the measured zero-offset period)
* Consistency (design review F13): a run is consistent when
*   (1) the zero-charge point is bracketed: the charge at +50 ps is positive, at -50 ps negative
*       (else |spe| is over 50 ps, or the charges are not a pump's);
*   (2) the small-offset slopes agree with the large-offset ones: between 0 and +50 ps the charge
*       grows at the up current, between -50 ps and 0 at the down current, so slope_up_ratio =
*       ((Q(+50) - Q(0))/50 ps)/Iup and slope_dn_ratio = ((Q(0) - Q(-50))/50 ps)/Idn lie in
*       0.5-1.5: a sound run differs from 1 only by the reset's timing moving with whichever flop
*       arrives last and by the charge meter's 0.1-0.4 fC on 1.3-1.9 fC (0.72-1.29 in 500 runs, five
*       corners at -40/27/125 C, 25 samples each); the run that F13 found read -101;
*   (3) the up and down slopes agree: |mismatch_pct| <= 20 (the plan's 1 % static match plus the
*       switching charge at +-2 ns: -2.2 to 4.7 % in the same 500 runs; F13's run read -904);
*   (4) the warm-up has settled: the second warm-up period's charge equals the measured zero-offset
*       period's within 0.8 x Icp x 50 ps (settle_ps within +-40 ps; the meter's own spread reads
*       -16 to 8 ps in the same 500 runs, F13's start-up charge about 3000 ps).
* Mismatch: the kit's mos/res/cap _mismatch sections (signoff draws one sample a run).
* KLU, ngspice's other sparse solver, with the static phase error equal to Sparse's to every printed digit (tt, 2 samples)
* (docs/notes/ci-time-solver-options.md)
.option klu
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include sg13g2_stdcell.spice
.include ../ip/pfd.spice
.include ../ip/divider.spice
.include ../ip/cp.spice
.param vdd=1.2
* VCTRL as a fraction of VDD (the plan's control range is 0.3-0.7 VDD)
.param vcf=0.5
.option chgtol=1e-15
* chgtol: the default 10 fC charge tolerance lets the step control miss the 0.1 fC that
* matter here (docs/notes/cp-bench-accuracy.md)
vdd vdd 0 {vdd}
vc vc 0 {vcf*vdd}
ven en 0 {vdd}
* the acquisition gear off: the locked loop's pump
vgear gear 0 0
iib vdd ib 10u
* REF rises at 3 ns into each 20 ns period
vref refd 0 pwl(
+ 0 0 3.000n 0 3.100n {vdd} 13.000n {vdd}
+ 13.100n 0 23.000n 0 23.100n {vdd} 33.000n {vdd}
+ 33.100n 0 43.000n 0 43.100n {vdd} 53.000n {vdd}
+ 53.100n 0 63.000n 0 63.100n {vdd} 73.000n {vdd}
+ 73.100n 0 83.000n 0 83.100n {vdd} 93.000n {vdd}
+ 93.100n 0 103.000n 0 103.100n {vdd} 113.000n {vdd}
+ 113.100n 0 123.000n 0 123.100n {vdd} 133.000n {vdd}
+ 133.100n 0
+ )
* A3B: 0, 0 (warm-up), +50 ps, 0, -50 ps, +2 ns, -2 ns after REF
va3b a3b 0 pwl(
+ 0 0 3.000n 0 3.100n {vdd} 13.000n {vdd}
+ 13.100n 0 23.000n 0 23.100n {vdd} 33.000n {vdd}
+ 33.100n 0 43.050n 0 43.150n {vdd} 53.000n {vdd}
+ 53.100n 0 63.000n 0 63.100n {vdd} 73.000n {vdd}
+ 73.100n 0 82.950n 0 83.050n {vdd} 93.000n {vdd}
+ 93.100n 0 105.000n 0 105.100n {vdd} 113.000n {vdd}
+ 113.100n 0 121.000n 0 121.100n {vdd} 133.000n {vdd}
+ 133.100n 0
+ )
vrtb rtb 0 pwl(
+ 0 0 1n 0 1.100n {vdd} 13.000n {vdd}
+ 13.100n 0 14.000n 0 14.100n {vdd} 33.000n {vdd}
+ 33.100n 0 34.000n 0 34.100n {vdd} 53.000n {vdd}
+ 53.100n 0 54.000n 0 54.100n {vdd} 73.000n {vdd}
+ 73.100n 0 74.000n 0 74.100n {vdd} 93.000n {vdd}
+ 93.100n 0 94.000n 0 94.100n {vdd} 113.000n {vdd}
+ 113.100n 0 114.000n 0 114.100n {vdd} 133.000n {vdd}
+ 133.100n 0 134.000n 0 134.100n {vdd}
+ )
* the divider's retime flop: D high, reset 10 ns after each edge (DIVRT falls one ring period on)
xbt a3bb a3b vdd 0 sg13g2_buf_2
xft fb a3bb vdd rtb vdd 0 divider_dfrbpq_x4
xpfd refd fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en gear vc ib vdd 0 cp
* charge meter: FQ copies the source current of VC into CQ, so v(qint) is the charge (C) that the
* pump delivered, integrated by the simulator's own formula (an integral of sampled currents is not);
* RQ (tau 1 ms) only gives the node a DC path, and keeps its start value (VC's leakage x 1 mOhm)
* far below the fC steps, as meas keeps 7 digits
fq 0 qint vc 1
cq qint 0 1
rq qint 0 1m
* a copy of the filter's R1 (lpf: rppd w=1u l=69u), for Icp*R1 (design review D8)
xr1 r1a 0 0 rppd w=1u l=69u
vr1 r1a 0 1
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.refq)=0 v(fb)=0
.control
set num_threads=1
tran 1n 141.000n
* the charge of each period: W1 (20-40 ns), then the measured +50 ps, 0, -50 ps, +2 ns, -2 ns
meas tran q20 find v(qint) at=20.000n
meas tran q40 find v(qint) at=40.000n
meas tran q60 find v(qint) at=60.000n
meas tran q80 find v(qint) at=80.000n
meas tran q100 find v(qint) at=100.000n
meas tran q120 find v(qint) at=120.000n
meas tran q140 find v(qint) at=140.000n
let qw = q40 - q20
let qp = q60 - q40
let qz = q80 - q60
let qm = q100 - q80
let qbp = q120 - q100
let qbm = q140 - q120
* timing in the measured zero-offset period (60-80 ns)
meas tran tup3 when v(up)={0.5*vdd} rise=1 td=60n
meas tran tupf3 when v(up)={0.5*vdd} fall=1 td=60n
meas tran tdn3 when v(dn)={0.5*vdd} rise=1 td=60n
meas tran tfb3 when v(fb)={0.5*vdd} rise=1 td=60n
meas tran trq3 when v(xpfd.refq)={0.5*vdd} rise=1 td=60n
meas tran trqf3 when v(xpfd.refq)={0.5*vdd} fall=1 td=60n
meas tran tref3 when v(refd)={0.5*vdd} rise=1 td=60n
meas tran ir1 find i(vr1) at=1n
let dsm = 50e-12
let dbg = 2e-9
let iup = (qbp - qp)/(dbg - dsm)
let idn = (qm - qbm)/(dbg - dsm)
let icp = (iup + idn)/2
let mismatch_pct = 100*(iup - idn)/icp
let slope_up_ratio = (qp - qz)/dsm/iup
let slope_dn_ratio = (qz - qm)/dsm/idn
let settle_ps = 1e12*(qw - qz)/icp
if qz > 0
  let spe = -dsm*qz/(qz - qm)
else
  let spe = -dsm*qz/(qp - qz)
end
let spe_ps = spe*1e12
* consistency (header): every condition must hold
let consistent = 1
if qp <= 0
  let consistent = 0
end
if qm >= 0
  let consistent = 0
end
if slope_up_ratio < 0.5
  let consistent = 0
end
if slope_up_ratio > 1.5
  let consistent = 0
end
if slope_dn_ratio < 0.5
  let consistent = 0
end
if slope_dn_ratio > 1.5
  let consistent = 0
end
if abs(mismatch_pct) > 20
  let consistent = 0
end
if abs(settle_ps) > 40
  let consistent = 0
end
let spe_lin_ps = spe_ps
if consistent < 1
  let spe_ps = 9999
end
let spe_abs_ps = abs(spe_ps)
let icp_ua = icp*1e6
let icp_r1_v = -icp/ir1
let treset_ps = (tupf3 - tup3)*1e12
let tref_up_ps = (tup3 - tref3)*1e12
let tfb_dn_ps = (tdn3 - tfb3)*1e12
let trefq_ps = (trq3 - tref3)*1e12
let trefw_ps = (trqf3 - trq3)*1e12
echo "consistent = $&consistent"
echo "spe_ps = $&spe_ps"
echo "spe_abs_ps = $&spe_abs_ps"
echo "spe_lin_ps = $&spe_lin_ps"
echo "slope_up_ratio = $&slope_up_ratio"
echo "slope_dn_ratio = $&slope_dn_ratio"
echo "settle_ps = $&settle_ps"
echo "icp_ua = $&icp_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "icp_r1_v = $&icp_r1_v"
echo "treset_ps = $&treset_ps"
echo "tref_up_ps = $&tref_up_ps"
echo "tfb_dn_ps = $&tfb_dn_ps"
echo "trefq_ps = $&trefq_ps"
echo "trefw_ps = $&trefw_ps"
.endc
.end
