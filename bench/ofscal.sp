* ofscal: the trim delay's characterisation (every code), its FB copy's match, REFD's load
* RIN and FBIN are driven by ideal 100 MHz squares with 40 ps edges, rising together; only rising
* edges are timed (the PFD's flops take those). Loads of the two outputs:
*   cell 1 (xo1): ROUT into the pfd's REF pin as the ofscal design note proposes it (the pfd's input
*     buffer sg13g2_buf_2 clocking its ref flop, and the pfd's REF dummy cut to 0.42 / 0.63 um),
*     FBOUT into a copy of the pfd's FB pin (the down flop's clock and the delay cell's input)
*   cell 2 (xo2): both into the pfd as it stands (its REF dummy 1.26 / 1.91 um)
* RIN of cell 1 shares its net with lksense (UP and DN held low), as REFD will.
* Each code is one short transient from the sources' initial state (uic: every node starts at 0 V,
* which is RIN's low state; 1 ns settles it before RIN rises): the first rising edge, timed with a
* 10 ps step ceiling. At tt against a run from the operating point with a 2 ps ceiling, code 0 read
* 501.15 against 501.51 ps and the steps to codes 1 and 2 agreed within 0.06 ps; a full run from the
* operating point took 50 s a code here (its gmin stepping fails: the unswitched MIMs' floating
* plates), this one 3.6 s.
* Figures (delays 50 % to 50 %, rising):
*   dly_c0_ps dly_c63_ps dly_c64_ps dly_c65_ps dly_c127_ps   RIN to ROUT at those codes (cell 1)
*   trim_range_lo_ps  d(64) - d(0); trim_range_hi_ps  d(127) - d(64)
*   trim_step_max_ps  the largest d(k+1) - d(k); trim_step_min_ps the least
*   trim_monotonic    1 when every step is positive
*   fb_match_ps       RIN to ROUT at code 64 less FBIN to FBOUT (cell 1)
*   fb_match_pfd_now_ps  the same with the pfd as it stands loading both outputs (cell 2)
*   refd_load_ff      the charge of RIN's rising edge over VDD, ofscal and lksense (cell 1's net)
*   divrt_load_ff     the charge of FBIN's rising edge over VDD (what DIVRT now drives)
*   trim.txt in the run folder: code, delay (ps) for every code
* The corner supplies models, temperature and .param vdd.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ofscal.spice
.include ../ip/pfd.spice
.include ../ip/lksense.spice
.param vdd=1.2
vdd vdd 0 {vdd}
* the code's bits, set by alter before each run
v6 t6 0 0
v5 t5 0 0
v4 t4 0 0
v3 t3 0 0
v2 t2 0 0
v1 t1 0 0
v0 t0 0 0
vrin rin 0 pulse(0 {vdd} 1n 40p 40p 5n 10n)
vfbin fbin 0 pulse(0 {vdd} 1n 40p 40p 5n 10n)
vrin2 rin2 0 pulse(0 {vdd} 1n 40p 40p 5n 10n)
vfbin2 fbin2 0 pulse(0 {vdd} 1n 40p 40p 5n 10n)
* the detector's inputs held low: the trim alone is characterised here
va1 a1 0 0
vjt jt 0 0
* cell 1, with the pfd's pins as proposed
xo1 rin fbin rout fbout a1 jt t6 t5 t4 t3 t2 t1 t0 early1 vdd 0 ofscal
xrb routb rout vdd 0 sg13g2_buf_2
xrf rq routb vdd vdd vdd 0 sg13g2_dfrbpq_1
xrdn rdm rout 0 0 sg13_lv_nmos w=0.42u l=0.13u
xrdp rdm rout vdd vdd sg13_lv_pmos w=0.63u l=0.13u
xff fq fqn fbout vdd vdd vdd 0 sg13g2_dfrbp_1
xfl fl fbout vdd 0 sg13g2_dlygate4sd1_1
xlk lo lo rin lk slu sld vdd 0 lksense
vlo lo 0 0
* cell 2, into the pfd as it stands
xo2 rin2 fbin2 rout2 fbout2 a1 jt t6 t5 t4 t3 t2 t1 t0 early2 vdd 0 ofscal
xp2 rout2 fbout2 up2 upb2 dn2 dnb2 vdd 0 pfd
.control
set num_threads=1
setplot const
let vddv = @vdd[dc]
let vh = 0.5*vddv
let dl = 0*vector(128)
let dm0 = 0
let dm2 = 0
let df1 = 0
let df2 = 0
let qr = 0
let qf = 0
let k = 0
while k < 128
  let r = k
  let b6 = floor(r/64)
  let r = r - 64*b6
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let vb = b6*vddv
  alter v6 dc = $&vb
  let vb = b5*vddv
  alter v5 dc = $&vb
  let vb = b4*vddv
  alter v4 dc = $&vb
  let vb = b3*vddv
  alter v3 dc = $&vb
  let vb = b2*vddv
  alter v2 dc = $&vb
  let vb = b1*vddv
  alter v1 dc = $&vb
  let vb = b0*vddv
  alter v0 dc = $&vb
  tran 1p 2.6n 0 10p uic
  meas tran ti when v(rin)=vh rise=1
  meas tran to when v(rout)=vh rise=1
  let dl[k] = (to - ti)*1e12
  if k eq 64
    meas tran tf when v(fbout)=vh rise=1
    meas tran ti2 when v(rin2)=vh rise=1
    meas tran to2 when v(rout2)=vh rise=1
    meas tran tf2 when v(fbout2)=vh rise=1
    let dm0 = (to - tf)*1e12
    let dm2 = (to2 - tf2)*1e12
    let ir = -i(vrin)
    let ifb = -i(vfbin)
    meas tran qrin integ ir from=0.95n to=2.5n
    meas tran qfbin integ ifb from=0.95n to=2.5n
    let qr = qrin/vddv*1e15
    let qf = qfbin/vddv*1e15
  end
  destroy all
  let k = k + 1
end
let smax = 0
let smin = 1e3
let mono = 1
let k = 0
while k < 127
  let s = dl[k+1] - dl[k]
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  if s <= 0
    let mono = 0
  end
  let k = k + 1
end
let dly_c0_ps = dl[0]
let dly_c63_ps = dl[63]
let dly_c64_ps = dl[64]
let dly_c65_ps = dl[65]
let dly_c127_ps = dl[127]
let trim_range_lo_ps = dl[64] - dl[0]
let trim_range_hi_ps = dl[127] - dl[64]
let trim_step_max_ps = smax
let trim_step_min_ps = smin
let trim_monotonic = mono
let fb_match_ps = dm0
let fb_match_pfd_now_ps = dm2
let refd_load_ff = qr
let divrt_load_ff = qf
echo "dly_c0_ps = $&dly_c0_ps"
echo "dly_c63_ps = $&dly_c63_ps"
echo "dly_c64_ps = $&dly_c64_ps"
echo "dly_c65_ps = $&dly_c65_ps"
echo "dly_c127_ps = $&dly_c127_ps"
echo "trim_range_lo_ps = $&trim_range_lo_ps"
echo "trim_range_hi_ps = $&trim_range_hi_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_monotonic = $&trim_monotonic"
echo "fb_match_ps = $&fb_match_ps"
echo "fb_match_pfd_now_ps = $&fb_match_pfd_now_ps"
echo "refd_load_ff = $&refd_load_ff"
echo "divrt_load_ff = $&divrt_load_ff"
let code = vector(128)
print code dl > trim.txt
.endc
.end
