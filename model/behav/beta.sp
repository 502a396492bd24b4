PUKAR behavioural ring: realigning factor of rpll_osc against the error at the injected edge
* Run by model/behav.py beta (or ngspice -b in build/model with rpll_osc.osdi there). Ring r0
* runs free at f0; rings r_* are the same ring, given one injected edge at 10 ns, e ps before
* r0's a1 edge (e > 0: ring late), gated as in the loop: WIN opens t_lead before the injected
* edge and closes tw after it; REFI rises and stays high.
* The a1 edge 7.5 ns later gives the shift; beta = 1 - (remaining error)/(error before):
* beta_<e> for e = -200, -100, -40, +40, +100, +200 ps. The oscillator and its gate are those of
* model/behav/step.sp and ctrl_loop.sp; tw as there; the ring law's values are placeholders.

.param beta = 0.6               $ [A] realigning factor set in the oscillator
.param tw = 91e-12              $ gate width as in step.sp (t_frst + 1 ps + t_gate)
.param t_edge = 20e-12          $ REFI's analog edge, as the loop's dac_bridge
.param f0 = 400e6
.param i0 = 100e-6
.param gvc = 25e-6
.param c0 = 156.25e-15
.param cu = 7.0565e-15
.param band = 13
.param vcmid = 0.6
.param vcf0 = {vcmid + (f0*(c0 + band*cu) - i0)/gvc}   $ VCTRL for f0 exactly, by the law
.param t_inj = 10e-9            $ the injected edge, four ring periods in
.param t_lead = 200e-12         $ WIN's lead on the injected edge, about 200 ps

Vc vc 0 {vcf0}
Vtmp tmp 0 27
Vb band 0 {band}
V0 refi0 0 0
Vw0 win0 0 0
N0 vc band win0 refi0 tmp 0 a1_r0 a1b_r0 a2_r0 a2b_r0 a3b_r0 a4_r0 xs_r0 ys_r0 osc
Vr_m200 refi_m200 0 pulse(0 1 {t_inj - (-200)*1e-12 - t_edge/2} {t_edge} {t_edge} 5n 1)
Vw_m200 win_m200 0 pulse(0 1 {t_inj - (-200)*1e-12 - t_lead - t_edge/2} {t_edge} {t_edge} {t_lead + tw - t_edge} 1)
N_m200 vc band win_m200 refi_m200 tmp 0 a1_m200 a1b_m200 a2_m200 a2b_m200 a3b_m200 a4_m200 xs_m200 ys_m200 osc
Vr_m100 refi_m100 0 pulse(0 1 {t_inj - (-100)*1e-12 - t_edge/2} {t_edge} {t_edge} 5n 1)
Vw_m100 win_m100 0 pulse(0 1 {t_inj - (-100)*1e-12 - t_lead - t_edge/2} {t_edge} {t_edge} {t_lead + tw - t_edge} 1)
N_m100 vc band win_m100 refi_m100 tmp 0 a1_m100 a1b_m100 a2_m100 a2b_m100 a3b_m100 a4_m100 xs_m100 ys_m100 osc
Vr_m40 refi_m40 0 pulse(0 1 {t_inj - (-40)*1e-12 - t_edge/2} {t_edge} {t_edge} 5n 1)
Vw_m40 win_m40 0 pulse(0 1 {t_inj - (-40)*1e-12 - t_lead - t_edge/2} {t_edge} {t_edge} {t_lead + tw - t_edge} 1)
N_m40 vc band win_m40 refi_m40 tmp 0 a1_m40 a1b_m40 a2_m40 a2b_m40 a3b_m40 a4_m40 xs_m40 ys_m40 osc
Vr_p40 refi_p40 0 pulse(0 1 {t_inj - (40)*1e-12 - t_edge/2} {t_edge} {t_edge} 5n 1)
Vw_p40 win_p40 0 pulse(0 1 {t_inj - (40)*1e-12 - t_lead - t_edge/2} {t_edge} {t_edge} {t_lead + tw - t_edge} 1)
N_p40 vc band win_p40 refi_p40 tmp 0 a1_p40 a1b_p40 a2_p40 a2b_p40 a3b_p40 a4_p40 xs_p40 ys_p40 osc
Vr_p100 refi_p100 0 pulse(0 1 {t_inj - (100)*1e-12 - t_edge/2} {t_edge} {t_edge} 5n 1)
Vw_p100 win_p100 0 pulse(0 1 {t_inj - (100)*1e-12 - t_lead - t_edge/2} {t_edge} {t_edge} {t_lead + tw - t_edge} 1)
N_p100 vc band win_p100 refi_p100 tmp 0 a1_p100 a1b_p100 a2_p100 a2b_p100 a3b_p100 a4_p100 xs_p100 ys_p100 osc
Vr_p200 refi_p200 0 pulse(0 1 {t_inj - (200)*1e-12 - t_edge/2} {t_edge} {t_edge} 5n 1)
Vw_p200 win_p200 0 pulse(0 1 {t_inj - (200)*1e-12 - t_lead - t_edge/2} {t_edge} {t_edge} {t_lead + tw - t_edge} 1)
N_p200 vc band win_p200 refi_p200 tmp 0 a1_p200 a1b_p200 a2_p200 a2b_p200 a3b_p200 a4_p200 xs_p200 ys_p200 osc
.model osc rpll_osc (i0={i0} g={gvc} c0={c0} cu={cu} vcmid={vcmid} beta={beta} tw={tw}
+ vth=0.5 vlog=1 vmid=0.5 vamp=0.5)
.ic v(xs_r0)=1 v(ys_r0)=0 v(xs_m200)=1 v(ys_m200)=0 v(xs_m100)=1 v(ys_m100)=0 v(xs_m40)=1 v(ys_m40)=0 v(xs_p40)=1 v(ys_p40)=0 v(xs_p100)=1 v(ys_p100)=0 v(xs_p200)=1 v(ys_p200)=0
.tran 1p 20n 0 1p uic

