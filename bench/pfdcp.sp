* pfdcp: static phase error of PFD and pump, with mismatch
* REF (REFD) and A3B are 50 MHz squares with 100 ps edges. A3B clocks a replica of the
* divider's retime flop (buf_2, dfrbpq_1), whose output is the PFD's FB, as DIVRT is in the loop;
* so the offset printed is between the edges the loop aligns, REFD and A3B. The pump drives
* VCTRL held at 0.5 VDD by a source; its charge is integrated over each 20 ns period.
* Periods (A3B after REF): +50 ps, 0, -50 ps, +2 ns, -2 ns; the flops start reset (.ic).
*   spe_ps       A3B delay after REF at zero net charge, linear between the two small offsets that
*                bracket it (positive: the loop locks with A3B late)
*   spe_abs_ps   |spe_ps|: the specification's static phase error (limit 50 ps)
*   icp_ua       (Iup + Idn)/2, from the slopes dQ/dt between +-50 ps and +-2 ns
*   mismatch_pct (Iup - Idn)/icp (dynamic: includes the pump's switching charge at +-2 ns)
*   icp_r1_v     icp times a copy of the filter's R1
*   treset_ps    width of UP at zero offset (the PFD's minimum pulse: reset delay)
*   tref_up_ps   REF rise to UP rise; tfb_dn_ps FB rise to DN rise; trefq_ps ref-flop clk-to-q
*   trefw_ps     width of the ref flop's pulse
* Mismatch: the kit's mos/res/cap _mismatch sections (signoff draws one sample a run).
* KLU, ngspice's other sparse solver, with the static phase error equal to Sparse's to every printed digit (tt, 2 samples)
* (docs/notes/ci-time-solver-options.md)
.option klu
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include sg13g2_stdcell.spice
.include ../ip/pfd.spice
.include ../ip/cp.spice
.param vdd=1.2
.option chgtol=1e-15
* chgtol: the default 10 fC charge tolerance lets the step control miss the 0.1 fC that
* matter here (docs/notes/cp-bench-accuracy.md)
vdd vdd 0 {vdd}
vc vc 0 {0.5*vdd}
ven en 0 {vdd}
* the acquisition gear off: the locked loop's pump
vgear gear 0 0
iib vdd ib 10u
vref refd 0 pwl(
+ 0 0 3.000n 0 3.100n {vdd} 13.000n {vdd}
+ 13.100n 0 23.000n 0 23.100n {vdd} 33.000n {vdd}
+ 33.100n 0 43.000n 0 43.100n {vdd} 53.000n {vdd}
+ 53.100n 0 63.000n 0 63.100n {vdd} 73.000n {vdd}
+ 73.100n 0 83.000n 0 83.100n {vdd} 93.000n {vdd}
+ 93.100n 0
+ )
va3b a3b 0 pwl(
+ 0 0 3.050n 0 3.150n {vdd} 13.000n {vdd}
+ 13.100n 0 23.000n 0 23.100n {vdd} 33.000n {vdd}
+ 33.100n 0 42.950n 0 43.050n {vdd} 53.000n {vdd}
+ 53.100n 0 65.000n 0 65.100n {vdd} 73.000n {vdd}
+ 73.100n 0 81.000n 0 81.100n {vdd} 93.000n {vdd}
+ 93.100n 0
+ )
vrtb rtb 0 pwl(
+ 0 0 1n 0 1.100n {vdd} 13.000n {vdd}
+ 13.100n 0 14.000n 0 14.100n {vdd} 33.000n {vdd}
+ 33.100n 0 34.000n 0 34.100n {vdd} 53.000n {vdd}
+ 53.100n 0 54.000n 0 54.100n {vdd} 73.000n {vdd}
+ 73.100n 0 74.000n 0 74.100n {vdd} 93.000n {vdd}
+ 93.100n 0 94.000n 0 94.100n {vdd}
+ )
* the divider's retime flop: D high, reset 10 ns after each edge (DIVRT falls one ring period on)
xbt a3bb a3b vdd 0 sg13g2_buf_2
xft fb a3bb vdd rtb vdd 0 sg13g2_dfrbpq_1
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
tran 1n 101.000n
meas tran qa0 find v(qint) at=0.000n
meas tran qb0 find v(qint) at=20.000n
let qp0 = qb0 - qa0
meas tran qa1 find v(qint) at=20.000n
meas tran qb1 find v(qint) at=40.000n
let qp1 = qb1 - qa1
meas tran qa2 find v(qint) at=40.000n
meas tran qb2 find v(qint) at=60.000n
let qp2 = qb2 - qa2
meas tran qa3 find v(qint) at=60.000n
meas tran qb3 find v(qint) at=80.000n
let qp3 = qb3 - qa3
meas tran qa4 find v(qint) at=80.000n
meas tran qb4 find v(qint) at=100.000n
let qp4 = qb4 - qa4
meas tran tup3 when v(up)={0.5*vdd} rise=2
meas tran tupf3 when v(up)={0.5*vdd} fall=2
meas tran tdn3 when v(dn)={0.5*vdd} rise=2
meas tran tfb3 when v(fb)={0.5*vdd} rise=2
meas tran trq3 when v(xpfd.refq)={0.5*vdd} rise=2
meas tran trqf3 when v(xpfd.refq)={0.5*vdd} fall=2
meas tran tref3 when v(refd)={0.5*vdd} rise=2
meas tran ir1 find i(vr1) at=1n
let dsm = 50e-12
let dbg = 2e-9
let iup = (qp3 - qp0)/(dbg - dsm)
let idn = (qp2 - qp4)/(dbg - dsm)
let icp = (iup + idn)/2
if qp1 > 0
  let spe = -dsm*qp1/(qp1 - qp2)
else
  let spe = -dsm*qp1/(qp0 - qp1)
end
let spe_ps = spe*1e12
let spe_abs_ps = abs(spe_ps)
let icp_ua = icp*1e6
let mismatch_pct = 100*(iup - idn)/icp
let icp_r1_v = -icp/ir1
let treset_ps = (tupf3 - tup3)*1e12
let tref_up_ps = (tup3 - tref3)*1e12
let tfb_dn_ps = (tdn3 - tfb3)*1e12
let trefq_ps = (trq3 - tref3)*1e12
let trefw_ps = (trqf3 - trq3)*1e12
echo "spe_ps = $&spe_ps"
echo "spe_abs_ps = $&spe_abs_ps"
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
