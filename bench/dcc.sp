* dcc bench: duty-cycle corrector and output buffer into the ADC pin
* A2/A2B: ideal 400 MHz, full swing, A2 high for 45 % of the period (1.075 ns flat + half of
* each edge), unequal edges (40 ps rise, 60 ps fall); A2B is its exact complement, made by a B
* source (VDD - A2) so that it adds no breakpoints of its own. CLK_ADC loads 0.5 pF and returns
* to the corrector's SENSE input. The integrator and the error amplifier start from their
* settled values at tt (.ic below), so the loop settles within about 300 ns.
* Sequence (one run): settle; the duty window 355-405 ns; EN low at 405 ns for 150 ns; EN high
* again at 555 ns and the duty read 100, 200 and 300 ns after it (the design review, F7).
* Why 150 ns low: in the first cut, with EN low, f drained through RF to the low pin (time
* constant about 30 ns) and o1 and vc rose by 0.43 V (about 35 ns); 150 ns is over four of those
* time constants (98 % of the drift), and in a corrector whose XM7 is not parked its 2.5 uA
* carries vc's 1.6 pF up by about 0.25 V in that time.
* Figures: duty_pct (CLK_ADC high time at VDD/2 over the 20 periods 355-405 ns);
* duty_re100_pct, duty_re200_pct, duty_re300_pct (the same measure over the 4 periods, 10 ns,
* that start 100, 200 and 300 ns after EN rises; window edges fall on A2's rising edges, where
* the simulator has a time point); tr_ps, tf_ps (10-90 % at CLK_ADC, from a short second run);
* power_mw (VDD supply of dcc + outbuf + the 10 uA on IB, 355-405 ns); off_max_v (CLK_ADC peak
* 3-5 ns after EN falls: EN low holds it low); vc_v (the corrector's control voltage);
* vc_hold_mv (vc over the last 4 periods before EN rises, less vc over the 4 periods before EN
* falls: the integrator's state across the hold, including o1's parking step).
* Mismatch: the kit's _mismatch sections (signoff puts in the corner's own); run with samples.
* KLU, ngspice's other sparse solver, with duty and duty_reenable equal to Sparse's to every printed digit (tt, 2 samples)
* (docs/notes/ci-time-solver-options.md)
.option klu
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../ip/dcc.spice
.include ../ip/outbuf.spice
.csparam vddv={vdd}

vdd vdd 0 {vdd}
va a2 0 pulse(0 {vdd} 0 40p 60p 1.075n 2.5n)
ba2b a2b 0 v={vdd}-v(a2)
ven en 0 pwl(0 {vdd} 405n {vdd} 405.1n 0 555n 0 555.1n {vdd})
iib vdd ib 10u
xdut a2 a2b en ib clk_adc dco vdd 0 dcc
xob dco clk_adc vdd 0 outbuf
cload clk_adc 0 0.5p
.ic v(xdut.f)={vdd/2} v(xdut.vc)=0.64 v(xdut.o1)={vdd/2} v(xdut.d1)={vdd/2}

.control
set num_threads=1
save clk_adc xdut.vc i(vdd)
tran 50p 865n 355n
* duty: fraction of each step where CLK_ADC is above VDD/2, linear between points
let vh = vddv/2
let n = length(time)
let s0 = v(clk_adc)[0,n-2] - vh
let s1 = v(clk_adc)[1,n-1] - vh
let dt = time[1,n-1] - time[0,n-2]
let w = time[0,n-2] lt 405e-9
let hi0 = s0 gt 0
let hi1 = s1 gt 0
let both = hi0 * hi1
let one = hi0 + hi1 - 2 * both
let frac = both + one * (s0 + s1 + abs(s1 - s0)) / (2 * abs(s1 - s0) + 1e-30)
let duty_pct = 100 * mean(frac * dt * w) / mean(dt * w)
print duty_pct
* after re-enable (EN rises at 555 ns): windows of 4 periods from 655, 755 and 855 ns; the
* 0.1 ps guard keeps the step that starts on the window's edge inside it
let t0 = time[0,n-2]
let w100 = (t0 gt 654.9999e-9) * (t0 lt 664.9999e-9)
let duty_re100_pct = 100 * mean(frac * dt * w100) / mean(dt * w100)
let w200 = (t0 gt 754.9999e-9) * (t0 lt 764.9999e-9)
let duty_re200_pct = 100 * mean(frac * dt * w200) / mean(dt * w200)
let w300 = (t0 gt 854.9999e-9) * (t0 lt 864.9999e-9)
let duty_re300_pct = 100 * mean(frac * dt * w300) / mean(dt * w300)
print duty_re100_pct duty_re200_pct duty_re300_pct
meas tran idd_avg avg i(vdd) from=355e-9 to=405e-9
let power_mw = -idd_avg * vddv * 1e3
print power_mw
meas tran off_max_v max v(clk_adc) from=408e-9 to=410e-9
meas tran vc_v avg v(xdut.vc) from=355e-9 to=405e-9
meas tran vc_pre_v avg v(xdut.vc) from=395e-9 to=405e-9
meas tran vc_held_v avg v(xdut.vc) from=545e-9 to=555e-9
let vc_hold_mv = (vc_held_v - vc_pre_v) * 1e3
print vc_hold_mv
* edges: a second, short run with a 5 ps step (the 50 ps step of the long run reads
* 10-90 % edges about 10 ps slow); edges after 2.5 ns, vc still at its .ic value
tran 5p 5.5n
let v10 = 0.1 * vddv
let v90 = 0.9 * vddv
meas tran tr_s trig v(clk_adc) val=$&v10 td=2.5e-9 rise=1 targ v(clk_adc) val=$&v90 td=2.5e-9 rise=1
meas tran tf_s trig v(clk_adc) val=$&v90 td=2.5e-9 fall=1 targ v(clk_adc) val=$&v10 td=2.5e-9 fall=1
let tr_ps = tr_s * 1e12
let tf_ps = tf_s * 1e12
print tr_ps tf_ps
.endc
.end