.control
pre_osdi rpll_osc.osdi
set num_threads=1
run
meas tran tb_r0 when v(a1_r0)=0.5 rise=1 from=9n
meas tran ta_r0 when v(a1_r0)=0.5 rise=1 from=17n
meas tran ta_m200 when v(a1_m200)=0.5 rise=1 from=16.5n
let e0_m200 = tb_r0 - (10e-9 - (-200)*1e-12)
let beta_m200 = 1 - (ta_m200 - ta_r0 + e0_m200)/e0_m200
echo "beta_m200 = $&beta_m200"
meas tran ta_m100 when v(a1_m100)=0.5 rise=1 from=16.5n
let e0_m100 = tb_r0 - (10e-9 - (-100)*1e-12)
let beta_m100 = 1 - (ta_m100 - ta_r0 + e0_m100)/e0_m100
echo "beta_m100 = $&beta_m100"
meas tran ta_m40 when v(a1_m40)=0.5 rise=1 from=16.5n
let e0_m40 = tb_r0 - (10e-9 - (-40)*1e-12)
let beta_m40 = 1 - (ta_m40 - ta_r0 + e0_m40)/e0_m40
echo "beta_m40 = $&beta_m40"
meas tran ta_p40 when v(a1_p40)=0.5 rise=1 from=16.5n
let e0_p40 = tb_r0 - (10e-9 - (40)*1e-12)
let beta_p40 = 1 - (ta_p40 - ta_r0 + e0_p40)/e0_p40
echo "beta_p40 = $&beta_p40"
meas tran ta_p100 when v(a1_p100)=0.5 rise=1 from=16.5n
let e0_p100 = tb_r0 - (10e-9 - (100)*1e-12)
let beta_p100 = 1 - (ta_p100 - ta_r0 + e0_p100)/e0_p100
echo "beta_p100 = $&beta_p100"
meas tran ta_p200 when v(a1_p200)=0.5 rise=1 from=16.5n
let e0_p200 = tb_r0 - (10e-9 - (200)*1e-12)
let beta_p200 = 1 - (ta_p200 - ta_r0 + e0_p200)/e0_p200
echo "beta_p200 = $&beta_p200"
meas tran tc_r0 when v(a1_r0)=0.5 rise=4 from=9n
let f_r0 = 3/(tc_r0 - tb_r0)
echo "f_r0 = $&f_r0"
rusage time
.endc
.end
