PUKAR behavioural loop with its controller: power-up, band search, acquisition, lock, temperature
* Run by the fit bench (model/fit.py, `python3 model/run.py fit`), which fills the .params below
* from what it measured at the corner and runs this deck in its folder with rpll_osc.osdi (the
* oscillator, model/va/rpll_osc.va) and pukar_cosim.so (the controller, rtl/ through the wrapper
* model/cosim/pukar_cosim.sv, built by Verilator with `ngspice vlnggen`) beside it. The defaults below are the PUKAR
* architecture's budgets, so the deck also runs by itself there.
* What is built as in the core (the PUKAR blocks, "Cells"; the PUKAR architecture, "Loop"):
*   ring     Verilog-A, f = (I0 (1 + tc dT + tc2 dT^2) + g (1 + tg dT)(VCTRL - VC_MID))/(C0 + band Cu),
*            temperature from node tempc (a PWL source, in C), band from the controller's B4..B0,
*            RST from phalign (or the controller), pulled toward the injected edge during WIN
*            (its state turns in a frame at f0; its time steps of at most t_coarse land t_edge_step
*            after each rising crossing of a3b, the divider's clock, and of a1, which fcnt counts)
*   divider  N = 7 + NSEL on A3B (the controller's NSEL), DIVRT retimed by A3B, EOC high for the
*            ring period around the aligned A3B edge (changing on falling A3B edges)
*   wingen   a flop clocked by A3B samples EOC and RLG_EN, reset by REFI, which also pulls WIN low
*   phalign  while ALIGN is high the first rising EOC stops the ring (RST), and the reference edge
*            (REFI plus t_align) restarts it; once for each ALIGN pulse
*   pfd      two flops, reset through t_rst
*   cp       UP - DN into VCTRL with EN (CPEN); GEAR adds the second pump, 8 x Icp
*   lpf      R1 + C1, and C2; GEAR puts R1/2 in parallel with R1 (R1/3 in all); PRESET ties VCTRL
*            and the C1 node to VCSET (vcbuf's VC_MID) through r_pre
*   vcwin    VC_HI above 0.65 VDD, VC_LO below 0.35 VDD, each with v_hys of hysteresis
*   lksense  LK: the PFD error within t_lk_late (FB late: DN rising samples UP delayed by
*            t_lk_late) and t_lk_early (the reverse), moved on falling REFD; SLIP_UP: UP still high at the next rising REFD;
*            SLIP_DN: DN high at falling REFD and still at the next rising REFD
*   fcnt     ripple count of A1/2 while GATE is high, cleared as GATE rises, held while it is low
*   controller  rtl/pukar_ctrl.sv through d_cosim, clocked by REFD; its outputs t_cosim after the edge;
*            the wrapper writes CTRL's NSEL from the deck's nsel (N = 7 + nsel) at start-up
* Every XSPICE gate and bridge has its delay in ps (defaults are 1 ns).

* ---- reference and loop (the fit bench sets these)
.param fref = 50e6              $ reference (the band-fail case raises it beyond band 0's reach)
.param vdd = 1.2
.param vcmid = {0.5*vdd}        $ VC_MID (bias cell)
.param vchi = {0.65*vdd}        $ VC_HI threshold
.param vclo = {0.35*vdd}        $ VC_LO threshold
.param v_hys = 0.03             $ vcwin hysteresis (24-37 mV measured, vcwin's own notes)
.param icp = 30e-6              $ pump current, locked gear
.param ticp = 0                 $ Icp's temperature coefficient (1/K): Icp (1 + ticp (T - 27))
.param ngear = 8                $ GEAR's second pump, in units of Icp (cp)
.param r1 = 18e3
.param c1 = 31e-12
.param c2 = 1.6e-12
.param r_pre = 1.5e3            $ PRESET: vcbuf's output and the lpf's gate (about 100 ns to settle 33 pF)
.param i0 = 100e-6
.param gvc = 25e-6
.param c0 = 156.25e-15
.param cu = 7.0565e-15
.param tc = 0
.param tc2 = 0
.param tg = 0
.param beta = 0.6               $ realigning factor at 27 C (the row realign_beta's lower end)
.param tb1 = 0                  $ beta's temperature terms: beta (1 + tb1 dT + tb2 dT^2), dT = T - 27
.param tb2 = 0
.param nsel = 1                 $ N = 7 + nsel: CTRL's NSEL, written by the wrapper at start-up
* ---- temperature: temp0 until t_r0, a ramp to temp1 at t_r1
.param temp0 = 27
.param temp1 = 27
.param t_r0 = 1
.param t_r1 = 2
* ---- run
.param t_por = 30e-9            $ power-on reset released
.param t_stop = 20e-6
.param t_step = 10e-12          $ maximum step while the ring is gated (WIN and REFI) or reset (RST)
.param t_coarse = 100e-12      $ maximum step elsewhere: the oscillator's state turns in a frame at f0
.param t_edge_step = 1e-12     $ a3b's logic edge: a time point lands this long after its crossing
.param t_out = 5e-9             $ analog output grid (.option interp)
* ---- logic timing
.param t_rt = 100e-12           $ retime flop clock-to-output (divider, clocked by A3B)
.param t_ff = 80e-12            $ divider, wingen, fcnt, lksense flops
.param t_gate = 30e-12          $ gate delay
.param t_rst = 200e-12          $ PFD reset delay, 150-300 ps
.param t_frst = 60e-12          $ flop reset-to-output
.param t_edge = 20e-12          $ logic-to-analog edge (dac_bridge)
.param t_wclose = 90e-12        $ REFI rising to WIN falling: the oscillator's gate width
.param t_lk_late = 150e-12      $ lksense threshold, FB late (LK within +-150 ps: the PUKAR architecture)
.param t_lk_early = 150e-12     $ lksense threshold, FB early
.param t_align = 300e-12        $ phalign: a1's first edge after the restart, late on the injected
+                               $ edge (the transistor loop bench's first PFD error, +315 ps at tt)
.param t_cosim = 100e-12        $ the controller's outputs after its clock edge
.param t_gd = 200e-12           $ fcnt: GATE to GD (its clear pulse's width)
.param t_ofs = 0                $ static offset: the pump's zero-charge point, FB late
.param f0 = {(7+nsel)*fref}
* The PFD's reference path matches FB's (retime flop, bridge, the time point t_edge_step after a3b's
* crossing: see model/behav/step.sp, the notes "model: the behavioural loop's own timing" and
* "fit: the bench's cost"); t_ofs moves it.
.param t_refp = {t_rt + 1e-12 + t_edge_step + t_ofs}
.param t_rep = {2/(8*f0) - 1.5e-12 - t_edge/2}   $ replica of two ring stages, 2 tau

* ---- supplies of the model's own nodes
Vref ref 0 pulse(0 1 5n 1p 1p {0.5/fref-1p} {1/fref})
Vtemp tempc 0 pwl(0 {temp0} {t_r0} {temp0} {t_r1} {temp1})
Vpor por 0 pwl(0 0 {t_por} 0 {t_por+1p} 1)
Vset vcset 0 {vcmid}
Vone onev 0 1
Vns1 nset1_a 0 {floor(nsel/2)}
Vns0 nset0_a 0 {nsel - 2*floor(nsel/2)}
Vthh thh 0 {vchi + v_hys/2}
Vthl thl 0 {vchi - v_hys/2}
Vtlh tlh 0 {vclo + v_hys/2}
Vtll tll 0 {vclo - v_hys/2}

* ---- ring (Verilog-A)
N1 vctrl band win_a refi_a tempc rst_a a1 a1b a2 a2b a3b a4 xs ys osc
.model osc rpll_osc (i0={i0} g={gvc} c0={c0} cu={cu} tc={tc} tc2={tc2} tg={tg} vcmid={vcmid}
+ beta={beta} tb1={tb1} tb2={tb2} tw={t_wclose} vth=0.5 vlog=1 vmid=0.5 vamp=0.5 dstop=0.05 fr={f0} hstep={t_coarse}
+ hedge={t_edge_step} hgate={t_step})
Bband band 0 V = 16*v(b4_a) + 8*v(b3_a) + 4*v(b2_a) + 2*v(b1_a) + v(b0_a)

* ---- analog to logic, and back
aadc [ref por onev a1 a3b nset1_a nset0_a] [refd pord one a1d a3bd nset1 nset0] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
* vcwin: set and reset comparators (VCTRL against the thresholds plus and minus half the hysteresis)
avc [%vd(vctrl thh) %vd(thl vctrl) %vd(tll vctrl) %vd(vctrl tlh)] [hi_s hi_r lo_s lo_r] adcv
.model adcv adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adac [up dn win refi rstr cpen gear preset b4 b3 b2 b1 b0] [up_a dn_a win_a refi_a rst_a cpen_a gear_a preset_a b4_a b3_a b2_a b1_a b0_a] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise={t_edge} t_fall={t_edge})

* ---- reference paths: to the PFD (refp), and through the replica to the injector (REFI)
abufr refd refp dref
.model dref d_buffer(rise_delay={t_refp} fall_delay={t_refp})
abufi refd refi drep
.model drep d_buffer(rise_delay={t_rep} fall_delay={t_rep})

* ---- divider, N = 7 + NSEL: a 4-bit count of A3B that wraps to 0 after state N - 1 (s7, the last
* state: 6 + NSEL); DIVRT rises on the A3B edge where the count wraps (the aligned edge); EOC rises
* on the falling A3B edge in the last state and falls on the next
aq0 d0 a3bd NULL NULL q0 qb0 dffd
aq1 d1 a3bd NULL NULL q1 qb1 dffd
aq2 d2 a3bd NULL NULL q2 qb2 dffd
aq3 d3 a3bd NULL NULL q3 qb3 dffd
ax1 [q1 q0] i1 dxor
aa1 [q1 q0] c1 dand
ax2 [q2 c1] i2 dxor
aa2 [q2 c1] c2 dand
ax3 [q3 c2] i3 dxor
* the last state: 6 or 7 (q3 low, q2 q1 high, q0 = NSEL's low bit, NSEL's high bit low) or 8 (q3, NSEL 2)
ax0 [q0 ns0] m0 dxor
adl [~q3 q2 q1 ~m0 ~ns1] slo dand
adh9 [q3 ns1] shi dand
ads [slo shi] s7 dor
ad0 [qb0 ~s7] d0 dand
ad1 [i1 ~s7] d1 dand
ad2 [i2 ~s7] d2 dand
ad3 [i3 ~s7] d3 dand
art s7 a3bd NULL NULL divrt divrtb dffrt
ai3 a3bd a3bn dinv
aeoc s7 a3bn NULL NULL eoc eocb dffd

* ---- wingen: clocked by A3B, D = EOC and RLG_EN, reset by REFI; WIN also pulled low by REFI
aga [eoc rlgen] wd dand
awf wd a3bd NULL refi wq wqb dffd
aiw refi refin dinv1
awa [wq refin] win dwin

* ---- phalign: hold set by EOC rising while ALIGN (and not done); cleared by the release pulse
* (REFI + t_align) or while the controller's RST is high; done (set as hold falls) blocks a second stop
aal [align doneb] alok dand
ahd alok eoc NULL hclr hold holdb dffd
ard refi rel1 dalign
ari rel1 rel1n dpulse
arp [rel1 rel1n] relp dand1
aoc [relp rst] hclr dor
aia align alignb dinv1
adn one holdb NULL alignb done doneb dffd
aor [rst hold] rstr dor

* ---- PFD: two flops, D high, reset by UP and DN through the reset delay
afu one refp NULL prst up upb dffd
afd one divrt NULL prst dn dnb dffd
apr [up dn] prst drst

* ---- lksense
aud up upd dlku
add dn dnd dlkd
alt upd dn NULL NULL late lateb dffd
aer dnd up NULL NULL early earlyb dffd
alr [late early] lkr dnor
air refd refdn dinv1
alk lkr refdn NULL NULL lk lkb dffd
asu up refd NULL NULL slip_up slip_upb dffd
adh dn refdn NULL NULL dnh dnhb dffd
adb [dnh dn] dnb2 dand
asd dnb2 refd NULL NULL slip_dn slip_dnb dffd

* ---- vcwin: set/reset latches
ahi hi_s hi_r one NULL NULL vc_hi vc_hib dsr
alo lo_s lo_r one NULL NULL vc_lo vc_lob dsr
.model dsr d_srlatch(sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* ---- fcnt: CK0 = A1 and GD; CLR = GATE and not GD; nine toggle stages, C0..C7 = stages 1..8
agd gate gdn dgd
agi gdn gdly dinv1
ack [a1d gdly] ck0 dand1
acl [gate gdn] clr dand1
at0 one ck0 NULL clr f0q f0b dtff
at1 one f0b NULL clr c0 c0b dtff
at2 one c0b NULL clr cc1 c1b dtff
at3 one c1b NULL clr cc2 c2b dtff
at4 one c2b NULL clr cc3 c3b dtff
at5 one c3b NULL clr cc4 c4b dtff
at6 one c4b NULL clr cc5 c5b dtff
at7 one c5b NULL clr cc6 c6b dtff
at8 one c6b NULL clr cc7 c7b dtff

* ---- the controller (rtl/pukar_ctrl.sv through model/cosim/pukar_cosim.sv)
actl [refd pord nset1 nset0 lk slip_up slip_dn vc_hi vc_lo cc7 cc6 cc5 cc4 cc3 cc2 cc1 c0]
+ [rst b4 b3 b2 b1 b0 preset cpen align gear rlgen gate ns1 ns0 locked
+  st7 st6 st5 st4 st3 st2 st1 st0 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0] ctrl
.model ctrl d_cosim simulation="./pukar_cosim.so" delay={t_cosim}

.model dffd d_dff(clk_delay={t_ff} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12)
.model dffrt d_dff(clk_delay={t_rt} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12)
.model dtff d_tff(clk_delay={t_ff} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12)
.model dxor d_xor(rise_delay={t_gate} fall_delay={t_gate})
.model dand d_and(rise_delay={t_gate} fall_delay={t_gate})
.model dand1 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dor d_or(rise_delay=1e-12 fall_delay=1e-12)
.model dnor d_nor(rise_delay={t_gate} fall_delay={t_gate})
.model dinv d_inverter(rise_delay={t_gate} fall_delay={t_gate})
.model dinv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dwin d_and(rise_delay={t_gate} fall_delay={t_wclose - 1e-12})
.model drst d_and(rise_delay={t_rst} fall_delay={t_gate})
.model dlku d_buffer(rise_delay={t_lk_late} fall_delay={t_lk_late})
.model dlkd d_buffer(rise_delay={t_lk_early} fall_delay={t_lk_early})
.model dalign d_buffer(rise_delay={t_align} fall_delay={t_align})
.model dpulse d_inverter(rise_delay=50e-12 fall_delay=50e-12)
.model dgd d_inverter(rise_delay={t_gd} fall_delay={t_gd})

* ---- pump (UP - DN, EN, GEAR), limited within 50 mV of the rails as the pump's sources run out
Bcp 0 vctrl I = {icp}*(1 + {ticp}*(v(tempc) - 27))*(v(up_a) - v(dn_a))*v(cpen_a)*(1 + {ngear}*v(gear_a))
+ * (v(up_a) > v(dn_a) ? 0.5*(1 + tanh((vdd - 0.05 - v(vctrl))/0.01)) : 0.5*(1 + tanh((v(vctrl) - 0.05)/0.01)))
* ---- loop filter, GEAR's R1/2 and PRESET's gates
R1 vctrl nz {r1}
C1 nz 0 {c1}
C2 vctrl 0 {c2}
Rg ng nz {r1/2}
Sg vctrl ng gear_a 0 swl
Sp1 vctrl vcset preset_a 0 swp
Sp2 nz vcset preset_a 0 swp
.model swl sw(vt=0.5 vh=0 ron=1 roff=1e12)
.model swp sw(vt=0.5 vh=0 ron={r_pre} roff=1e12)

.ic v(vctrl)={vcmid} v(nz)={vcmid} v(xs)=0.99875 v(ys)=-0.04998
.options interp
.tran {t_out} {t_stop} 0 {t_coarse} uic

.control
pre_osdi rpll_osc.osdi
set num_threads=1
save v(vctrl) v(tempc)
esave refp divrt up dn lk slip_up slip_dn vc_hi vc_lo b4 b3 b2 b1 b0 preset cpen align gear rlgen gate rstr win refi locked ns1 ns0 st7 st6 st5 st4 st3 st2 st1 st0 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 rst
run
eprvcd refp divrt up dn lk slip_up slip_dn vc_hi vc_lo b4 b3 b2 b1 b0 preset cpen align gear rlgen gate rstr win refi locked ns1 ns0 st7 st6 st5 st4 st3 st2 st1 st0 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 rst > ctrl_loop.vcd
wrdata ctrl_loop_analog.txt v(vctrl) v(tempc)
rusage time
.endc
.end
