# loop: the acquisition gear (attempt 5 of the acquisition within the bench's 2.5 us)

What failed (attempts 1-4, docs/notes/loop-acquisition-time.md): the band search leaves up to half a
band step of frequency error at VC_MID (CI run of 2026-12-20: +1.4 % at tt, -0.9 % sf, -2.2 % fs,
-0.8 % ff_cold), and the locked loop's pump and filter (Icp 31 uA, R1 17.8 kOhm, C1 31 pF, natural
frequency about 3.5 Mrad/s, damping near 1) take about 1.5 us to bring the PFD error from such an error
within 100 ps: the phase error that a frequency step eps builds decays as eps t exp(-wn t), and the
integrator that takes the frequency up converges as 1 - (1 + wn t) exp(-wn t), which re-aligning the
phase does not speed up. The bench leaves about 1.2 us from the release for acquisition and the 32
periods of the lock count.

Analysis (model/acquire.py, a time-stepped charge-pump loop with a tri-state PFD, the filter's R1, C1,
C2 and a linear oscillator; Icp and Kvco at the corners' ends, 26.6-38.2 uA and 100-145 MHz/V; a
frequency error of +-1.5 and +-2.5 % and a first error of +600 or -300 ps): with the locked loop's
pump no case completes the lock count within 1.6 us of the release. Scaling Icp by k^2 and R1 by 1/k
keeps the damping and the zero, pole and crossover ratios and makes the loop k times faster; k = 3
(9 x Icp, R1/3) completes the lock count 0.86-1.08 us after the release in every case, peak errors
0.4-1.3 ns. k = 2 left 1.1-1.3 us (too close to the budget); k = 4 gains 0.1-0.2 us for twice the
gear's current.

Fix: GEAR, a controller output high from each release of the pump (acquisition, a drift step's wait)
until lock, when it falls on the edge on which RLG_EN rises. In cp a second pump of 8 x Icp (240 uA)
from its own short-L mirrors of the reference (acquisition needs no matching to 1 %), switched at the
sources' drains by UP and DN gated with GEAR: with GEAR low its sources carry no current and its switches
stay off, so the locked loop's pump and the pfdcp rows are those of the first pump alone. In lpf R1/2
in parallel with R1 through a transmission gate (R1/3). DC check at tt (the pump alone, VCTRL 0.36 /
0.60 / 0.84 V): up 294 / 294 / 281 uA, down 248 / 268 / 273 uA with GEAR high (22 up units for 24 down:
the PMOS diode runs 10 % high through its NMOS copy); 31-32 uA each with GEAR low, as before. The
gear's up/down mismatch (3-18 %) gives a static error of a few tens of ps during acquisition, inside
the lock window; at the gear's fall the loop is locked and the pulses are short, so the step in R1 and
Icp moves VCTRL by under a millivolt.
The bandwidth and margin rows (bw_off, pm_off) judge the locked loop (GEAR low); the gear's loop is
the same loop three times as fast (crossover about 3.3-5 MHz against 50 MHz of reference).

Runs (`signoff sim signoff/pukar.toml loop --corner C`, 2026-12-20, working trees; the figures that
the README records come from its CI run):
- tt, before phalign's last fix: band 13, first error +149 ps, realignment-off lock complete at
  1.19 us, RLG_EN at 1.29 us, judged PFD error 15 ps mean, 28 ps peak, 2.67 mW, 47.2 CPU-minutes
  for 2.37 us.
- sf, fs, ff_cold with the same build: locked; ff_cold's stop fell in the first ALIGN period and its
  UP ran into the release (a cycle slip; lock complete only at 1.41 us), the case that phalign's
  last fix removes. With that fix: ff_cold locked at 0.89 us (first error +310 ps), fs at 1.17 us
  (+1218 ps: its stop fell in the first period, so the ring ran one period at its -2.2 % before the
  release), ss_hot at 0.91 us (+900 ps: at ss_hot the ring's first edge after the restart comes
  after REFD).
- N = 7 and 9 at tt (`make loop N=7`, `N=9`): locked at 0.91 and 0.99 us, judged PFD error 14 and
  13 ps mean, 23 and 24 ps peak.
- With rlg_core's later vrr follower and REFI tap: tt (band 14) and ss_hot locked at 0.93 and 0.91 us.
