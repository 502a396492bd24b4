* vcbuf bench: the VCSET buffer presets the real loop filter from either window end (review F3)
*
* Two copies of the same circuit run side by side in one transient, each as the product wires it:
* the bias cell (its IB5 into vcbuf's IB, its VCMID tap into vcbuf's VCMID, nothing ideal between),
* vcbuf, and the lpf with its PRESET gates between VCSET and VCTRL / the C1 node. The charge pump is
* off during a preset (the controller's sequence), so nothing else drives VCTRL.
*   copy "lo": VCTRL and the C1 node start at VC_LO = 0.35 VDD; copy "hi": at VC_HI = 0.65 VDD
*   (.ic, released at t = 0; the bias cell and the off vcbuf take their own operating point, and
*   VCSET rests wherever the off buffer's leakage leaves it).
* Sequence: PRESET low until T0 = 20 ns (vcbuf off), high for 300 ns, low again at T1 = 320 ns.
* Accuracy: VCTRL within 5 mV of VC_MID. The band search reads fcnt's count (0.4 % of f0 a count,
* 13-18 mV of VCTRL at Kvco 90-120 MHz/V) with VCTRL at VC_MID: 5 mV is at most 0.6 MHz (0.15 %),
* under 0.4 of one count. VC_MID is the bias cell's own
* tap, read before PRESET rises (vm_lo, vm_hi: the reference that the buffer is meant to copy).
* Figures:
*   settle_{vctrl,vc1}_{lo,hi}_ns  from PRESET rising (T0) to the last time that VCTRL (or the C1
*                   node) is more than 5 mV from VC_MID before T1; a copy that never gets there
*                   reads 300 ns
*   settle_ns       the largest of the four (the row: at most 200 ns)
*   offset_{lo,hi}_mv  mean VCTRL minus VC_MID over the last 50 ns of the preset (270-320 ns)
*   offset_mv       the one of the two with the larger magnitude, signed
*   ion_ua          current into vcbuf (VDD and IB) at the end of the preset, copy lo
*   ioff_na         current drawn while PRESET is low: the largest of (VDD + IB) and VSS currents,
*                   both copies, averaged over 5-18 ns (before the preset) and 420-470 ns (100 ns
*                   after it, with VCSET left at VC_MID)
*   vcset0_{lo,hi}  VCSET at 18 ns, where the off buffer has left it (V)
*   vcmid_kick_mv   largest excursion of VC_MID (either copy) after PRESET rises, its fall included:
*                   the input pair's gate charge taken from (and given back to) the 75 kOhm tap
*                   when the buffer turns on (off)
*   vcref_kick_mv   the same for VCHI and VCLO (the window comparators' taps of the same string)
*   vcmid_back_ns   from T0 to the last time that VC_MID (either copy) is more than 1 mV from its
*                   value before the preset
*   vcref_back_off_ns  from T1 (PRESET falling) to the last time that VC_MID, VCHI or VCLO (either
*                   copy) is more than 1 mV from its value before the preset
* KLU, ngspice's other sparse solver, with its 28 values at tt equal to Sparse's to every printed digit
* (docs/notes/ci-time-solver-options.md)
.option klu
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vcbuf.spice
.include ../ip/lpf.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vpre preset 0 pwl(0 0 20n 0 20.1n {vdd} 320n {vdd} 320.1n 0)
* the acquisition gear off (as during a preset: the controller raises GEAR only with the pump on)
vgear gear 0 0

* ---- copy lo: from VC_LO ----
xbl pd ib1l ib2l ib3l ib4l ibl vclol vcmidl vchil vdd 0 bias
* zero-volt meters: vcbuf's IB, VDD and VSS currents
vmil ibl ibml 0
vmdl vdd vddl 0
vmsl vssl 0 0
xvl vcmidl preset ibml vcsetl vddl vssl vcbuf
xll vctrll preset gear vcsetl vdd 0 lpf

* ---- copy hi: from VC_HI ----
xbh pd ib1h ib2h ib3h ib4h ibh vcloh vcmidh vchih vdd 0 bias
vmih ibh ibmh 0
vmdh vdd vddh 0
vmsh vssh 0 0
xvh vcmidh preset ibmh vcseth vddh vssh vcbuf
xlh vctrlh preset gear vcseth vdd 0 lpf

.ic v(vctrll)={0.35*vdd} v(xll.vc1)={0.35*vdd} v(vctrlh)={0.65*vdd} v(xlh.vc1)={0.65*vdd}

.control
set num_threads=1
option method=trap
tran 0.1n 470n 0 0.2n
* VC_MID before the preset
meas tran vm_lo find v(vcmidl) at=18n
meas tran vm_hi find v(vcmidh) at=18n
meas tran vcset0_lo find v(vcsetl) at=18n
meas tran vcset0_hi find v(vcseth) at=18n
* settling: last time outside +-5 mV of VC_MID, before PRESET falls
let tol = 5m
let win = (time lt 320n)
let e_vctrl_lo = abs(v(vctrll) - vm_lo) gt tol
let e_vc1_lo = abs(v(xll.vc1) - vm_lo) gt tol
let e_vctrl_hi = abs(v(vctrlh) - vm_hi) gt tol
let e_vc1_hi = abs(v(xlh.vc1) - vm_hi) gt tol
let settle_vctrl_lo_ns = (vecmax(e_vctrl_lo * win * time) - 20n) * 1e9
let settle_vc1_lo_ns = (vecmax(e_vc1_lo * win * time) - 20n) * 1e9
let settle_vctrl_hi_ns = (vecmax(e_vctrl_hi * win * time) - 20n) * 1e9
let settle_vc1_hi_ns = (vecmax(e_vc1_hi * win * time) - 20n) * 1e9
let settle_ns = settle_vctrl_lo_ns
if settle_vc1_lo_ns > settle_ns
  let settle_ns = settle_vc1_lo_ns
end
if settle_vctrl_hi_ns > settle_ns
  let settle_ns = settle_vctrl_hi_ns
end
if settle_vc1_hi_ns > settle_ns
  let settle_ns = settle_vc1_hi_ns
end
* residual offset at the end of the preset
meas tran vend_lo avg v(vctrll) from=270n to=320n
meas tran vend_hi avg v(vctrlh) from=270n to=320n
let offset_lo_mv = (vend_lo - vm_lo) * 1e3
let offset_hi_mv = (vend_hi - vm_hi) * 1e3
let offset_mv = offset_lo_mv
if abs(offset_hi_mv) > abs(offset_lo_mv)
  let offset_mv = offset_hi_mv
end
* currents: on (end of the preset) and off (before and after it)
meas tran ion_dd avg i(vmdl) from=270n to=320n
meas tran ion_ib avg i(vmil) from=270n to=320n
let ion_ua = (ion_dd + ion_ib) * 1e6
meas tran i1_dd_lo avg i(vmdl) from=5n to=18n
meas tran i1_ib_lo avg i(vmil) from=5n to=18n
meas tran i1_ss_lo avg i(vmsl) from=5n to=18n
meas tran i2_dd_lo avg i(vmdl) from=420n to=470n
meas tran i2_ib_lo avg i(vmil) from=420n to=470n
meas tran i2_ss_lo avg i(vmsl) from=420n to=470n
meas tran i1_dd_hi avg i(vmdh) from=5n to=18n
meas tran i1_ib_hi avg i(vmih) from=5n to=18n
meas tran i1_ss_hi avg i(vmsh) from=5n to=18n
meas tran i2_dd_hi avg i(vmdh) from=420n to=470n
meas tran i2_ib_hi avg i(vmih) from=420n to=470n
meas tran i2_ss_hi avg i(vmsh) from=420n to=470n
let ioffs = vector(8)
let ioffs[0] = abs(i1_dd_lo) + abs(i1_ib_lo)
let ioffs[1] = abs(i1_ss_lo)
let ioffs[2] = abs(i2_dd_lo) + abs(i2_ib_lo)
let ioffs[3] = abs(i2_ss_lo)
let ioffs[4] = abs(i1_dd_hi) + abs(i1_ib_hi)
let ioffs[5] = abs(i1_ss_hi)
let ioffs[6] = abs(i2_dd_hi) + abs(i2_ib_hi)
let ioffs[7] = abs(i2_ss_hi)
let ioff_na = vecmax(ioffs) * 1e9
* VC_MID's excursion while the buffer turns on and works
let pre = (time gt 20n) * win
let post = time gt 20n
let kick_lo = vecmax(post * abs(v(vcmidl) - vm_lo))
let kick_hi = vecmax(post * abs(v(vcmidh) - vm_hi))
let vcmid_kick_mv = kick_lo * 1e3
if kick_hi > kick_lo
  let vcmid_kick_mv = kick_hi * 1e3
end
meas tran vh_lo find v(vchil) at=18n
meas tran vh_hi find v(vchih) at=18n
meas tran vl_lo find v(vclol) at=18n
meas tran vl_hi find v(vcloh) at=18n
let refk = vector(4)
let refk[0] = vecmax(post * abs(v(vchil) - vh_lo))
let refk[1] = vecmax(post * abs(v(vchih) - vh_hi))
let refk[2] = vecmax(post * abs(v(vclol) - vl_lo))
let refk[3] = vecmax(post * abs(v(vcloh) - vl_hi))
let vcref_kick_mv = vecmax(refk) * 1e3
let back = (abs(v(vcmidl) - vm_lo) gt 1m) + (abs(v(vcmidh) - vm_hi) gt 1m)
let vcmid_back_ns = (vecmax((back gt 0) * pre * time) - 20n) * 1e9
let aft = time gt 320n
let bk2 = (abs(v(vcmidl) - vm_lo) gt 1m) + (abs(v(vcmidh) - vm_hi) gt 1m)
let bk2 = bk2 + (abs(v(vchil) - vh_lo) gt 1m) + (abs(v(vchih) - vh_hi) gt 1m)
let bk2 = bk2 + (abs(v(vclol) - vl_lo) gt 1m) + (abs(v(vcloh) - vl_hi) gt 1m)
let vcref_back_off_ns = (vecmax((bk2 gt 0) * aft * time) - 320n) * 1e9
print settle_vctrl_lo_ns settle_vc1_lo_ns settle_vctrl_hi_ns settle_vc1_hi_ns settle_ns
print offset_lo_mv offset_hi_mv offset_mv ion_ua ioff_na vm_lo vm_hi vcset0_lo vcset0_hi vcmid_kick_mv vcref_kick_mv vcmid_back_ns vcref_back_off_ns
.endc
.end
