* wingen bench: the realignment window with rlg_core's real taps, N = 7, 8, 9 (350, 400, 450 MHz)
*
* What is real and what stands in (review F6: the window is judged on rlg_core's own tap pins):
* - Real: rlg_core whole (ring, band bank, vti, replica, injector, realignment switches and every
*   tap buffer); the divider, clocked by rlg_core's A3B pin; wingen, clocked by A3B, fed by the
*   divider's EOC and by rlg_core's REFI, driving rlg_core's WIN. The window opens and closes the
*   real switches, so the a1 edge it is judged against is the realigned one.
* - Ideal: VDD; IB, 10 uA (the bias cell's nominal: this bench sets the ring's frequency through
*   VCTRL, as the loop does, so IB's spread moves only the VCTRL found); VCTRL, set by two to five
*   short probes (the band first, as the band search would pick it, the nearest to the target at
*   VC_MID, then VCTRL to within 0.3 % of N x 50 MHz in the probe; the judged run came within
*   0.6 % and prints its frequency), standing in for the locked loop; RLG_EN (the
*   controller), a step at 12 ns, once the divider has left its start-up state (at fs it gave an
*   end-of-count three ring periods after its first one, then every N periods from 10 ns on).
* - REF stands in for the locked reference: each reference edge is the ring's own A1 pin edge of the
*   ring period before the aligned one (picked by the divider's internal end-of-count m1, high for
*   the ring period that ends at the aligned A3B edge), delayed by an ideal line of T - dly - lag1
*   (T ring period, dly REF to the injector's edge ji, lag1 A1 pin after the a1 node; all three
*   from the last probe), so that ji lands on the a1 edge that the window serves, as in a loop whose
*   offset is trimmed (the architecture's ofscal). dly is taken at the probe's second REF edge, one
*   reference period after its first, when the replica supply vrr is in the state that a running
*   REF leaves it in: at the first edge, 1.5 ns after the start, vrr had not settled (20 mV under
*   its level at the judged edge at ss_hot) and the replica ran up to 190 ps slower than in the
*   judged run (docs/notes/wingen-bench-reference-aim.md). An ideal one-shot stretches each
*   pulse to about half a reference period (11 ns at tt), as REF's own duty cycle would, so that
*   REFI stays high as long as in the product.
* - Loads: pins A1, A1B, A2, A2B, A4, REFD 10 fF (kit-cell inputs and wiring); A3B the divider and
*   wingen plus 5 fF of wiring; REFI wingen plus 5 fF; EOC 5 fF; DIVRT 5 fF (the pfd's input).
* The divider and wingen are powered up by a supply ramp of their own (they have dynamic nodes and
* no reset, and so wake in any state), while the ring runs from a complementary start (.ic, as in
* the ring bench) on the ideal VDD.
*
* Figures, for each N, at the first window after RLG_EN has been high for a ring period:
*   fN_mhz    the ring's frequency in the judged run (VCTRL from the probes), bandN, vctrlN_v
*   leadN_ps  from WIN rising (50 % of VDD) to the ring's own a1 edge (a1 - a1b crossing, taken
*             as the edge before it plus one period): the window must lead it by 150 ps (design
*             review, D2). The window opens from A3B, so this figure does not move with the stand-in
*             reference's error; leadrN_ps (to the realigned a1 edge) and leadjN_ps (to the
*             injected edge) do, by about beta times injN_ps and by injN_ps
*   closeN_ps from the injected edge (ji - jib crossing) to WIN falling (50 %): at most 300 ps
*   widthN_ps WIN high time (50 % to 50 %)
*   injN_ps   the error the window corrects: ji crossing minus the ring's own a1 edge. The
*             stand-in reference aims at 0, but the replica's delay moves with vrr after the probe
*             (vrr rings, review F4), so the injected edge lands tens of ps off; this shows it
*   lagN_ps   A3B pin (50 %) after the a3b node (a3b - a3 crossing), rising, in the probe
*   refilagN_ps REFI pin (50 %) after the injector's edge (ji - jib crossing), rising
*   nwinN     WIN openings (rising through 25 % of VDD) in the one reference period that starts
*             half a ring period before that injected edge; reopN: those openings less the one
*             that serves the injected edge (an opening before it): a window at any other ring
*             edge counts, whether or not the aligned one is missing
*   periodN   DIVRT period in ring periods (must equal N); eocwN EOC high time in ring periods
* lead_min_ps: the least lead; close_max_ps: the latest close; reopen: the sum of reopN. A missing
* window leaves its measures failed and so fails the run, as does any probe or measure that fails.
* Run length: probe B halts once REFI has risen a second time, and the judged run a reference
* period, a ring period and 1 ns after the served injection (DIVRT's second rise after it, the
* last edge it measures, comes about a reference period after it): the last edges each measures.
* ngspice's stop on TM (a node equal to the time, which sets no breakpoint) halts a run at an
* accepted time point, so the points before it are those of the full run.
.include ../ip/rlg_core.spice
.include ../ip/divider.spice
.include ../ip/wingen.spice

.param vc = 0.6
.param b4 = 0 b3 = 1 b2 = 1 b1 = 1 b0 = 1
.param vr0 = 0.9
.param nsel1 = 0 nsel0 = 1
* pm = 1: probe (REF rises at trp, falls half a reference period tpp later and rises again at
* trp + tpp, RLG_EN low); pm = 0: judged run (REF from the line)
.param pm = 1
.param trp = 1.5n
.param tpp = 20n
.param ten = 12n
.param dtl = 1n
* the supply's value for the thresholds (the corner's .param vdd)
.csparam vddv = {vdd}
* wn = 0: N = 7, 8 and 9; wn = 7, 8 or 9: that N alone (a row's `at`: the planted fault's target
* reruns one N, not three)
.param wn = 0
.csparam wnv = {wn}

VDD vdd 0 {vdd}
* the logic's own supply: ramps up after the start (divider and wingen wake in any state)
VDDL vddl 0 PWL(0 0 0.2n 0 1.2n {vdd})
VVC vctrl 0 {vc}
VB4 b4 0 {b4*vdd}
VB3 b3 0 {b3*vdd}
VB2 b2 0 {b2*vdd}
VB1 b1 0 {b1*vdd}
VB0 b0 0 {b0*vdd}
VIB vib 0 {vdd}
IIB vib ib 10u
VN1 nsel1 0 {vdd*nsel1}
VN0 nsel0 0 {vdd*nsel0}
VEN rlg_en 0 PWL(0 0 {ten} 0 {ten + 100p} {vdd*(1 - pm)})
* REF: in a probe, rising at trp and trp + tpp, falling at trp + tpp/2 (50 ps edges); in the
* judged run, the line's output
VRS refstep 0 PWL(0 0 {trp} 0 {trp + 50p} {vdd} {trp + tpp/2} {vdd} {trp + tpp/2 + 50p} 0 {trp + tpp} 0 {trp + tpp + 50p} {vdd})
* the line's input: A1 pin while m1 is high (smooth logic AND), through 50 ohm into 50 ohm
BLS lsrc 0 V = {vdd} * 0.25 * (1 + tanh((v(a1) - {vdd}/2)/0.04)) * (1 + tanh((v(xdiv.m1) - {vdd}/2)/0.04))
RLS lsrc lin 50
TDL lin 0 lout 0 Z0=50 TD={dtl}
RLL lout 0 50
* an ideal one-shot holds the line's pulse high for about half a reference period, as REF's own
* duty cycle would: hold charges while the line's output is high and falls 50 mV/ns after
CHD hold 0 1p
RHD hold 0 1g
BHD 0 hold I = 10m*(1 - v(hold))*0.5*(1 + tanh((2*v(lout) - {vdd}/2)/0.04)) - 50u*0.5*(1 + tanh((v(hold) - 0.05)/0.01))
BREF ref 0 V = {pm} > 0.5 ? v(refstep) : {vdd}*(1 - (1 - 2*v(lout)/{vdd})*0.5*(1 - tanh((v(hold) - 0.5)/0.01)))

XDUT ref vctrl win b4 b3 b2 b1 b0 ib 0 0 a1 a1b a2 a2b a3b a4 refd refi clkr vdd 0 rlg_core
XDIV a3b nsel1 nsel0 eoc divrt vddl 0 divider
XWIN a3b eoc refi rlg_en win vddl 0 wingen
CA1 a1 0 10f
CA1B a1b 0 10f
CA2 a2 0 10f
CA2B a2b 0 10f
CA3B a3b 0 5f
CA4 a4 0 10f
CREFD refd 0 10f
CREFI refi 0 5f
CCLKR clkr 0 20f
CEOC eoc 0 5f
CDIV divrt 0 5f
* the time as a node, for the halts (isolated: no load, no breakpoint)
BTM tm 0 V = time

* the ring starts running at an a1 rising edge (as in the ring bench)
.ic v(xdut.na1)=0 v(xdut.na1b)={vr0} v(xdut.na2)={vr0} v(xdut.na2b)=0 v(xdut.na3)=0 v(xdut.na3b)={vr0} v(xdut.na4)={vr0/2} v(xdut.na4b)={vr0/2} v(xdut.vr)={vr0}

.control
set num_threads=1
option method=trap
setplot const
let vh = vddv/2
let vq = vddv/4
* values kept in the const plot across runs
let ft = 0
let tt = 0
let fa = 0
let fb = 0
let va = 0
let vb = 0
let vcv = 0
let kv = 0
let band = 0
let boff = 0
let tpr = 0
let tstp = 0
let tstpb = 0
let tppv = 0
let dly = 0
let lag1 = 0
let lag3 = 0
let rlag = 0
let dl = 0
let tfr = 0
let vrg = 0.9
let nprobe = 0
let it = 0
let kk = 0
let lead_min_ps = 1e4
let close_max_ps = -1e4
let reopen = 0
let ntag = 0
* the figures of an N that is not run take no part in the worst over N
set lead7 = 1e4
set lead8 = 1e4
set lead9 = 1e4
set close7 = -1e4
set close8 = -1e4
set close9 = -1e4
set reop7 = 0
set reop8 = 0
set reop9 = 0
let nruns = 0
* bands nearest 350, 400, 450 MHz at VC_MID, tt (the probes move them at other corners)
let bands = vector(3)
let bands[0] = 21
let bands[1] = 15
let bands[2] = 11
foreach nn 7 8 9
 let nrun = (wnv eq 0) + (wnv eq $nn)
 if nrun > 0
  let ft = $nn*50e6
  let tt = 1/ft
  let band = bands[kk]
  if $nn = 7
    alterparam nsel1 = 0
    alterparam nsel0 = 0
  end
  if $nn = 8
    alterparam nsel1 = 0
    alterparam nsel0 = 1
  end
  if $nn = 9
    alterparam nsel1 = 1
    alterparam nsel0 = 0
  end
  alterparam pm = 1
  * ---- probes: a rising REF edge at 1.5 ns, RLG_EN low; the ring's period from a1 edges 2 -> 4 ----
  let tstp = 1.6e-9 + 2.6*tt
  let va = 0.5*vddv
  let vcv = va
  let it = 0
  let nprobe = 0
  * probe A at VC_MID; the band moves (as the band search would) while the target is more than
  * 4 % away (codes step 2 to 4.5 %)
  while it < 3
    let bb4 = floor(band/16)
    let bb3 = floor(band/8) - 2*floor(band/16)
    let bb2 = floor(band/4) - 2*floor(band/8)
    let bb1 = floor(band/2) - 2*floor(band/4)
    let bb0 = band - 2*floor(band/2)
    alterparam b4 = $&bb4
    alterparam b3 = $&bb3
    alterparam b2 = $&bb2
    alterparam b1 = $&bb1
    alterparam b0 = $&bb0
    alterparam vc = $&vcv
    alterparam vr0 = $&vrg
    reset
    tran 40p $&tstp 0 40p
    let nprobe = nprobe + 1
    let d = v(xdut.na1) - v(xdut.na1b)
    meas tran pa_t2_{$nn}_$&it when d=0 rise=2
    meas tran pa_t4_{$nn}_$&it when d=0 rise=3
    meas tran pa_vr_{$nn}_$&it avg v(xdut.vr) from=1n to=$&tstp
    let fa = 1/(pa_t4_{$nn}_$&it - pa_t2_{$nn}_$&it)
    let vrg = pa_vr_{$nn}_$&it
    destroy all
    let boff = 0
    if fa > 1.04*ft
      let boff = floor(ln(fa/ft)/0.03 + 0.5)
    end
    if fa < 0.96*ft
      let boff = -floor(ln(ft/fa)/0.03 + 0.5)
    end
    if boff eq 0
      let it = 10
    end
    if it > 1
      let it = 10
    end
    if it < 10
      let band = band + boff
      if band < 0
        let band = 0
      end
      if band > 31
        let band = 31
      end
      let it = it + 1
    end
  end
  * probe B: VCTRL from the typical gain (about 0.25 f per volt), probe C: the secant of A and B
  let vb = va + (ft - fa)/(0.25*fa)
  let vcv = vb
  let it = 0
  * probe B lasts one reference period more: REF's second rising edge times dly and rlag, with
  * the replica supply vrr in the state a running REF leaves it in (see the header)
  let tppv = $nn*tt
  alterparam tpp = $&tppv
  let tstpb = tstp + tppv
  while it < 2
    alterparam vc = $&vcv
    alterparam vr0 = $&vrg
    reset
    * halted at REF's second edge plus 1 ns, then every 0.5 ns until REFI has risen twice; no halt
    * is set in the last 0.2 ns (five steps): one met at the run's last point stays pending and
    * stops the next run at its start
    let ptop = tstpb - 1e-12
    let tlast = tstpb - 0.2e-9
    let t_h = 1.5e-9 + tppv + 1e-9
    stop when v(tm) > $&t_h
    tran 40p $&tstpb 0 40p
    let tl = time[length(time) - 1]
    while tl < ptop
      let npt = length(time)
      let ru = v(refi) gt vh
      let nru = mean(ru[1,npt-1] - ru[0,npt-2] gt 0.5)*(npt - 1)
      if nru > 1.5
        let tl = tstpb
      else
        delete all
        let t_h = t_h + 0.5e-9
        if t_h < tlast
          stop when v(tm) > $&t_h
        end
        resume
        let tl = time[length(time) - 1]
      end
    end
    delete all
    let nprobe = nprobe + 1
    let d = v(xdut.na1) - v(xdut.na1b)
    let dj = v(xdut.ji) - v(xdut.jib)
    let d3 = v(xdut.na3b) - v(xdut.na3)
    meas tran pb_t2_{$nn}_$&it when d=0 rise=2
    meas tran pb_t4_{$nn}_$&it when d=0 rise=3
    let tfr = pb_t2_{$nn}_$&it
    meas tran pb_a1p_{$nn}_$&it when v(a1)=$&vh rise=1 from=$&tfr
    meas tran pb_a3n_{$nn}_$&it when d3=0 rise=2
    let tfr = pb_a3n_{$nn}_$&it
    meas tran pb_a3p_{$nn}_$&it when v(a3b)=$&vh rise=1 from=$&tfr
    meas tran pb_tj_{$nn}_$&it when dj=0 rise=2
    meas tran pb_ri_{$nn}_$&it when v(refi)=$&vh rise=2
    let fb = 1/(pb_t4_{$nn}_$&it - pb_t2_{$nn}_$&it)
    let lag1 = pb_a1p_{$nn}_$&it - pb_t2_{$nn}_$&it
    let lag3 = pb_a3p_{$nn}_$&it - pb_a3n_{$nn}_$&it
    let dly = pb_tj_{$nn}_$&it - (1.5e-9 + tppv + 25e-12)
    let rlag = pb_ri_{$nn}_$&it - pb_tj_{$nn}_$&it
    destroy all
    if abs(fb/ft - 1) < 0.003
      let it = 10
    else
      if it eq 0
        let kv = (fb - fa)/(vb - va)
        let vcv = vb + (ft - fb)/kv
      end
      let it = it + 1
    end
  end
  * ---- the judged run ----
  let dl = 1/fb - dly - lag1
  let tstp = 12e-9 + 1/fb + 2*$nn/fb + 1e-9
  alterparam pm = 0
  alterparam dtl = $&dl
  alterparam ten = 12n
  alterparam vr0 = $&vrg
  reset
  * halted a reference period and half a ring period after t_from (the served injection, the
  * first after t_from, is past by then), then run on to a ring period and 1 ns past DIVRT's
  * second rise after it (about a reference period after the injection): at most to tstp, and
  * no halt in the last 0.2 ns (as in probe B)
  let tper = 1/fb
  let t_from = 12e-9 + tper
  let ptop = tstp - 1e-12
  let tlast = tstp - 0.2e-9
  let t_h = t_from + ($nn + 0.5)*tper
  stop when v(tm) > $&t_h
  tran 40p $&tstp 0 40p
  delete all
  let tl = time[length(time) - 1]
  if tl < ptop
    let npt = length(time)
    let ju = (v(xdut.ji) - v(xdut.jib)) gt 0
    let jr = (ju[1,npt-1] - ju[0,npt-2] gt 0.5)*(time[1,npt-1] gt t_from)
    let t_h = tstp
    if mean(jr)*(npt - 1) > 0.5
      let t_h = vecmin(jr*time[1,npt-1] + (1 - jr)) + ($nn + 1)*tper + 1e-9
    end
    if t_h < tlast
      stop when v(tm) > $&t_h
    end
    resume
    delete all
  end
  let d = v(xdut.na1) - v(xdut.na1b)
  let dj = v(xdut.ji) - v(xdut.jib)
  meas tran t_ji_$nn when dj=0 rise=1 from=$&t_from
  let t_from = t_ji_{$nn} - tper/2
  meas tran t_a1_$nn when d=0 rise=1 from=$&t_from
  meas tran t_wr_$nn when v(win)=$&vh rise=1 from=$&t_from
  let tw_r = t_wr_{$nn}
  meas tran t_wf_$nn when v(win)=$&vh fall=1 from=$&tw_r
  * frequency of the judged run: eight a1 edges before the window
  let t_from = t_ji_{$nn} - 8.5*tper
  meas tran t_f1_$nn when d=0 rise=1 from=$&t_from
  meas tran t_f9_$nn when d=0 rise=9 from=$&t_from
  let f{$nn}_mhz = 8e-6/(t_f9_{$nn} - t_f1_{$nn})
  let close{$nn}_ps = (t_wf_{$nn} - t_ji_{$nn})*1e12
  let width{$nn}_ps = (t_wf_{$nn} - t_wr_{$nn})*1e12
  * the ring's own a1 edge, extrapolated from the two before it (no window between them)
  let t_from = t_ji_{$nn} - 2.5*tper
  meas tran t_am2_$nn when d=0 rise=1 from=$&t_from
  meas tran t_am1_$nn when d=0 rise=2 from=$&t_from
  let t_own = 2*t_am1_{$nn} - t_am2_{$nn}
  let inj{$nn}_ps = (t_ji_{$nn} - t_own)*1e12
  let lead{$nn}_ps = (t_own - t_wr_{$nn})*1e12
  let leadr{$nn}_ps = (t_a1_{$nn} - t_wr_{$nn})*1e12
  let leadj{$nn}_ps = (t_ji_{$nn} - t_wr_{$nn})*1e12
  let lag{$nn}_ps = lag3*1e12
  let refilag{$nn}_ps = rlag*1e12
  let band$nn = band
  let vctrl{$nn}_v = vcv
  let probes$nn = nprobe
  * divider: DIVRT period and EOC width around the judged window
  let t_from = t_ji_{$nn} - 4*tper
  meas tran t_dr_$nn when v(divrt)=$&vh rise=1 from=$&t_from
  meas tran t_dr2_$nn when v(divrt)=$&vh rise=2 from=$&t_from
  let period$nn = (t_dr2_{$nn} - t_dr_{$nn})*fb
  meas tran t_er_$nn when v(eoc)=$&vh rise=1 from=$&t_from
  let te_r = t_er_{$nn}
  meas tran t_ef_$nn when v(eoc)=$&vh fall=1 from=$&te_r
  let eocw$nn = (t_ef_{$nn} - te_r)*fb
  * window openings in one reference period from half a ring period before the injected edge
  let t_a = t_ji_{$nn} - tper/2
  let t_b = t_a + $nn*tper
  let npt = length(time)
  let wup = (v(win) gt vq) * (time gt t_a) * (time lt t_b)
  let dw = wup[1,npt-1] - wup[0,npt-2]
  let nwin$nn = floor(mean(dw gt 0.5)*(npt-1) + 0.5)
  * of those, the openings before the injected edge (the window that serves it, and any extra)
  let tj = t_ji_{$nn}
  let wup1 = (v(win) gt vq) * (time gt t_a) * (time lt tj)
  let dw1 = wup1[1,npt-1] - wup1[0,npt-2]
  let nserve = floor(mean(dw1 gt 0.5)*(npt-1) + 0.5)
  let reop$nn = nwin$nn
  if nserve > 0
    let reop$nn = nwin$nn - 1
  end
  print f{$nn}_mhz band$nn vctrl{$nn}_v probes$nn lead{$nn}_ps leadr{$nn}_ps leadj{$nn}_ps close{$nn}_ps width{$nn}_ps inj{$nn}_ps lag{$nn}_ps refilag{$nn}_ps nwin$nn reop$nn period$nn eocw$nn
  * the figures of this N, carried past `destroy all` in shell variables
  let tmpv = lead{$nn}_ps
  set lead$nn = "$&tmpv"
  let tmpv = close{$nn}_ps
  set close$nn = "$&tmpv"
  let tmpv = reop$nn
  set reop$nn = "$&tmpv"
  destroy all
  let nruns = nruns + 1
 end
  let kk = kk + 1
end
let lead_min_ps = $lead7
if $lead8 < lead_min_ps
  let lead_min_ps = $lead8
end
if $lead9 < lead_min_ps
  let lead_min_ps = $lead9
end
let close_max_ps = $close7
if $close8 > close_max_ps
  let close_max_ps = $close8
end
if $close9 > close_max_ps
  let close_max_ps = $close9
end
let reopen = $reop7 + $reop8 + $reop9
* no N run (a wn other than 0, 7, 8, 9): every figure fails
if nruns < 1
  let lead_min_ps = 0
  let close_max_ps = 1e4
  let reopen = 99
end
print lead_min_ps close_max_ps reopen
.endc
.end
