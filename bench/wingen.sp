* wingen bench: divider + wingen against emulated ring taps, N = 7, 8, 9 (350, 400, 450 MHz)
*
* Emulation (ideal sources; no ring, no rlg_core):
* - Ring period T = 8 tau, tau = T/8 (357.1, 312.5, 277.8 ps). The ring's node a1 rises at
*   t0 + k T with t0 = T; the tap pins are square waves (50 % duty, 40 ps linear edges) whose
*   50 % crossings lag their nodes by rlg_core's tap-buffer delay, taplag:
*   A3B pin rises at a1 - 2 tau + taplag (the divider's CLK), A4 pin at a1 - tau + taplag.
*   taplag = 230 ps and refilag = 180 ps are rlg_core's own at tt, 400 MHz (ring bench, tt 27 C:
*   A3B lags a3b by about 230 ps, refi_lag_ps 179); at ss_hot the real lags are longer, so that
*   corner's figures here are not its worst case.
* - REFI, the injected edge's logic copy, rises refilag after the a1 edge that the loop realigns,
*   with the same 40 ps edge, and stays high for half a ring period. The realigned a1 edge is the one
*   two stage delays after the divider's aligned A3B edge, as at lock: REFI is an ideal a1 + 50 ps
*   square wave passed only while DIVRT is high (DIVRT rises just after the aligned A3B edge and
*   falls one ring period later; the gate switches while that wave is low, so it adds no edge of its own).
* - Loads: WIN 20 fF (rlg_core's switch gates), EOC 5 fF of wiring, DIVRT 5 fF (pfd input).
* Figures, for each N (the first window after 22 ns, once the divider has left its start-up state):
*   leadN_ps  from WIN rising (50 %) to the realigned a1 node edge; the window must lead it
*   widthN_ps WIN high time (50 % to 50 %)
*   closeN_ps from the injected edge (the realigned a1 node edge) to WIN falling (50 %);
*             it includes REFI's lag
*   reopen    WIN openings (rising through 25 % of VDD) in 22-62 ns beyond one a REFI edge, all N
*   t_eocN_ps falling CLK pin (50 %) to EOC rising; t_divrtN_ps aligned CLK pin edge to DIVRT rising
*   periodN   DIVRT period in ring periods (must equal N)
* lead_min_ps: the least lead; close_max_ps: the latest close.
.include ../ip/divider.spice
.include ../ip/wingen.spice

.param tau = 312.5p
.param nsel1 = 0
.param nsel0 = 1
.param tper = {8*tau}
.param tedge = 40p
.param taplag = 230p
.param refilag = 180p

* supply ramps up over 1 ns (a power-up start: the operating point at 0 V is trivial, and the divider,
* which has no reset, must leave whatever state it wakes in)
VDD vdd 0 PWL(0 0 1n {vdd})
* tap pins: 50 % crossing = delay + tedge/2
VA3B a3b 0 PULSE(0 {vdd} {6*tau + taplag - tedge/2} {tedge} {tedge} {4*tau - tedge} {tper})
VA4  a4  0 PULSE(0 {vdd} {7*tau + taplag - tedge/2} {tedge} {tedge} {4*tau - tedge} {tper})
* a1 + refilag (the injected edge's logic copy, every ring period; gated below)
VA1P a1p 0 PULSE(0 {vdd} {8*tau + refilag - tedge/2} {tedge} {tedge} {4*tau - tedge} {tper})
BREFI refi 0 V = v(a1p) * (v(divrt) > v(vdd)/2 ? 1 : 0)
VN1 nsel1 0 {vdd*nsel1}
VN0 nsel0 0 {vdd*nsel0}
VEN rlg_en 0 {vdd}

XDIV a3b nsel1 nsel0 eoc divrt vdd 0 divider
XWIN a4 eoc refi rlg_en win vdd 0 wingen
CWIN win 0 20f
CEOC eoc 0 5f
CDIV divrt 0 5f

.control
set num_threads=1
option method=trap
set reop = 0
set kk = 0
foreach nn 7 8 9
  if $nn = 7
    alterparam nsel1 = 0
    alterparam nsel0 = 0
    alterparam tau = 357.142857p
  end
  if $nn = 8
    alterparam nsel1 = 0
    alterparam nsel0 = 1
    alterparam tau = 312.5p
  end
  if $nn = 9
    alterparam nsel1 = 1
    alterparam nsel0 = 0
    alterparam tau = 277.777778p
  end
  reset
  tran 50p 62n
  let taus = vector(3)
  let taus[0] = 1/(350e6*8)
  let taus[1] = 1/(400e6*8)
  let taus[2] = 1/(450e6*8)
  let k = $kk
  let tu = taus[k]
  let vh = vecmax(v(vdd))/2
  let vq = vecmax(v(vdd))/4
  * the first REFI edge after 30 ns and its window
  meas tran t_refi_$nn when v(refi)=vh rise=1 from=22n
  * 180p and 230p below are refilag and taplag (the .param values above)
  let t_a1 = t_refi_{$nn} - 180p
  let t_from = t_a1 - 4*tu
  meas tran t_wr_$nn when v(win)=vh rise=1 from=$&t_from
  let tw_r = t_wr_{$nn}
  meas tran t_wf_$nn when v(win)=vh fall=1 from=$&tw_r
  let tw_f = t_wf_{$nn}
  let lead{$nn}_ps = (t_a1 - tw_r)*1e12
  let width{$nn}_ps = (tw_f - tw_r)*1e12
  let close{$nn}_ps = (tw_f - t_a1)*1e12
  * divider delays at that cycle: aligned A3B edge = t_a1 - 2 tau + taplag
  let t_clk = t_a1 - 2*tu + 230p
  let t_from2 = t_clk - 6*tu
  meas tran t_er_$nn when v(eoc)=vh rise=1 from=$&t_from2
  meas tran t_dr_$nn when v(divrt)=vh rise=1 from=$&t_from2
  let td_r = t_dr_{$nn}
  let te_r = t_er_{$nn}
  let t_eoc{$nn}_ps = (te_r - (t_clk - 4*tu))*1e12
  let t_divrt{$nn}_ps = (td_r - t_clk)*1e12
  meas tran t_dr2_$nn when v(divrt)=vh rise=2 from=$&t_from2
  let period$nn = (t_dr2_{$nn} - td_r)/(8*tu)
  * EOC high time in ring periods
  meas tran t_ef_$nn when v(eoc)=vh fall=1 from=$&te_r
  let eocw$nn = (t_ef_{$nn} - te_r)/(8*tu)
  * count window openings (25 % of VDD) and REFI edges after 30 ns
  let npt = length(time)
  let wup = (v(win) gt vq) * (time gt 22n)
  let rup = (v(refi) gt vh) * (time gt 22n)
  let dw = wup[1,npt-1] - wup[0,npt-2]
  let dr = rup[1,npt-1] - rup[0,npt-2]
  let nwin$nn = mean(dw gt 0.5)*(npt-1)
  let nref$nn = mean(dr gt 0.5)*(npt-1)
  let reopen_all = $reop + nwin{$nn} - nref{$nn}
  set reop = "$&reopen_all"
  print lead{$nn}_ps width{$nn}_ps close{$nn}_ps t_eoc{$nn}_ps t_divrt{$nn}_ps period{$nn} eocw{$nn} nwin{$nn} nref{$nn}
  * carry the figures to the next plot as shell variables
  let tmpv = lead{$nn}_ps
  set lead$nn = "$&tmpv"
  let tmpv = close{$nn}_ps
  set close$nn = "$&tmpv"
  let k = k + 1
  set kk = "$&k"
end
let lead_min_ps = $lead7
if $lead8 < lead_min_ps
  let lead_min_ps = $lead8
end
if $lead9 < lead_min_ps
  let lead_min_ps = $lead9
end
let close_max_ps = $close7
if $close8 > close_max_ps
  let close_max_ps = $close8
end
if $close9 > close_max_ps
  let close_max_ps = $close9
end
let reopen = $reop
print lead_min_ps close_max_ps reopen
.endc
.end
