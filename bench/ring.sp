* PUKAR ring bench: rlg_core fed by the bias cell; band bank over the control window and the ring's
* drift over temperature
* Tuning (VCTRL at 0.35, 0.50, 0.65 of vdd, bands 0-31): fmin_mhz fmax_mhz overlap_min_pct
*   (pairs that cover 340-460 MHz) step_max_pct (every adjacent pair of the 32 bands at the window
*   centre; step_max_pair is k of the pair k, k+1); at the band nearest 400 MHz (window centre): f400_band f400_mhz kvco_mhz_v
*   power_mw (rlg_core's VDD only) vr_v ib_ua (the bias cell's IB1); bad_points (must be 0);
*   tuning.txt in the run folder.
* Drift (review D5, F2): the band nearest 400 MHz at 27 C and VCTRL = 0.5 vdd, run at -40, 27 and
*   125 C inside this deck (option temp after each reset), whatever the point's own temperature:
*   drift_pct = (highest - lowest of the three frequencies) / f(27 C); drift_band, drift_f*_mhz,
*   drift_signed_pct (f(125) - f(-40), over f(27)); drift_ib*_ua, the bias cell's IB1 at each
*   temperature, shows that the models moved.
* Realignment (beta, offset_ps and the figures beside them) is measured by the fit bench
*   (model/realign.py, `python3 model/run.py fit`) with this bench's former fixture and runs, at the
*   band nearest 400 MHz at VC_MID among the fit bench's own ring points; the rows realign_beta and
*   replica_offset read the fit bench's figures.
* The corner supplies models, temperature and .param vdd. IB is the bias cell's IB1 (the
* constant-gm cell, ip/bias.spice, on its own supply so that i(vdd) is rlg_core's alone); its
* other outputs sink into 0.6 V, as into their consumers' diodes. REF and WIN are held low. Pins carry
* 10 fF (2-4 kit-cell inputs), but A3B and REFD carry the core's own loads (review F11): 17.7 fF each, the charge over VDD that an edge draws from the divider and wingen (A3B)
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
* small at fs -40 C, when this bench still ran the realignment).
.option rshunt=1e12 gminsteps=100
.include ../ip/rlg_core.spice
.include ../ip/bias.spice

.param vc=0.6 b4=0 b3=0 b2=0 b1=0 b0=0 vr0=0.9

vdd vdd 0 {vdd}
vvc vctrl 0 {vc}
vb4 b4 0 {b4*vdd}
vb3 b3 0 {b3*vdd}
vb2 b2 0 {b2*vdd}
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
* REF and WIN low (the realignment is the fit bench's)
vref ref 0 0
vwin win 0 0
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
* buffer's logic nodes as REF low holds them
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
let rep = 0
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
      let rep = 1 + first
      while rep > 0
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
        * the first run of a sweep starts from another control voltage's vr: it settles 9
        * periods (after 4, band 0 read 0.9 % slow at ss, 1.14 V, -40 C: vr still rising,
        * settled from the 9th) and is then run again from the vr it found, timed as every
        * other band is (the timed period 2 -> 3 reads the fast bands 0.2-0.4 % above their
        * settled frequency; timing band 0 alone settled read its step to band 1 0.4 point
        * short; docs/notes/rlg_core-band-step.md)
        let rs = 2 + 8*first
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
        let rep = rep - 1
      end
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
  end
  end
  end
  end
  let k = k + 1
end
* band step (row band_step, "each band step"): every adjacent pair of the 32 bands at the window
* centre, whether or not it reaches 340-460 MHz (the largest steps are at the fast end, where the
* node's capacitance is least); its size either way, so a bank that runs backwards fails too.
* A band without a centre frequency counted in nbad above and fails the figure below
let step_max_pair = -1
let k = 0
while k < 31
  if fc[k] > 0
  if fc[k+1] > 0
    let st = 100*abs(fc[k] - fc[k+1])/fc[k+1]
    if st > step_max_pct
      let step_max_pct = st
      let step_max_pair = k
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
print fmin_mhz fmax_mhz overlap_min_pct step_max_pct step_max_pair
let skipped_points = nskip
print kvco_mhz_v f400_band f400_mhz power_mw vr_v ib_ua bad_points pairs skipped_points
let fl_mhz = 1e-6*fl
let fc_mhz = 1e-6*fc
let fh_mhz = 1e-6*fh
let pc_mw = 1e3*pc
print fl_mhz fc_mhz fh_mhz pc_mw vrc > tuning.txt

* ---- drift (review D5, F2): the band nearest 400 MHz at 27 C, VCTRL 0.5 vdd, -40 / 27 / 125 C ----
* names kept in the const plot across runs
let fg1 = 0
let ibv = 0
let tv = 0
let kk = 0
let bb0 = 0
let bb1 = 0
let bb2 = 0
let bb3 = 0
let bb4 = 0
* VCTRL at the window centre (the tuning sweep left it at its upper end)
let vcv = 0.5*vddv
alterparam vc = $&vcv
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
