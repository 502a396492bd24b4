* PUKAR ring bench: rlg_core fed by the bias cell; band bank over the control window, the ring's
* drift over temperature, and realignment with REF running
* Tuning (VCTRL at 0.35, 0.50, 0.65 of vdd, bands 0-31): fmin_mhz fmax_mhz overlap_min_pct
*   step_max_pct; at the band nearest 400 MHz (window centre): f400_band f400_mhz kvco_mhz_v
*   power_mw (rlg_core's VDD only) vr_v ib_ua (the bias cell's IB1); bad_points (must be 0);
*   tuning.txt in the run folder.
* Drift (review D5, F2): the band nearest 400 MHz at 27 C and VCTRL = 0.5 vdd, run at -40, 27 and
*   125 C inside this deck (option temp after each reset), whatever the point's own temperature:
*   drift_pct = (highest - lowest of the three frequencies) / f(27 C); drift_band, drift_f*_mhz,
*   drift_signed_pct (f(125) - f(-40), over f(27)); drift_ib*_ua, the bias cell's IB1 at each
*   temperature, shows that the models moved.
* Realignment at the band nearest 400 MHz (window centre), with REF running (review F4): REF is a
*   50 % clock at 8 ring periods (about 50 MHz), both edges driving the replica, WIN open around
*   every injected edge, as with realignment on in the loop. The measured windows start once the
*   follower vrr has settled and 0.3 us more have run: the steady window, then one REF edge 40 ps
*   late, one 40 ps early, and one period with WIN held low, in successive periods. For each, the injected edge's error x (ji crossing minus the ring's own a1
*   crossing, projected from the free periods before it) and the shift s of a1's phase over the
*   window give: beta = (s+ - s-)/(x+ - x-); the injection-neutral error e_n = x - s/beta (steady
*   window); offset_ps = offset_cross_ps - e_n, the residual lock offset the calibration must remove,
*   with offset_cross_ps the ji crossing against the ring's own a1 edge when A3B and REFD coincide;
*   disturb_off_ps (a1 moved by a REF edge with WIN low); disturb_on_ps (moved by a window whose
*   injected edge lies on a1's own edge, beta x (-e_n)); refi_lag_ps (REFI after the injector's
*   edge); refd_delay_ps (REF to REFD); vrr_offset_mv (vrr less vr, mean over the measured periods);
*   vrr_droop_mv (mean less least vrr there); vrr_settle_mv (vrr's period mean 0.3 us before the
*   measured windows against the one just before them).
* Runs of the realignment: A (50 free periods: the ring's own a1 edges and settled period), B (one
*   REF edge with WIN low: REF to the injector's edge; it ends 1.5 periods past a1's 4th edge, an
*   edge not found failing beta and offset_ps), L (REF running, the measured windows).
* The corner supplies models, temperature and .param vdd. IB is the bias cell's IB1 (the
* constant-gm cell, ip/bias.spice, on its own supply so that i(vdd) is rlg_core's alone); its
* other outputs sink into 0.6 V, as into their consumers' diodes. Pins carry 10 fF (2-4 kit-cell inputs),
* but A3B and REFD carry the core's own loads, which set the lock point against the realignment point
* (review F11): 17.7 fF each, the charge over VDD that an edge draws from the divider and wingen (A3B)
* and from the PFD with its dummy and lksense (REFD) at tt, 27 C (docs/notes/rlg_core-clkr.md); CLKR
* carries 20 fF, the controller's clock input until its flow is built.
* KLU, ngspice's other sparse solver, with 21 values at tt's three temperatures equal to Sparse's to every printed digit
* (docs/notes/ci-time-solver-options.md)
.option klu
* Operating points: at ss, -40 C a node between a bank capacitor and its open switch is held by
* leakage alone, and the tuning runs' points (ring nodes held by .ic) failed plain Newton, dynamic
* and true gmin stepping and source stepping, after which ngspice's transient operating point ran on
* past the bench's time-out (docs/notes/rlg_core-clkr.md, attempt 2). 1 TOhm from every node to
* ground (1 pA a volt, far below every device's current here) and spice3 gmin stepping in 100
* steps find every point of the 15 (10 GOhm let one realignment transient stop on a time step too
* small at fs -40 C).
.option rshunt=1e12 gminsteps=100
.include ../ip/rlg_core.spice
.include ../ip/bias.spice

.param vc=0.6 b4=0 b3=0 b2=0 b1=0 b0=0 vr0=0.9
.param tref=1 twon=1 twoff=2 wlev=0
* REF running (realignment runs): rlev = 1, first rising edge at tref, period tper; WIN around
* every injected edge from twon, width wwid; edge ka shifted +40 ps, kb -40 ps, no window at kc
.param rlev=0 tper=20n wwid=500p tka=1 tkb=1 tkc=1

vdd vdd 0 {vdd}
vvc vctrl 0 {vc}
vb4 b4 0 {b4*vdd}
vb3 b3 0 {b3*vdd}
vb2 b2 0 {b2*vdd}
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
* REF: one rising edge at tref (100 ps), held high after it (rlev = 0), or a clock (rlev = 1)
* whose rising edges at tka and tkb are moved by +40 and -40 ps (vsa, vsb: a ramp added in series)
vref ref1 0 pwl(0 0 {tref} 0 {tref+100p} {(1-rlev)*vdd})
vrck ref2 ref1 pulse(0 {rlev*vdd} {tref} 100p 100p {tper/2-100p} {tper})
vsa ref3 ref2 pwl(0 0 {tka} 0 {tka+40p} {-0.4*rlev*vdd} {tka+100p} {-0.4*rlev*vdd} {tka+140p} 0)
vsb ref ref3 pwl(0 0 {tkb-40p} 0 {tkb} {0.4*rlev*vdd} {tkb+60p} {0.4*rlev*vdd} {tkb+100p} 0)
* WIN: high from twon to twoff (50 ps edges) when wlev = 1; with REF running, a pulse every
* period, taken away at tkc (vwc)
vwin win1 0 pwl(0 0 {twon} 0 {twon+50p} {wlev*vdd} {twoff} {wlev*vdd} {twoff+50p} 0)
vwck win2 win1 pulse(0 {rlev*vdd} {twon} 50p 50p {wwid} {tper})
vwc win win2 pwl(0 0 {tkc} 0 {tkc+50p} {-rlev*vdd} {tkc+wwid+50p} {-rlev*vdd} {tkc+wwid+100p} 0)
* the bias cell on its own supply; IB1 into rlg_core's IB through vib (its current, ib_ua)
vddb vddb 0 {vdd}
xbias 0 ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi vddb 0 bias
vib ib1 ib 0
vi2 ib2 0 0.6
vi3 ib3 0 0.6
vi4 ib4 0 0.6
vi5 ib5 0 0.6
xdut ref vctrl win b4 b3 b2 b1 b0 ib 0 0 a1 a1b a2 a2b a3b a4 refd refi clkr vdd 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 17.7f
ca4 a4 0 10f
crefd refd 0 17.7f
crefi refi 0 10f
cclkr clkr 0 20f

* start each transient from a running state: ring nodes set as at an a1 rising edge,
* the shared node vr and the follower vrr at the value the previous run settled to; the reference
* buffer's logic nodes as REF low holds them at every start (REF's first edge comes later)
.ic v(xdut.na1)=0 v(xdut.na1b)={vr0} v(xdut.na2)={vr0} v(xdut.na2b)=0 v(xdut.na3)=0 v(xdut.na3b)={vr0} v(xdut.na4)={vr0/2} v(xdut.na4b)={vr0/2} v(xdut.vr)={vr0} v(xdut.vrr)={vr0}
+ v(xdut.rn)={vdd} v(xdut.rp)=0 v(xdut.rn2)={vdd} v(clkr)=0

