* PUKAR ring bench: rlg_core band bank over the control window, realignment factor and disturbance
* Tuning (VCTRL at 0.35, 0.50, 0.65 of vdd, bands 0-31): fmin_mhz fmax_mhz overlap_min_pct
*   step_max_pct; at the band nearest 400 MHz (window centre): f400_band f400_mhz kvco_mhz_v
*   power_mw (rlg_core's VDD only) vr_v; bad_points (must be 0); tuning.txt in the run folder.
* Realignment at that band: beta (share of an a1 error removed by one window, from +-40 ps),
*   disturb_off_ps (a1 phase moved by one REF edge, WIN low), disturb_on_ps (moved by one
*   window with the injector's edge on a1's own edge), offset_ps (residual lock offset the
*   calibration must remove: injection-neutral point against the ring's own a1 edge when
*   A3B and REFD coincide), offset_cross_ps, refi_lag_ps (REFI after the injector's edge),
*   refd_delay_ps (REF to REFD).
* The corner supplies models, temperature and .param vdd. IB is the 10 uA the bias
* cell gives the ring, ideal here. Pins carry 10 fF (2-4 kit-cell inputs).
.include ../ip/rlg_core.spice

.param vc=0.6 b4=0 b3=0 b2=0 b1=0 b0=0 vr0=0.9
.param tref=1 twon=1 twoff=2 wlev=0

vdd vdd 0 {vdd}
vvc vctrl 0 {vc}
vb4 b4 0 {b4*vdd}
vb3 b3 0 {b3*vdd}
vb2 b2 0 {b2*vdd}
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
* REF: one rising edge at tref (100 ps), held high after it
vref ref 0 pwl(0 0 {tref} 0 {tref+100p} {vdd})
* WIN: high from twon to twoff (50 ps edges) when wlev = 1
vwin win 0 pwl(0 0 {twon} 0 {twon+50p} {wlev*vdd} {twoff} {wlev*vdd} {twoff+50p} 0)
* IB from its own supply, so that i(vdd) is rlg_core's VDD current alone
vib vib 0 {vdd}
iib vib ib 10u
xdut ref vctrl win b4 b3 b2 b1 b0 ib 0 0 a1 a1b a2 a2b a3b a4 refd refi vdd 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 10f
ca4 a4 0 10f
crefd refd 0 10f
crefi refi 0 10f

* start each transient from a running state: ring nodes set as at an a1 rising edge,
* the shared node vr at the value the previous run settled to
.ic v(xdut.na1)=0 v(xdut.na1b)={vr0} v(xdut.na2)={vr0} v(xdut.na2b)=0 v(xdut.na3)=0 v(xdut.na3b)={vr0} v(xdut.na4)={vr0/2} v(xdut.na4b)={vr0/2} v(xdut.vr)={vr0}

.control
set num_threads=1
save v(vdd) v(xdut.na1) v(xdut.na1b) v(xdut.vr) v(xdut.ji) v(xdut.jib) v(a3b) v(refd) v(refi) i(vdd)
op
setplot const
let vddv = op1.v(vdd)
destroy all
let vrg = 0.74*vddv
* results: frequency (Hz) per band at each window point, and supply power at the centre
let fl = 0*vector(32)
let fc = 0*vector(32)
let fh = 0*vector(32)
let pc = 0*vector(32)
let vrc = 0*vector(32)
let nbad = 0
let nskip = 0
* scalars kept in the const plot across runs (destroy all drops the others)
let te = 0
let tend_a = 0
let own_lag = 0
let trefb = 0
let dly = 0
let t0 = 0
let tst = 0
let vcv = 0
let fg = 250e6
let t1 = 0
let t2 = 0
let code = 0
let run = 0
let first = 1
let rs = 2
let re = 3
let kb = 0
let vr_v = 0
let disturb_off_ps = 0
let offset_ps = 0
let offset_cross_ps = 0
let refi_lag_ps = 0
let twonv = 0
let twoffv = 0
let trefc = 0
let trefd = 0
let refd_delay_ps = 0
* sweep order: the window centre for every band, then both window ends for the bands
* that can reach 340-460 MHz (centre within 280-560 MHz: a band's window span is about
* 10 %, so one whose centre is farther out cannot reach it), and always band 31 at the
* low end and band 0 at the high end (fmin, fmax)
let fr = vector(3)
let fr[0] = 0.50
let fr[1] = 0.35
let fr[2] = 0.65
let need = 0*vector(32)
let nskip = 0
let iv = 0
while iv < 3
  let vcv = fr[iv]*vddv
  alterparam vc = $&vcv
  set vtag = c
  if iv eq 1
    set vtag = l
  end
  if iv eq 2
    set vtag = h
  end
  let first = 1
  foreach b4 0 1
  foreach b3 0 1
  foreach b2 0 1
  foreach b1 0 1
  foreach b0 0 1
    let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
    let run = 1
    if iv > 0
      let run = need[code]
      if iv eq 1
        if code eq 31
          let run = 1
        end
      end
      if iv eq 2
        if code eq 0
          let run = 1
        end
      end
    end
    if run > 0
      alterparam b4 = $b4
      alterparam b3 = $b3
      alterparam b2 = $b2
      alterparam b1 = $b1
      alterparam b0 = $b0
      alterparam vr0 = $&vrg
      reset
      * the run starts at an a1 rising edge; rising edges 1 and 2 settle, 2 -> 3 is timed
      * (a1 rising, differential zero crossing); in the centre sweep fg is the previous
      * band's frequency (bands step by less than 10 %)
      if iv > 0
        * window ends: the band's centre frequency, less 15 % for the low end's margin
        let fg = 0.85*fc[code]
      end
      * the first run of a sweep starts from another control voltage's vr: settle 4
      * periods there, 1 elsewhere
      let rs = 2 + 3*first
      let re = rs + 1
      let tst = 0.4e-9 + (re - 0.7)/fg
      tran 40p $&tst 0 40p
      let d = v(xdut.na1) - v(xdut.na1b)
      let ta_$b4$b3$b2$b1$b0$vtag = -1
      let tb_$b4$b3$b2$b1$b0$vtag = -1
      meas tran ta_$b4$b3$b2$b1$b0$vtag when d=0 rise=$&rs
      meas tran tb_$b4$b3$b2$b1$b0$vtag when d=0 rise=$&re
      let first = 0
      let t1 = ta_$b4$b3$b2$b1$b0$vtag
      let t2 = tb_$b4$b3$b2$b1$b0$vtag
      if t1 > 0
        if t2 > t1
          let fg = 1/(t2 - t1)
          let ii = -i(vdd)
          meas tran pa_$b4$b3$b2$b1$b0$vtag avg ii from=$&t1 to=$&t2
          meas tran va_$b4$b3$b2$b1$b0$vtag avg v(xdut.vr) from=$&t1 to=$&t2
          let vrg = va_$b4$b3$b2$b1$b0$vtag
          if iv eq 0
            let fc[code] = fg
            let pc[code] = pa_$b4$b3$b2$b1$b0$vtag*vddv
            let vrc[code] = vrg
            if fg > 280e6
              if fg < 560e6
                let need[code] = 1
              end
            end
          end
          if iv eq 1
            let fl[code] = fg
          end
          if iv eq 2
            let fh[code] = fg
          end
        else
          let nbad = nbad + 1
        end
      else
        let nbad = nbad + 1
      end
      destroy all
    else
      let nskip = nskip + 1
    end
  end
  end
  end
  end
  end
  let iv = iv + 1
end

* ---- figures from the tuning curves ----
let fmin_mhz = 1e-6*fl[31]
let fmax_mhz = 1e-6*fh[0]
let k = 0
while k < 32
  if fl[k] > 0
    if fl[k]*1e-6 < fmin_mhz
      let fmin_mhz = fl[k]*1e-6
    end
  end
  if fh[k]*1e-6 > fmax_mhz
    let fmax_mhz = fh[k]*1e-6
  end
  let k = k + 1
end
* adjacent bands k (faster) and k+1 (slower): the hand-over between the lower end of k
* and the upper end of k+1 counts when it lies in or touches 340-460 MHz
let overlap_min_pct = 100
let step_max_pct = 0
let npair = 0
let k = 0
while k < 31
  let lo = fl[k]*1e-6
  let hi = fh[k+1]*1e-6
  let top = lo
  let bot = hi
  if hi > lo
    let top = hi
    let bot = lo
  end
  * a band that reaches 340-460 MHz next to one whose window was not swept: fail
  if hi eq 0
    if lo >= 340
      if lo <= 460
        let nbad = nbad + 1
      end
    end
  end
  if lo eq 0
    if hi >= 340
      if hi <= 460
        let nbad = nbad + 1
      end
    end
  end
  if top >= 340
  if bot <= 460
  if lo > 0
  if hi > 0
    let npair = npair + 1
    let ov = 100*(hi - lo)/lo
    if ov < overlap_min_pct
      let overlap_min_pct = ov
    end
    let st = 100*(fc[k] - fc[k+1])/fc[k+1]
    if st > step_max_pct
      let step_max_pct = st
    end
  end
  end
  end
  end
  let k = k + 1
end
* a point without two timed edges (a stalled ring), or a band in range beside an unswept
* one, fails every figure it feeds
if nbad > 0
  let fmin_mhz = 1e4
  let fmax_mhz = 0
  let overlap_min_pct = -100
  let step_max_pct = 100
end
* band nearest 400 MHz at the window centre
let kb = 0
let k = 0
while k < 32
  if abs(fc[k] - 400e6) lt abs(fc[kb] - 400e6)
    let kb = k
  end
  let k = k + 1
end
let f400_band = kb
let f400_mhz = 1e-6*fc[kb]
let kvco_mhz_v = 1e-6*(fh[kb] - fl[kb])/(0.3*vddv)
let power_mw = 1e3*pc[kb]
let vr_v = vrc[kb]
let bad_points = nbad
let pairs = npair
print fmin_mhz fmax_mhz overlap_min_pct step_max_pct
let skipped_points = nskip
print kvco_mhz_v f400_band f400_mhz power_mw vr_v bad_points pairs skipped_points
let fl_mhz = 1e-6*fl
let fc_mhz = 1e-6*fc
let fh_mhz = 1e-6*fh
let pc_mw = 1e3*pc
print fl_mhz fc_mhz fh_mhz pc_mw vrc > tuning.txt

* ---- realignment at the band nearest 400 MHz, window centre ----
let kk = kb
let bb0 = kk - 2*floor(kk/2)
let kk = floor(kk/2)
let bb1 = kk - 2*floor(kk/2)
let kk = floor(kk/2)
let bb2 = kk - 2*floor(kk/2)
let kk = floor(kk/2)
let bb3 = kk - 2*floor(kk/2)
let kk = floor(kk/2)
let bb4 = kk - 2*floor(kk/2)
alterparam b4 = $&bb4
alterparam b3 = $&bb3
alterparam b2 = $&bb2
alterparam b1 = $&bb1
alterparam b0 = $&bb0
let vcv = 0.5*vddv
alterparam vc = $&vcv
alterparam vr0 = $&vr_v
let t0 = 1/fc[kb]
let tst = 1.2e-9 + 9.5*t0
* run A: no REF edge, WIN low: the ring's own edges
alterparam tref = 1
alterparam wlev = 0
reset
tran 20p $&tst 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
meas tran ra_te when d=0 rise=4
meas tran ra_tend when d=0 rise=9
let dt3 = v(a3b) - 0.5*vddv
meas tran ra_a3b when dt3=0 rise=3
meas tran ra_a1n when d=0 rise=4
let te = ra_te
let tend_a = ra_tend
let own_lag = ra_a1n - ra_a3b
destroy all
* run B: a REF edge well before te, WIN low: REF-to-injector delay and the lock offset
let trefb = te - 3*t0/2
alterparam tref = $&trefb
reset
tran 20p $&tst 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
let dj = v(xdut.ji) - v(xdut.jib)
let drd = v(refd) - 0.5*vddv
let dri = v(refi) - 0.5*vddv
meas tran rb_tend when d=0 rise=9
meas tran rb_tj when dj=0 rise=1
meas tran rb_refd when drd=0 rise=1
meas tran rb_refi when dri=0 rise=1
let dly = rb_tj - trefb
let offset_ps = 1e12*((rb_tj - rb_refd) - own_lag)
let refi_lag_ps = 1e12*(rb_refi - rb_tj)
let refd_delay_ps = 1e12*(rb_refd - trefb - 50e-12)
destroy all
* run D: REF edge placed so that the injector's edge lands on te, WIN low: what a REF
* edge alone does to a1's phase (review D7)
let trefd = te - dly
alterparam tref = $&trefd
reset
tran 20p $&tst 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
meas tran rd_tend when d=0 rise=9
let disturb_off_ps = 1e12*(rd_tend - tend_a)
destroy all
* runs C: injected edge at te + e, e = +40, -40, 0 ps; WIN from te - 250 ps to te + e + 250 ps
let ee = vector(3)
let ee[0] = 40e-12
let ee[1] = -40e-12
let ee[2] = 0
let sh = 0*vector(3)
alterparam wlev = 1
let twonv = te - 250e-12
alterparam twon = $&twonv
let j = 0
while j < 3
  let trefc = te + ee[j] - dly
  let twoffv = te + ee[j] + 250e-12
  alterparam tref = $&trefc
  alterparam twoff = $&twoffv
  reset
  tran 20p $&tst 0 20p
  let d = v(xdut.na1) - v(xdut.na1b)
  let rc_tend_$&j = -1
  meas tran rc_tend_$&j when d=0 rise=9
  let sh[j] = rc_tend_$&j - tend_a
  destroy all
  let j = j + 1
end
let beta = (sh[0] - sh[1])/(ee[0] - ee[1])
let disturb_on_ps = 1e12*sh[2]
* the injection leaves a1's phase unchanged at e0 = -sh(0)/beta (ji crossing minus the
* own a1 crossing); the residual that calibration must remove is the crossing offset at
* lock minus e0
let offset_cross_ps = offset_ps
let offset_ps = offset_cross_ps + disturb_on_ps/beta
let shift_p40_ps = 1e12*sh[0]
let shift_m40_ps = 1e12*sh[1]
print beta disturb_off_ps disturb_on_ps shift_p40_ps shift_m40_ps offset_ps offset_cross_ps refi_lag_ps refd_delay_ps
.endc
.end
