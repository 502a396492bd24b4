#!/usr/bin/env python3
"""Acquisition time of PUKAR's loop with realignment off, from a phase-aligned start, against the
frequency error that the band search leaves at VC_MID: a time-stepped charge-pump loop (tri-state
PFD, pump of +-Icp, R1 in series with C1, C2 across, a linear oscillator), run with the locked
loop's pump and filter and with the acquisition gear (GEAR: 9 x Icp, R1/3).

    python3 model/acquire.py

prints, for each gear, corner gain and frequency error, the peak PFD error and the time from the
release at which 32 consecutive periods within +-100 ps are complete (the controller's lock count).
It is a design aid behind docs/notes/loop-acquisition-gear.md, not a bench: the loop bench judges
the transistor loop.
"""
import numpy as np

FREF, N = 50e6, 8
R1, C1, C2 = 17.8e3, 31e-12, 1.6e-12
LOCK_PERIODS, BOUND = 32, 100e-12


def acquire(eps, gear=1, r_div=1, icp=31e-6, kvco=120e6, e0=0.6e-9, t_end=1.6e-6, dt=5e-12):
    """Reference and feedback edge times and the PFD error (feedback minus reference) each period.
    eps: the oscillator's frequency error at VC_MID; e0: the first feedback edge's lateness."""
    tref, f0 = 1 / FREF, N * FREF
    v = vc1 = 0.6
    f_mid = f0 * (1 + eps)
    phase = -e0 * f_mid                      # oscillator cycles
    i_p, r = icp * gear, R1 / r_div
    up = dn = False
    refs, fbs, next_ref, count = [], [], tref, 1
    for _ in range(int(t_end / dt)):
        phase += (f_mid + kvco * (v - 0.6)) * dt
        t_now = (_ + 1) * dt
        if t_now >= next_ref:
            up = True
            refs.append(next_ref)
            next_ref += tref
        if phase >= N * count:
            dn = True
            count += 1
            fbs.append(t_now)
        if up and dn:
            up = dn = False
        i = (i_p if up else 0.0) - (i_p if dn else 0.0)
        i_r = (v - vc1) / r
        v = min(max(v + (i - i_r) / C2 * dt, 0.0), 1.2)
        vc1 += i_r / C1 * dt
    m = min(len(refs), len(fbs))
    return np.array(refs[:m]), np.array(fbs[:m]) - np.array(refs[:m])


def lock_time(times, errors, periods=LOCK_PERIODS, bound=BOUND):
    run = 0
    for t, e in zip(times, errors):
        run = run + 1 if abs(e) <= bound else 0
        if run >= periods:
            return t
    return None


def main():
    print("gear  Icp(uA) Kvco(MHz/V)  eps(%)  e0(ps)  peak(ns)  lock32(us)")
    for gear, r_div in ((1, 1), (9, 3)):
        for icp, kvco in ((26.6e-6, 100e6), (31e-6, 120e6), (38.2e-6, 145e6)):
            for eps in (-0.025, -0.015, 0.015, 0.025):
                for e0 in (0.6e-9, -0.3e-9):
                    t, e = acquire(eps, gear, r_div, icp, kvco, e0)
                    t_lock = lock_time(t, e)
                    print(f"{gear:4d}  {icp * 1e6:7.1f} {kvco / 1e6:11.0f}  {eps * 100:+6.1f}  {e0 * 1e12:+6.0f}"
                          f"  {np.max(np.abs(e)) * 1e9:8.2f}  {t_lock * 1e6 if t_lock else float('nan'):10.3f}")


if __name__ == "__main__":
    main()
