* PUKAR startup bench: rlg_core started from power-up as the product starts it (review F1)
* rlg_core fed by the bias cell: IB1 into IB, VCMID into VCTRL (the band search starts at
* VC_MID). VDD ramps from 0 V; PD and RST are the start-up sequencer's, on the same supply.
* REF runs at 50 MHz from the start (the reference comes from outside); WIN is low (RLG_EN
* is off until lock). No .ic: every node starts from the ramp.
* Sequence (the sequencer's, in 20 ns reference periods): VDD 0 -> vdd in 0.5 us (tramp);
* PD high until tpd = tramp + 5 periods (bias cell off); RST high until trst = tpd + 15
* periods (at tt 27 C, ss -40/125 C and ff -40 C the bias cell's current is within 1 % of
* its final value 0.1 us after PD falls; ib_ua_bB shows it at the release); then RST falls
* and A1 (the full-swing tap) is judged over twin = 100 ns.
* Bands: 16, the middle of the bank, where the band search starts (its first probe, VCTRL
* at VC_MID), so the ring is released in it; and 31, the slow end, the hardest to start:
* the most node capacitance for the same gm, so the odd mode grows slowest.
* Figures, for each band B (16, 31):
*   edges_bB        A1 rising edges from RST falling to trst + twin
*   first_ns_bB     RST falling (50 %) to the first A1 rising edge (50 %); twin if none
*   f_mhz_bB        A1 frequency over the last 50 ns of the window (0 if under 4 edges)
*   first_per_bB    first_ns_bB in periods of f_mhz_bB (100 if f_mhz_bB is 0)
*   edges_pct_bB    edges_bB against f_mhz_bB x twin, the edges of a ring that ran at its
*                   settled frequency from RST falling (0 if f_mhz_bB is 0)
*   reset_edges_bB  A1 crossings of vdd/2 from t = 0 to RST falling (the reset must hold)
*   a1_rst_v_bB, a1b_rst_v_bB, vr_rst_v_bB  ring nodes na1, na1b and the shared node vr,
*                   1 ns before RST falls (a1 low, a1b near vr)
*   split_pct_bB    100 (a1b - a1)/vr then: the reset's complementary state (0 in the even mode)
*   ib_ua_bB        bias current into IB 1 ns before RST falls (settled bias)
*   irst_ma_bB      rlg_core's VDD current while the reset holds (the ring's current sunk by it)
* and the worst over both bands (the rows' figures): edges_pct_min, first_per_max,
* reset_edges_max, split_pct_min; edges_min and first_ns_max for reading; and
*   ipd_ua          |rlg_core's VDD current| with PD and RST high at full supply and VCTRL at
*                   0.65 VDD (operating point): all of vti off, the ring draws no current
* The reset's load on the ring (two 4 um NMOS drains, on na1 and na4) slows the ring by
* 0.35 % at tt, band 16, VC_MID, ideal 10 uA IB (388.32 against 389.67 MHz without them).
* The corner supplies models, temperature and .param vdd.
.include ../ip/rlg_core.spice
.include ../ip/bias.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0
.param tramp=0.5u tpd=0.6u trst=0.9u twin=100n dcpd=1

* supply and the sequencer's levels: logic highs follow the ramping supply. dcpd = 1 (the
* operating point only): supply up, PD and RST high, VCTRL at VC_HI (0.65 VDD, an ideal
* stand-in for a loop filter left high): the power-down current
vnom nom 0 {vdd}
rnom nom 0 1k
vdd vdd 0 pwl(0 {dcpd*vdd} {tramp} {vdd})
vpd pd 0 pwl(0 {dcpd*vdd} {tramp} {vdd} {tpd} {vdd} {tpd+100p} 0)
vrst rst 0 pwl(0 {dcpd*vdd} {tramp} {vdd} {trst} {vdd} {trst+100p} 0)
vb4 b4 0 pwl(0 0 {tramp} {b4*vdd})
vb3 b3 0 pwl(0 0 {tramp} {b3*vdd})
vb2 b2 0 pwl(0 0 {tramp} {b2*vdd})
vb1 b1 0 pwl(0 0 {tramp} {b1*vdd})
vb0 b0 0 pwl(0 0 {tramp} {b0*vdd})
vwin win 0 0
* REF: 50 MHz, 100 ps edges, at the supply's level
vrefq refq 0 pulse(0 1 7n 100p 100p 9.9n 20n)
bref ref 0 v = v(refq)*v(vdd)

* the bias cell; IB2..IB5 into diode-connected NMOS as their consumers sink them
xbias pd ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi vdd 0 bias
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
* IB1 into rlg_core through a current probe; rlg_core's VDD through its own probe
vib ib1 ib 0
vmr vdd vddr 0
bvc vctrl 0 v = v(vcmid) + {dcpd}*(0.65*v(vdd) - v(vcmid))
xdut ref vctrl win b4 b3 b2 b1 b0 ib rst pd a1 a1b a2 a2b a3b a4 refd refi clkr vddr 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 10f
ca4 a4 0 10f
crefd refd 0 10f
crefi refi 0 10f
cclkr clkr 0 20f

