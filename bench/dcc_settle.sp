* dcc_settle bench: does the corrector's loop settle, from the product's own start?
* dcc and outbuf wired as in pukar_core: IB from the bias cell's IB3 (the other outputs into
* diode-connected NMOS, as their consumers sink them), A2 and A2B from kit buffers (sg13g2_buf_2)
* driven at 400 MHz with the tap's duty at din (0.44: 44 % at the buffer's input) and its
* complement, EN high, CLK_ADC into 0.5 pF and back to SENSE. No .ic: the transient starts from
* the operating point with the inputs static, so the loop starts from wherever its DC state lies.
* Nominal models (no mismatch): the loop's settling is a property of the corner, not of a sample.
* Figures: the duty at CLK_ADC (time above VDD/2 over each window) in the eight 100 ns windows of
* the last 800 ns (1.6-2.4 us), each window 40 whole periods starting on a period boundary:
*   duty_win_worst_pct   the window duty farthest from 50 % (the judged figure)
*   duty_win_min_pct, duty_win_max_pct   the lowest and the highest window's duty
*   vc_win_pp_mv         the spread of the corrector's control voltage vc averaged over each
*                        window (max less min): a loop that rings shows it, a settled one reads
*                        a few mV
*   power_mw             VDD's power (dcc, outbuf, bias cell and the two drive buffers) over
*                        the last 800 ns
* Step: 50 ps maximum, as the dcc bench (docs/notes/dcc-bench-reenable-cost.md).
.option klu
.include sg13g2_stdcell.spice
.include ../ip/bias.spice
.include ../ip/dcc.spice
.include ../ip/outbuf.spice
.param din=0.44
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi vdd 0 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
* the taps' drive: ideal 400 MHz squares (50 ps edges) into kit buffers; high for din of the period
va2i a2i 0 pulse(0 {vdd} 0 50p 50p {din*2.5n-50p} 2.5n)
ba2bi a2bi 0 v={vdd}-v(a2i)
xba2 a2 a2i vdd 0 sg13g2_buf_2
xba2b a2b a2bi vdd 0 sg13g2_buf_2
ven en 0 {vdd}
xdut a2 a2b en ib3 clk_adc dco vdd 0 dcc
xob dco clk_adc vdd 0 outbuf
cload clk_adc 0 0.5p

.control
set num_threads=1
save clk_adc xdut.vc i(vdd)
tran 50p 2.4u 1.6u
let vh = vddv/2
let n = length(time)
let s0 = v(clk_adc)[0,n-2] - vh
let s1 = v(clk_adc)[1,n-1] - vh
let dt = time[1,n-1] - time[0,n-2]
let t0 = time[0,n-2]
let hi0 = s0 gt 0
let hi1 = s1 gt 0
let both = hi0 * hi1
let one = hi0 + hi1 - 2 * both
let frac = both + one * (s0 + s1 + abs(s1 - s0)) / (2 * abs(s1 - s0) + 1e-30)
* eight windows of 100 ns from 1.6 us; the 0.1 ps guard keeps the step that starts on a window's
* edge inside it
let duty_win_min_pct = 100
let duty_win_max_pct = 0
let k = 0
while k < 8
  let wa = 1.6e-6 + k * 100e-9 - 0.1e-12
  let wb = wa + 100e-9
  let w = (t0 gt wa) * (t0 lt wb)
  let dk = 100 * mean(frac * dt * w) / mean(dt * w)
  let vk = mean(v(xdut.vc)[0,n-2] * dt * w) / mean(dt * w)
  echo window $&k duty $&dk vc $&vk
  if k = 0
    let vc_win_min = vk
    let vc_win_max = vk
  end
  if vk < vc_win_min
    let vc_win_min = vk
  end
  if vk > vc_win_max
    let vc_win_max = vk
  end
  if dk < duty_win_min_pct
    let duty_win_min_pct = dk
  end
  if dk > duty_win_max_pct
    let duty_win_max_pct = dk
  end
  let k = k + 1
end
let duty_win_worst_pct = duty_win_max_pct
if 50 - duty_win_min_pct > duty_win_max_pct - 50
  let duty_win_worst_pct = duty_win_min_pct
end
print duty_win_worst_pct duty_win_min_pct duty_win_max_pct
let vc_win_pp_mv = (vc_win_max - vc_win_min) * 1e3
print vc_win_pp_mv
meas tran idd_avg avg i(vdd) from=1.6e-6 to=2.4e-6
let power_mw = -idd_avg * vddv * 1e3
print power_mw
.endc
.end
