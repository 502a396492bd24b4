PUKAR behavioural loop: realigned PLL at 400 MHz (fref 50 MHz, N = 8), realignment off then on
* Run by model/behav.py (which compiles model/va/rpll_osc.va into build/model/ and runs this deck
* there). Sequence: VCTRL preset, lock with realignment off, RLG_EN high at t_rlg, run to t_stop.
* Sources of the values: [A] the PUKAR architecture ("Loop", "Blocks and ports", "Budgets",
* "Model"); [B] the PUKAR blocks ("Ring timing"); [F] placeholder, to be fitted from the ring,
* pfdcp and wingen benches at each corner. Logic timing: every XSPICE gate and bridge has its
* delay in ps (defaults are 1 ns).

* ---- loop and oscillator parameters
.param fref = 50e6              $ [A] reference, T = 20 ns
.param icp = 30e-6              $ [A] pump current, the same for every N (D8)
.param r1 = 18e3                $ [A] loop filter zero resistor (rppd in lpf)
.param c1 = 31e-12              $ [A] loop filter zero capacitor
.param c2 = 1.6e-12             $ [A] loop filter ripple capacitor
.param vdd = 1.2                $ [A] supply
.param vcmid = {0.5*vdd}        $ [A] VC_MID = 0.50 VDD
.param i0 = 100e-6              $ [F] ring: f = (I0 + g*(V - VC_MID))/(C0 + band*Cu)
.param gvc = 25e-6              $ [F] Kvco/f = g/I0 = 0.25/V: Kvco = 100 MHz/V at 400 MHz [A]
.param c0 = 156.25e-15          $ [F] f(band 0, VC_MID) = 640 MHz
.param cu = 7.0565e-15          $ [F] f(0)/f(31) = 2.4 [A, D10]; step 4.5 % at band 0
.param band = 13                $ [F] the band that holds 400 MHz nearest VC_MID (403 MHz there)
.param beta = 0.6               $ [A] realigning factor, 0.6..0.9; fitted over +-50 ps [F]
.param f0 = {8*fref}            $ [A] target 400 MHz
.param vc_ofs = 0.02            $ preset VCTRL this far above the value for f0 (a 2 MHz error)
.param vc0 = {vcmid + (f0*(c0 + band*cu) - i0)/gvc + vc_ofs}
* ---- run
.param t_rlg = 4e-6             $ realignment on (RLG_EN high)
.param t_stop = 6e-6            $ end; the last 50 reference periods are judged
.param t_step = 10e-12          $ maximum step: edges timed within one step (adc_bridge)
* ---- logic timing
.param t_rt = 100e-12           $ [F] retime flop clock-to-output (divider, clocked by a3b)
.param t_ff = 80e-12            $ [F] divider and wingen flop clock-to-output
.param t_gate = 30e-12          $ [F] gate delay (kit and2/xor2 order)
.param t_rst = 200e-12          $ [A] PFD reset delay, 150-300 ps
.param t_frst = 60e-12          $ [F] flop reset-to-output
.param t_edge = 20e-12          $ logic-to-analog edge (dac_bridge rise and fall)
* t_ofs: static offset of the injected edge after the PFD's lock point (pump offset, replica
* mismatch: the spur's cause, D1 and D3); 0 is the ideal loop.
.param t_ofs = 0
* The model's own timing is balanced so that t_ofs = 0 puts the injected edge on a1 at lock:
* bridges and flops add 1 ps each; a tap's comparator fires at the first time point after its
* crossing, on average half a maximum step late (the smooth ring waveform runs at the maximum
* step); the oscillator takes the injected edge's target phase from the middle of REFI's edge.
.param t_refp = {t_rt + 1e-12 + t_step/2}               $ ref flop path (matches FB's path)
.param t_rep = {2/(8*f0) - 1.5e-12 - t_edge/2 + t_ofs}  $ [B] replica of two ring stages, 2 tau
.param tw = {t_frst + 1e-12 + t_gate}   $ gate width seen by the oscillator: REFI rise to WIN fall

* ---- reference: ideal 50 MHz clock (its first edge at 5 ns, 1 ps edges)
Vref ref 0 pulse(0 1 5n 1p 1p {0.5/fref-1p} {1/fref})
Vrlg rlg 0 pulse(0 1 {t_rlg} 10p 10p 1 2)
Vband band 0 {band}

* ---- ring (Verilog-A): inputs VCTRL, band, WIN, the injected edge REFI, temperature (27 C), RST (low)
Vtmp tmp 0 27
N1 vctrl band win_a refi_a tmp 0 a1 a1b a2 a2b a3b a4 xs ys osc
.model osc rpll_osc (i0={i0} g={gvc} c0={c0} cu={cu} vcmid={vcmid} beta={beta} tw={tw}
+ vth=0.5 vlog=1 vmid=0.5 vamp=0.5)

* ---- analog to logic (comparators at the tap's centre) and back
aadc [ref rlg a1 a3b a4] [refd rlgen a1d a3bd a4d] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
adac [up dn win refi] [up_a dn_a win_a refi_a] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise={t_edge} t_fall={t_edge})

apu one pu
.model pu d_pullup(load=0)

* ---- reference paths [A]: tapbuf + ref flop to the PFD (matches the retime flop), and the
* ---- replica of two ring stages to the injector (REFI, the injected edge)
abufr refd refp dref
.model dref d_buffer(rise_delay={t_refp} fall_delay={t_refp})
abufi refd refi drep
.model drep d_buffer(rise_delay={t_rep} fall_delay={t_rep})

* ---- divider, N = 8 [A]: synchronous 3-bit count of a3b; the retime flop takes the count's
* ---- last state, so DIVRT rises on the a3b edge where the count wraps to 0; EOC (state 0)
* ---- is high for the one ring period that starts there, so a4, one stage later, samples it
aq0 qb0 a3bd NULL NULL q0 qb0 dffd
aq1 d1 a3bd NULL NULL q1 qb1 dffd
aq2 d2 a3bd NULL NULL q2 qb2 dffd
ax1 [q1 q0] d1 dxor
aa1 [q1 q0] c1 dand
ax2 [q2 c1] d2 dxor
aa7 [q2 q1 q0] s7 dand
ano [q2 q1 q0] eoc dnor
art s7 a3bd NULL NULL divrt divrtb dffrt
.model dffd d_dff(clk_delay={t_ff} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12)
.model dffrt d_dff(clk_delay={t_rt} set_delay={t_frst} reset_delay={t_frst} rise_delay=1e-12 fall_delay=1e-12)
.model dxor d_xor(rise_delay={t_gate} fall_delay={t_gate})
.model dand d_and(rise_delay={t_gate} fall_delay={t_gate})
.model dnor d_nor(rise_delay={t_gate} fall_delay={t_gate})

* ---- PFD [A]: two flip-flops, D high, reset by UP and DN through the reset delay
afu one refp NULL rst up upb dffd
afd one divrt NULL rst dn dnb dffd
arst [up dn] rst drst
.model drst d_and(rise_delay={t_rst} fall_delay={t_gate})

* ---- window generator [A]: flop clocked by a4 samples EOC, reset by REFI; WIN = Q and RLG_EN
awf eoc a4d NULL refi wq wqb dffd
awa [wq rlgen] win dand

* ---- pump [A]: two switched 30 uA sources; loop filter [A]: R1 + C1, and C2, to ground
Gup 0 vctrl up_a 0 {icp}
Gdn vctrl 0 dn_a 0 {icp}
R1 vctrl nz {r1}
C1 nz 0 {c1}
C2 vctrl 0 {c2}

.csparam t_stop = {t_stop}
.csparam fref = {fref}

.ic v(vctrl)={vc0} v(nz)={vc0} v(xs)=1 v(ys)=0
.tran 1n {t_stop} 0 {t_step} uic

.control
pre_osdi rpll_osc.osdi
set num_threads=1
run
* figures over the last 50 reference periods: 392 ring cycles on a1 from the window's first
* a1 edge, and the mean PFD error as the integral of UP - DN (1 V logic) over the window
let tw0 = t_stop - 50/fref
let tend = t_stop - 1e-12
meas tran ta1_first when v(a1)=0.5 rise=1 from=$&tw0
meas tran ta1_last when v(a1)=0.5 rise=393 from=$&tw0
let fout_deck = 392/(ta1_last - ta1_first)
let uerr = v(up_a) - v(dn_a)
meas tran qerr_deck integ uerr from=$&tw0 to=$&tend
let pfd_mean_deck = qerr_deck/50
echo "fout_deck = $&fout_deck"
echo "pfd_mean_deck = $&pfd_mean_deck"
* logic events for model/behav.py, and VCTRL on the 1 ns grid
eprvcd refp divrt up dn win refi a1d rlgen > loop.vcd
linearize v(vctrl)
wrdata loop_vctrl.txt v(vctrl)
rusage time
.endc
.end
