PUKAR behavioural loop for the step agreement: the transistor loop's state, its steps and its controller moves
* Run by model/step.py (the loop bench, model/run.py loop), which sets every .param below that is
* marked [L] from what the loop bench measured at its corner: the pump and the filter in both gears,
* the divider's retime delay, the ring's law f(VCTRL) from the core's own acquisition, beta and the
* injection's offset from the core's own windows, and the start from the core's state. Time 0 here is
* t0 of the transistor run, 1 ns before a REF edge; the sequence is the transistor's: lock with
* realignment off (GEAR high), a +40 ps REF step, RLG_EN at t_on, GEAR low at t_gear, +40 ps and
* -40 ps steps. The oscillator is model/va/rpll_osc.va, as in model/behav/ctrl_loop.sp; logic is XSPICE
* with ps delays; 1 V logic levels.

* ---- pump and filter [L]
.param iu = 30e-6               $ [L] pump's UP current, GEAR low (its charge a second of UP, FB late)
.param id = 30e-6               $ [L] pump's DN current, GEAR low
.param iug = 270e-6            $ [L] UP current, GEAR high (both pumps)
.param idg = 270e-6            $ [L] DN current, GEAR high
.param r1 = 18e3                $ [L] R1, GEAR low
.param rg = 9e3                 $ [L] GEAR's resistor in parallel with R1 (from R1 and the geared fit)
.param c1 = 31e-12              $ [L] C1
.param c2 = 1.6e-12             $ [L] C2
* pz, pzg: REFX's delay on REFP: the core pump's PFD error (DN after UP) of zero charge, less this
* model's own (from its UP and DN currents and its reset delay)
.param pz = 0                   $ [L] GEAR low
.param pzg = 0                  $ [L] GEAR high
* ---- ring: f = (I0 + g (V - VC_MID))/C0, band 0, cu 0: the core's own line f(VCTRL)
.param vcmid = 0.6              $ [L] VC_MID = VDD/2 (VCTRL in volts of the corner's supply)
.param c0 = 100e-15             $ charge per period: a scale only
.param i0 = 40e-6               $ [L] f(VC_MID) c0
.param gvc = 10e-6              $ [L] Kvco c0
.param beta = 0.6               $ [L] realigning factor, fitted over the record's windows
.param t_ofs = 0                $ [L] the injected edge's neutral point after the model's own (see below)
* ---- start [L]
.param vc0 = 0.6                $ [L] VCTRL at t0
.param vz0 = 0.6                $ [L] the C1 node at t0
.param xs0 = 1                  $ [L] the ring's phase at t0: a3b rises at 1 ns plus the PFD error
.param ys0 = 0
* ---- sequence [L], in this deck's time
.param tref = 20e-9
.param t_ref = 1e-9             $ REF's first edge (50 %)
.param step = 40e-12
.param t_sw1 = 1                $ REF: copy 0 to copy 1 (a quarter period before an edge)
.param t_sw2 = 1                $ copy 1 to copy 2
.param t_sw3 = 1                $ copy 2 to copy 1
.param t_on = 1                 $ RLG_EN high
.param t_gear = 1               $ GEAR low
.param t_stop = 2e-6
.param t_step = 10e-12          $ maximum step: edges timed within one step (adc_bridge)
* ---- logic timing
.param t_rt = 100e-12           $ [L] retime flop clock-to-output (divider, clocked by a3b)
.param t_ff = 80e-12            $ divider and wingen flop clock-to-output
.param t_gate = 30e-12          $ gate delay (kit and2/xor2 order)
.param t_rst = 200e-12          $ PFD reset delay, 150-300 ps
.param t_frst = 60e-12          $ flop reset-to-output
.param t_edge = 20e-12          $ logic-to-analog edge (dac_bridge rise and fall)
.param t_pad = 300e-12          $ both PFD inputs' extra delay, so that REFX's delay stays positive (|pz| < t_pad)
* The model's timing is balanced so that t_ofs = 0 puts the injected edge
* on a1 when FB reaches the PFD with REFP (the PFD error measured here is DIVRT less REFP); the pump's
* zero-charge point is put in by delaying the PFD's own reference input (REFX) by pz or pzg (which
* model/step.py sets net of this pump's own zero), so that the pump balances at DIVRT - REFP where the
* transistor pump balances at DN - UP.
.param t_refp = {t_rt + 1.5e-12}       $ FB: a3b crossing, 1 ps to its time point, 1 ps bridge, t_rt; REF: 0.5 ps, 1 ps bridge
.param t_rep = {2/(8*8/tref) - 1.5e-12 - t_edge/2 + t_ofs}
.param tw = {t_frst + 1e-12 + t_gate}

* ---- reference: three copies, 0, step and 2 step late, one passed at a time (switched while all are low);
* ---- 1 ps edges, whose breakpoints put a time point within 1 ps of each crossing
Vr0 r0 0 pulse(0 1 {t_ref - 0.5e-12} 1p 1p {tref/2 - 1e-12} {tref})
Vr1 r1x 0 pulse(0 1 {t_ref - 0.5e-12 + step} 1p 1p {tref/2 - 1e-12} {tref})
Vr2 r2x 0 pulse(0 1 {t_ref - 0.5e-12 + 2*step} 1p 1p {tref/2 - 1e-12} {tref})
Vs0 s0 0 pwl(0 1 {t_sw1} 1 {t_sw1 + 1p} 0)
Vs1 s1 0 pwl(0 0 {t_sw1} 0 {t_sw1 + 1p} 1 {t_sw2} 1 {t_sw2 + 1p} 0 {t_sw3} 0 {t_sw3 + 1p} 1)
Vs2 s2 0 pwl(0 0 {t_sw2} 0 {t_sw2 + 1p} 1 {t_sw3} 1 {t_sw3 + 1p} 0)
Bref ref 0 v = v(r0)*v(s0) + v(r1x)*v(s1) + v(r2x)*v(s2)
Vrlg rlg 0 pwl(0 0 {t_on} 0 {t_on + 10p} 1)
Vgear gear 0 pwl(0 1 {t_gear} 1 {t_gear + 10p} 0)
Vband band 0 0

* ---- ring (Verilog-A)
Vtmp tmp 0 27
N1 vctrl band win_a refi_a tmp 0 a1 a1b a2 a2b a3b a4 xs ys osc
* the state turns in the frame of N fref (no step-size slowing of the pair), and equal steps of at
* most t_step land 1 ps after each a3b and a1 rising crossing, so that FB's edge is exact to 1 ps
.model osc rpll_osc (i0={i0} g={gvc} c0={c0} cu=0 vcmid={vcmid} beta={beta} tw={tw}
+ vth=0.5 vlog=1 vmid=0.5 vamp=0.5 fr={8/tref} hstep={t_step} hedge=1e-12 hgate=2e-12)

* ---- analog to logic and back
aadc [ref rlg gear a1 a3b a4] [refd rlgen geard a1d a3bd a4d] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
adac [up dn win refi] [up_a dn_a win_a refi_a] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise={t_edge} t_fall={t_edge})
apu one pu
.model pu d_pullup(load=0)