.control
set num_threads=1
save v(nom) v(a1) v(xdut.na1) v(xdut.na1b) v(xdut.vr) i(vib) i(vmr) v(vcmid)
op
setplot const
let vddv = op1.v(nom)
let ipd_ua = 1e6*abs(op1.i(vmr))
destroy all
alterparam dcpd = 0
* figures live in the const plot, which 'destroy all' keeps
foreach band 16 31
  let edges_b$band = 0
  let first_ns_b$band = 0
  let f_mhz_b$band = 0
  let reset_edges_b$band = 0
  let a1_rst_v_b$band = 0
  let a1b_rst_v_b$band = 0
  let vr_rst_v_b$band = 0
  let ib_ua_b$band = 0
  let irst_ma_b$band = 0
  let split_pct_b$band = 0
  let first_per_b$band = 0
  let edges_pct_b$band = 0
end
* sequence times (from the .param line above; keep equal)
let tpdv = 0.6e-6
let trstv = 0.9e-6
let twinv = 100e-9
let tstopv = trstv + twinv
let th = 0.5*vddv
let edges_min = 1e6
let first_ns_max = 0
let reset_edges_max = 0
let split_pct_min = 100
let first_per_max = 0
let edges_pct_min = 1e6
foreach band 16 31
  let bc = $band
  let bb0 = bc - 2*floor(bc/2)
  let bc = floor(bc/2)
  let bb1 = bc - 2*floor(bc/2)
  let bc = floor(bc/2)
  let bb2 = bc - 2*floor(bc/2)
  let bc = floor(bc/2)
  let bb3 = bc - 2*floor(bc/2)
  let bc = floor(bc/2)
  let bb4 = bc - 2*floor(bc/2)
  alterparam b4 = $&bb4
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  reset
  tran 2n $&tstopv
  let tt = time
  let n = length(tt)
  let hi = v(a1) gt th
  let h0 = hi[0,n-2]
  let h1 = hi[1,n-1]
  let t1 = tt[1,n-1]
  let dh = h1 - h0
  * after release: rising edges in the window, the first one, the last 50 ns
  let aft = t1 gt (trstv + 50e-12)
  let rs = (dh gt 0.5)*aft
  let edges_b$band = mean(rs)*length(rs)
  let first_ns_b$band = 1e9*twinv
  if edges_b$band > 0
    let first_ns_b$band = 1e9*(vecmin(rs*t1 + (1 - rs)*1) - trstv - 50e-12)
  end
  let tpart = tstopv - 50e-9
  let inp = rs*(t1 gt tpart)
  let npart = mean(inp)*length(inp)
  let f_mhz_b$band = 0
  if npart > 3
    * periods between the first and the last rising crossing after tpart (interpolated by
    * meas); the edges are counted from the sample after each crossing, which lies at or
    * after the crossing and well before the next one
    meas tran fa_b$band when v(a1)=$&th rise=1 from=$&tpart
    meas tran fz_b$band when v(a1)=$&th rise=last from=$&tpart
    let fav = fa_b$band - 1e-12
    let inf = rs*(t1 gt fav)
    let nf = mean(inf)*length(inf)
    let f_mhz_b$band = 1e-6*(nf - 1)/(fz_b$band - fa_b$band)
  end
  let first_per_b$band = 100
  let edges_pct_b$band = 0
  if f_mhz_b$band > 0
    let first_per_b$band = 1e-3*first_ns_b$band*f_mhz_b$band
    let edges_pct_b$band = 100*edges_b$band/(1e6*f_mhz_b$band*twinv)
  end
  * while RST is high: every crossing of vdd/2, either way
  let bef = t1 lt (trstv + 50e-12)
  let reset_edges_b$band = mean(abs(dh)*bef)*length(dh)
  let tchk = trstv - 1e-9
  let ir = i(vmr)
  meas tran a1_rst_v_b$band find v(xdut.na1) at=$&tchk
  meas tran a1b_rst_v_b$band find v(xdut.na1b) at=$&tchk
  meas tran vr_rst_v_b$band find v(xdut.vr) at=$&tchk
  meas tran ibr_b$band find i(vib) at=$&tchk
  meas tran irr_b$band find ir at=$&tchk
  let ib_ua_b$band = 1e6*ibr_b$band
  let irst_ma_b$band = 1e3*irr_b$band
  let split_pct_b$band = 100*(a1b_rst_v_b$band - a1_rst_v_b$band)/vr_rst_v_b$band
  print edges_b$band first_ns_b$band f_mhz_b$band first_per_b$band edges_pct_b$band reset_edges_b$band
  print a1_rst_v_b$band a1b_rst_v_b$band vr_rst_v_b$band ib_ua_b$band irst_ma_b$band split_pct_b$band
  if edges_b$band < edges_min
    let edges_min = edges_b$band
  end
  if first_ns_b$band > first_ns_max
    let first_ns_max = first_ns_b$band
  end
  if first_per_b$band > first_per_max
    let first_per_max = first_per_b$band
  end
  if edges_pct_b$band < edges_pct_min
    let edges_pct_min = edges_pct_b$band
  end
  if split_pct_b$band < split_pct_min
    let split_pct_min = split_pct_b$band
  end
  if reset_edges_b$band > reset_edges_max
    let reset_edges_max = reset_edges_b$band
  end
  destroy all
end
print edges_pct_min first_per_max reset_edges_max split_pct_min ipd_ua edges_min first_ns_max
.endc
.end