.control
set num_threads=1
* the supply's value read from its source: an operating point here read the same 1.2 V after a
* gmin stepping, and fed nothing else (each run below starts from a re-parse, which drops any
* save list, so none is given here)
setplot const
let vddv = @vdd[dc]
let vrg = 0.74*vddv
* results: frequency (Hz) per band at each window point, and supply power at the centre
let fl = 0*vector(32)
let fc = 0*vector(32)
let fh = 0*vector(32)
let pc = 0*vector(32)
let vrc = 0*vector(32)
let ibc = 0*vector(32)
let nbad = 0
let nskip = 0
* scalars kept in the const plot across runs (destroy all drops the others)
let te = 0
let tend_a = 0
let own_lag = 0
let trefb = 0
let dly = 0
let rb_ok = 0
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
          meas tran ia_$b4$b3$b2$b1$b0$vtag avg i(vib) from=$&t1 to=$&t2
          let vrg = va_$b4$b3$b2$b1$b0$vtag
          if iv eq 0
            let fc[code] = fg
            let pc[code] = pa_$b4$b3$b2$b1$b0$vtag*vddv
            let vrc[code] = vrg
            let ibc[code] = ia_$b4$b3$b2$b1$b0$vtag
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
let ib_ua = 1e6*ibc[kb]
let bad_points = nbad
let pairs = npair
print fmin_mhz fmax_mhz overlap_min_pct step_max_pct
let skipped_points = nskip
print kvco_mhz_v f400_band f400_mhz power_mw vr_v ib_ua bad_points pairs skipped_points
let fl_mhz = 1e-6*fl
let fc_mhz = 1e-6*fc
let fh_mhz = 1e-6*fh
let pc_mw = 1e3*pc
print fl_mhz fc_mhz fh_mhz pc_mw vrc > tuning.txt

