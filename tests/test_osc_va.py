"""Tests of the behavioural oscillator's time stepping (model/va/rpll_osc.va): its state turning in a
frame at fr, and the steps that land just after the rising crossings of a3b and a1. Each compiles
the oscillator with openvaf and runs it free in ngspice (a missing tool fails the test)."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import behav  # noqa: E402

I0, G, C0, CU = 100e-6, 25e-6, 156.25e-15, 7.0565e-15

DECK = """rpll_osc free running
Vc vctrl 0 0.6
Vb band 0 {band}
Vw win 0 0
Vr refi 0 0
Vt tempc 0 27
Vs rst 0 0
N1 vctrl band win refi tempc rst a1 a1b a2 a2b a3b a4 xs ys osc
.model osc rpll_osc (i0={i0} g={g} c0={c0} cu={cu} vcmid=0.6 beta=0.6 tw=90e-12 vth=0.5 vlog=1
+ vmid=0.5 vamp=0.5 dstop=0.05 fr={fr} hstep={hstep} hedge=1e-12 hgate=10e-12)
.ic v(xs)=0.99875 v(ys)=-0.04998
.control
pre_osdi rpll_osc.osdi
set num_threads=1
tran 5n {stop} 0 {tmax} uic
wrdata free.txt v(a1) v(a3b)
.endc
.end
"""


def run_free(tmp_path, band, fr, hstep, tmax, stop=300e-9):
    osdi = behav.compile_va(str(tmp_path))
    assert os.path.exists(osdi)
    (tmp_path / "free.sp").write_text(DECK.format(band=band, i0=I0, g=G, c0=C0, cu=CU, fr=fr, hstep=hstep,
                                                  tmax=tmax, stop=stop))
    done = subprocess.run(["ngspice", "-b", "free.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "free.txt")
    return data[:, 0], data[:, 1], data[:, 3]


def rising(t, v, level=0.5):
    """(interpolated crossing times, the time point that follows each)."""
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0] + 1
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]), t[k]


def law(band):
    return I0 / (C0 + band * CU)


@pytest.mark.parametrize("band", [0, 16])
def test_the_frame_keeps_the_law_frequency_at_coarse_steps(tmp_path, band):
    # 100 ps steps with the frame at 400 MHz: band 16 (371.5 MHz) within 20 ppm of the law, band 0
    # (640 MHz, 240 MHz off the frame) within 0.1 %; the plain pair at 100 ps would be 0.5 % slow
    t, _a1, a3b = run_free(tmp_path, band, 400e6, 100e-12, 100e-12)
    tc, _ = rising(t, a3b)
    tc = tc[tc > 50e-9]
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    assert abs(f / law(band) - 1) < (2e-5 if band == 16 else 1e-3)


def test_the_plain_pair_slows_by_the_trapezoid_error(tmp_path):
    # fr = 0 and no step bound of its own: the pair as before, (w h)^2/12 slow at a 50 ps step
    t, _a1, a3b = run_free(tmp_path, 16, 0.0, 0.0, 50e-12)
    tc, _ = rising(t, a3b)
    tc = tc[tc > 50e-9]
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    wh = 2 * np.pi * law(16) * 50e-12
    assert f / law(16) - 1 == pytest.approx(-wh ** 2 / 12, rel=0.1)


@pytest.mark.parametrize("node", ["a3b", "a1"])
def test_a_time_point_lands_just_after_each_rising_crossing(tmp_path, node):
    t, a1, a3b = run_free(tmp_path, 16, 400e6, 100e-12, 100e-12)
    tc, after = rising(t, a3b if node == "a3b" else a1)
    lag = (after - tc)[tc > 20e-9]
    assert len(lag) > 50
    assert np.all(lag > 0.5e-12) and np.all(lag < 1.5e-12)
    # and no step is longer than hstep
    assert np.max(np.diff(t[t > 20e-9])) <= 100e-12 * (1 + 1e-9)