* ---- reference paths: REFP (matched to FB's path, where the PFD error is measured), REFX (the PFD's
* ---- input, REFP delayed by the pump's zero-charge point in the gear that runs), REFI (the replica)
abufr refd refp dref
.model dref d_buffer(rise_delay={t_refp} fall_delay={t_refp})
abufl refd refl drefl
.model drefl d_buffer(rise_delay={t_refp + t_pad + pz - 1e-12} fall_delay={t_refp + t_pad + pz - 1e-12})
abufh refd refh drefh
.model drefh d_buffer(rise_delay={t_refp + t_pad + pzg - 1e-12} fall_delay={t_refp + t_pad + pzg - 1e-12})
ainv geard gearn dinv
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
asl [refl gearn] xl dand0
asg [refh geard] xg dand0
aor [xl xg] refx dor0
.model dand0 d_and(rise_delay=0.5e-12 fall_delay=0.5e-12)
.model dor0 d_or(rise_delay=0.5e-12 fall_delay=0.5e-12)
abufi refd refi drep
.model drep d_buffer(rise_delay={t_rep} fall_delay={t_rep})
* REFX carries t_pad more than REFP (less the 1 ps of its and-or), and FB's path to the PFD (FBX) the
* same t_pad: a d_buffer's delay must be positive, and pz may be negative
abuff divrt fbx dfb
.model dfb d_buffer(rise_delay={t_pad} fall_delay={t_pad})

* ---- divider, N = 8: synchronous 3-bit count of a3b, starting at 7 so that the first a3b edge wraps
aq0 qb0 a3bd NULL NULL q0 qb0 dff1
aq1 d1 a3bd NULL NULL q1 qb1 dff1
aq2 d2 a3bd NULL NULL q2 qb2 dff1
ax1 [q1 q0] d1 dxor
aa1 [q1 q0] c1n dand
ax2 [q2 c1n] d2 dxor
aa7 [q2 q1 q0] s7 dand
ano [q2 q1 q0] eoc dnor
art s7 a3bd NULL NULL divrt divrtb dffrt
.model dff1 d_dff(clk_delay={t_ff} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model dffd d_dff(clk_delay={t_ff} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dffrt d_dff(clk_delay={t_rt} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dxor d_xor(rise_delay={t_gate} fall_delay={t_gate})
.model dand d_and(rise_delay={t_gate} fall_delay={t_gate})
.model dnor d_nor(rise_delay={t_gate} fall_delay={t_gate})

* ---- PFD: two flip-flops, D high, reset by UP and DN through the reset delay
afu one refx NULL rst up upb dffd
afd one fbx NULL rst dn dnb dffd
arst [up dn] rst drst
.model drst d_and(rise_delay={t_rst} fall_delay={t_gate})

* ---- window generator: flop clocked by a4 samples EOC, reset by REFI; WIN = Q and RLG_EN
awf eoc a4d NULL refi wq wqb dffd
awa [wq rlgen] win dand

* ---- pump: UP and DN currents of the gear that runs; filter: R1 + C1, C2, and GEAR's resistor RG across R1
Bcp 0 vctrl I = ({iu} + ({iug} - {iu})*v(gear))*v(up_a) - ({id} + ({idg} - {id})*v(gear))*v(dn_a)
R1 vctrl nz {r1}
C1 nz 0 {c1}
C2 vctrl 0 {c2}
Rg ng nz {rg}
Sg vctrl ng gear 0 swl
.model swl sw(vt=0.5 vh=0 ron=1 roff=1e12)

.ic v(vctrl)={vc0} v(nz)={vz0} v(xs)={xs0} v(ys)={ys0}
.tran 1n {t_stop} 0 {t_step} uic

.control
pre_osdi rpll_osc.osdi
set num_threads=1
run
eprvcd refp divrt up dn win refi a1d rlgen geard > step_model.vcd
linearize v(vctrl)
wrdata step_model_vctrl.txt v(vctrl)
rusage time
.endc
.end