* ---- realignment at the band nearest 400 MHz, window centre, REF running ----
* names kept in the const plot across runs
let t48 = 0
let t0s = 0
let tper = 0
let trefl = 0
let fg1 = 0
let ibv = 0
let tv = 0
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
* run A: no REF edge, WIN low, 50 periods: the ring's own a1 edges; t48 (48th rising crossing)
* anchors run L's REF edges, and the settled period t0s (crossings 40 to 48) sets REF's period
* (the ring's period still lengthens by about 1 % over its first 40 periods)
let tsta = 1.2e-9 + 48.5*t0
alterparam tref = 1
alterparam wlev = 0
alterparam rlev = 0
reset
tran 20p $&tsta 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
meas tran ra_te when d=0 rise=4
meas tran ra_t40 when d=0 rise=40
meas tran ra_t48 when d=0 rise=48
let te = ra_te
let t48 = ra_t48
let t0s = (ra_t48 - ra_t40)/8
destroy all
* run B: one REF edge 1.5 periods before te, WIN low: REF to the injector's edge; the run ends
* 1.5 periods after te, past the one crossing it measures (about 0.8 periods before te at tt), and
* an edge not found in it fails the realignment figures (rb_ok)
let trefb = te - 3*t0/2
alterparam tref = $&trefb
reset
let tstb = te + 1.5*t0
tran 20p $&tstb 0 20p
let dj = v(xdut.ji) - v(xdut.jib)
let rb_tj = -1
meas tran rb_tj when dj=0 rise=1
let rb_ok = 0
if rb_tj > trefb
  let rb_ok = 1
end
let dly = rb_tj - trefb
destroy all
* run L: REF a clock of 8 settled ring periods, on a grid through the injected edge that lands
* on a1's 48th own edge (first edge trefl, after 2 ns), WIN around
* every injected edge; the measured windows ks (steady), ka (+40 ps), kb (-40 ps), kc (WIN
* held low) start 0.35 us into the run, one period apart (each window's error is measured, so
* the previous one's residual takes no part)
let tper = 8*t0s
let trefl = t48 - dly - floor((t48 - dly - 2e-9)/tper)*tper
let twonl = trefl + dly - 250e-12
let ks = ceil((0.35e-6 - trefl)/tper)
let ka = ks + 1
let kbw = ks + 2
let kc = ks + 3
let tks = trefl + ks*tper
let tka = trefl + ka*tper
let tkb = trefl + kbw*tper
let tkc = twonl + kc*tper
let tkcr = trefl + kc*tper
let tstl = tkcr + dly + 3.5*t0
alterparam rlev = 1
alterparam tper = $&tper
alterparam tref = $&trefl
alterparam twon = $&twonl
alterparam tka = $&tka
alterparam tkb = $&tkb
alterparam tkc = $&tkc
reset
tran 20p $&tstl 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
let dj = v(xdut.ji) - v(xdut.jib)
let dt3 = v(a3b) - 0.5*vddv
let drd = v(refd) - 0.5*vddv
let dri = v(refi) - 0.5*vddv
* injected edges after each measured REF edge
meas tran rl_tjs when dj=0 rise=1 td=$&tks
meas tran rl_tja when dj=0 rise=1 td=$&tka
meas tran rl_tjb when dj=0 rise=1 td=$&tkb
meas tran rl_tjc when dj=0 rise=1 td=$&tkcr
let tjs = rl_tjs
let tja = rl_tja
let tjb = rl_tjb
let tjc = rl_tjc
* a1's own crossings 5 and 2 periods before each injected edge, and 2 periods after
let u1 = tjs - 5.5*t0
let u2 = tjs - 2.5*t0
let u3 = tjs + 1.5*t0
meas tran rl_s4 when d=0 rise=1 td=$&u1
meas tran rl_sb when d=0 rise=1 td=$&u2
meas tran rl_sa when d=0 rise=1 td=$&u3
let u1 = tja - 5.5*t0
let u2 = tja - 2.5*t0
let u3 = tja + 1.5*t0
meas tran rl_a4 when d=0 rise=1 td=$&u1
meas tran rl_ab when d=0 rise=1 td=$&u2
meas tran rl_aa when d=0 rise=1 td=$&u3
let u1 = tjb - 5.5*t0
let u2 = tjb - 2.5*t0
let u3 = tjb + 1.5*t0
meas tran rl_b4 when d=0 rise=1 td=$&u1
meas tran rl_bb when d=0 rise=1 td=$&u2
meas tran rl_ba when d=0 rise=1 td=$&u3
let u1 = tjc - 5.5*t0
let u2 = tjc - 2.5*t0
let u3 = tjc + 1.5*t0
meas tran rl_c4 when d=0 rise=1 td=$&u1
meas tran rl_cb when d=0 rise=1 td=$&u2
meas tran rl_ca when d=0 rise=1 td=$&u3
* the steady window's lock point: A3B before a1's own edge, REFD and REFI after the REF edge
let u1 = rl_sb - 0.6*t0
meas tran rl_a3b when dt3=0 rise=1 td=$&u1
meas tran rl_refd when drd=0 rise=1 td=$&tks
meas tran rl_refi when dri=0 rise=1 td=$&tks
* vrr over the steady window's period, and over the period 0.3 us before it
let u1 = tks + tper
meas tran rl_vrr avg v(xdut.vrr) from=$&tks to=$&u1
meas tran rl_vr avg v(xdut.vr) from=$&tks to=$&u1
meas tran rl_vrrmin min v(xdut.vrr) from=$&tks to=$&u1
let u2 = tks - 15*tper
let u3 = u2 + tper
meas tran rl_vrre avg v(xdut.vrr) from=$&u2 to=$&u3
* free period, error x (injected edge minus a1's own, projected) and shift s of each window
let tfs = (rl_sb - rl_s4)/3
let tfa = (rl_ab - rl_a4)/3
let tfb = (rl_bb - rl_b4)/3
let tfc = (rl_cb - rl_c4)/3
let xs = tjs - (rl_sb + 2*tfs)
let xa = tja - (rl_ab + 2*tfa)
let xb = tjb - (rl_bb + 2*tfb)
let xc = tjc - (rl_cb + 2*tfc)
let ss = (rl_sa - rl_sb) - 4*tfs
let sa = (rl_aa - rl_ab) - 4*tfa
let sb = (rl_ba - rl_bb) - 4*tfb
let sc = (rl_ca - rl_cb) - 4*tfc
let beta = (sa - sb)/(xa - xb)
let en = xs - ss/beta
let own_lag = rl_sb - rl_a3b
let offset_cross_ps = 1e12*((tjs - rl_refd) - own_lag)
let offset_ps = offset_cross_ps - 1e12*en
let disturb_on_ps = -1e12*beta*en
let disturb_off_ps = 1e12*sc
let x_ss_ps = 1e12*xs
let shift_ss_ps = 1e12*ss
let x_p40_ps = 1e12*xa
let shift_p40_ps = 1e12*sa
let x_m40_ps = 1e12*xb
let shift_m40_ps = 1e12*sb
let x_off_ps = 1e12*xc
let refi_lag_ps = 1e12*(rl_refi - tjs)
let refd_delay_ps = 1e12*(rl_refd - tks - 50e-12)
let vrr_offset_mv = 1e3*(rl_vrr - rl_vr)
let vrr_droop_mv = 1e3*(rl_vrr - rl_vrrmin)
let vrr_settle_mv = 1e3*abs(rl_vrr - rl_vrre)
let ref_mhz = 1e-6/tper
let f_settled_mhz = 1e-6/t0s
let f400_settle_pct = 100*(fc[kb]*t0s - 1)
let meas_start_us = 1e6*tks
if rb_ok eq 0
  let beta = 0
  let offset_ps = 1e3
end
print beta offset_ps offset_cross_ps disturb_off_ps disturb_on_ps refi_lag_ps refd_delay_ps
print x_ss_ps shift_ss_ps x_p40_ps shift_p40_ps x_m40_ps shift_m40_ps x_off_ps
print vrr_offset_mv vrr_droop_mv vrr_settle_mv ref_mhz meas_start_us f_settled_mhz f400_settle_pct
destroy all

* ---- drift (review D5, F2): the band nearest 400 MHz at 27 C, VCTRL 0.5 vdd, -40 / 27 / 125 C ----
alterparam rlev = 0
alterparam wlev = 0
alterparam tref = 1
let tdeg = vector(3)
let tdeg[0] = 27
let tdeg[1] = -40
let tdeg[2] = 125
let fdr = 0*vector(3)
let idr = 0*vector(3)
let dcode = kb
let ccode = kb
let dbest = 1e12
let ddir = 0
let dgo = 1
let nr = 0
let it = 0
let fg = 0.8*fc[kb]
while it < 3
  let tv = tdeg[it]
  let kk = ccode
  if it > 0
    let kk = dcode
  end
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
  alterparam vr0 = $&vr_v
  reset
  option temp=$&tv
  * settle 4 periods, time the 5th (fg: 0.8 x the point's frequency for this band)
  let tst = 0.4e-9 + 5.3/fg
  tran 40p $&tst 0 40p
  let d = v(xdut.na1) - v(xdut.na1b)
  meas tran dr_ta_$&nr when d=0 rise=5
  meas tran dr_tb_$&nr when d=0 rise=6
  let t1 = dr_ta_$&nr
  let t2 = dr_tb_$&nr
  let ii = i(vib)
  meas tran dr_ib_$&nr avg ii from=$&t1 to=$&t2
  let fg1 = 1/(t2 - t1)
  let ibv = dr_ib_$&nr
  let nr = nr + 1
  destroy all
  if it eq 0
    * at 27 C, step the band towards 400 MHz while that brings it nearer
    if abs(fg1 - 400e6) < dbest
      let dbest = abs(fg1 - 400e6)
      let dcode = ccode
      let fdr[0] = fg1
      let idr[0] = ibv
      if ddir eq 0
        let ddir = -1
        if fg1 > 400e6
          let ddir = 1
        end
      end
      let ccode = ccode + ddir
      if ccode < 0
        let it = 1
      end
      if ccode > 31
        let it = 1
      end
      let fg = 0.8*fg1
    else
      let it = 1
    end
  else
    let fdr[it] = fg1
    let idr[it] = ibv
    let it = it + 1
  end
end
let drift_band = dcode
let drift_f27_mhz = 1e-6*fdr[0]
let drift_fm40_mhz = 1e-6*fdr[1]
let drift_f125_mhz = 1e-6*fdr[2]
let drift_ib27_ua = 1e6*idr[0]
let drift_ibm40_ua = 1e6*idr[1]
let drift_ib125_ua = 1e6*idr[2]
let fhi = fdr[0]
let flo = fdr[0]
let k = 1
while k < 3
  if fdr[k] > fhi
    let fhi = fdr[k]
  end
  if fdr[k] < flo
    let flo = fdr[k]
  end
  let k = k + 1
end
let drift_pct = 100*(fhi - flo)/fdr[0]
let drift_signed_pct = 100*(fdr[2] - fdr[1])/fdr[0]
let drift_runs = nr
print drift_pct drift_signed_pct drift_band drift_f27_mhz drift_fm40_mhz drift_f125_mhz
print drift_ib27_ua drift_ibm40_ua drift_ib125_ua drift_runs
.endc
.end
