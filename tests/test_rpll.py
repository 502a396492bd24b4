"""Tests of the linear RPLL model (model/rpll.py) and of its band pick."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import rpll  # noqa: E402
from rpll import NoBandError, Rpll, periodic_jitter, pick_band  # noqa: E402

F = np.logspace(0, np.log10(200e6), 2001)   # 1 Hz to four times fref, through its multiples


def test_beta_zero_gives_unity_h_beta():
    m = Rpll(beta=0.0)
    assert np.allclose(m.H_beta(F), 1.0, atol=1e-15)
    assert np.allclose(m.H_r(F), 0.0, atol=1e-15)


@pytest.mark.parametrize("beta", [0.3, 0.6, 0.8, 0.9])
def test_h_beta_vanishes_at_low_frequency(beta):
    m = Rpll(beta=beta)
    f = np.array([1e5, 1e4, 1e3, 1e2, 1.0, 1e-3])
    mag = np.abs(m.H_beta(f))
    assert np.all(np.diff(mag) < 0)             # falls as f falls
    assert mag[-1] < 1e-9                       # -> 0 as f -> 0
    # first order: |H_beta| ~ 2 pi f T (1/beta - 1/2)
    assert mag[-2] == pytest.approx(2 * np.pi * 1.0 * m.T * (1 / beta - 0.5), rel=1e-6)


@pytest.mark.parametrize("beta", [0.0, 0.2, 0.6, 0.9, 0.999])
def test_h_beta_plus_h_r_is_one(beta):
    m = Rpll(beta=beta)
    assert np.allclose(m.H_beta(F) + m.H_r(F), 1.0, rtol=0, atol=1e-12)


def test_h_h_at_dc_and_at_fref_multiples():
    m = Rpll()
    assert m.H_h(np.array([0.0]))[0] == pytest.approx(1.0)
    assert np.allclose(np.abs(m.H_h(np.array([50e6, 100e6, 150e6]))), 0.0, atol=1e-12)


def test_realignment_off_loop_figures():
    m = Rpll()          # the architecture's defaults, t_d included in A(s)
    fc = m.crossover()
    pm = m.phase_margin()
    bw = m.bandwidth()
    assert 0.8e6 <= fc <= 1.5e6                 # architecture: fc 0.8-1.5 MHz
    assert pm >= 55.0                           # specification: >= 55 deg with the delay
    assert 1.1e6 <= bw <= 2.6e6                 # architecture: f3dB 1.1-2.6 MHz (~1.55 fc)
    assert bw / fc == pytest.approx(1.55, rel=0.1)


def test_phase_margin_counts_the_delay():
    m = Rpll()
    no_delay = Rpll(td=0.0, fref=1e15)          # fref -> inf removes the T/2 term as well
    assert m.phase_margin() < no_delay.phase_margin()
    # the T/2 + t_d delay costs 360 fc (T/2 + t_d) degrees at the crossover
    lag = 360.0 * m.crossover() * (m.T / 2 + m.td)
    assert no_delay.phase_margin() - m.phase_margin() == pytest.approx(lag, rel=0.05)


def test_loop_gain_spread_holds_margin():
    # architecture: >= 59 deg over +-30 % of Kvco*Icp*R1/N (delay included); the
    # specification's limit is 55 deg
    for k in (0.7, 1.0, 1.3):
        m = Rpll(kvco=100e6 * k)
        assert m.phase_margin() >= 55.0


def test_transfers_at_the_limits():
    m = Rpll(beta=0.6)
    lo, hi = np.array([10.0]), np.array([20e6])
    assert abs(m.T_in(lo)[0]) == pytest.approx(m.n, rel=1e-3)      # input tracked in band
    assert abs(m.T_ref(lo)[0]) == pytest.approx(m.n, rel=1e-3)
    assert abs(m.T_vco(lo)[0]) < 1e-3                               # ring suppressed in band
    assert abs(m.T_vco(hi)[0]) > 0.5                                # and passed far out


def test_jitter_terms():
    # periodic term of the architecture's spur target: -41 dBc at 400 MHz is 5.0 ps
    assert periodic_jitter(-41.0, 400e6) == pytest.approx(5.0e-12, rel=0.01)
    # flat L integrates exactly: sqrt(2 * 10^(L/10) * B)/(2 pi f0)
    f = np.linspace(10e3, 100e6, 101)
    j = rpll.jitter_from_L(f, np.full_like(f, -120.0), 400e6)
    assert j == pytest.approx(np.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * np.pi * 400e6))
    # realignment lowers the ring's contribution (budget: about 22 ps off, 6.7 ps at 0.6)
    L = rpll.ring_L(-92.0)
    off, on = Rpll().jitter(L_vco=L), Rpll(beta=0.6).jitter(L_vco=L)
    assert on < off / 2
    assert on == pytest.approx(6.7e-12, rel=0.1)


def _table():
    # synthetic ring: f = 640 MHz (1 + 0.25 (V - 0.6))/(1 + 0.045 b), points at 0.3, 0.6, 0.9 V
    t = {}
    for b in range(32):
        t[b] = {v: 640e6 * (1 + 0.25 * (v - 0.6)) / (1 + 0.045 * b) for v in (0.3, 0.6, 0.9)}
    return t


def test_pick_band_nearest_the_centre():
    t = _table()
    band, vc = pick_band(t, 400e6, (0.42, 0.78))
    # candidates: f(b, 0.6) = 640/(1 + 0.045 b): b = 13 gives 402.5 MHz, nearest 400 MHz
    assert band == 13
    expect = 0.6 + (400e6 * (1 + 0.045 * 13) / 640e6 - 1) / 0.25
    assert vc == pytest.approx(expect, abs=1e-9)
    assert 0.42 <= vc <= 0.78


def test_pick_band_interpolates_and_accepts_a_reversed_window():
    t = {0: {0.4: 380e6, 0.6: 400e6, 0.8: 430e6}, 1: {0.4: 360e6, 0.8: 395e6}}
    band, vc = pick_band(t, 415e6, (0.8, 0.4))
    assert band == 0
    assert vc == pytest.approx(0.7)
    band, vc = pick_band(t, 390e6, (0.4, 0.8))
    assert band == 0 and vc == pytest.approx(0.5)   # band 0 at 0.5 V beats band 1 at 0.743 V


def test_pick_band_none_covers():
    t = _table()
    with pytest.raises(NoBandError, match="no band covers"):
        pick_band(t, 900e6, (0.42, 0.78))
    with pytest.raises(NoBandError):
        pick_band({0: {0.42: 300e6, 0.78: 330e6}, 1: {0.42: 340e6, 0.78: 370e6}},
                  335e6, (0.42, 0.78))            # the gap between two bands


def test_pick_band_rejects_a_non_monotonic_band():
    with pytest.raises(ValueError, match="monotonic"):
        pick_band({0: {0.4: 400e6, 0.6: 390e6, 0.8: 410e6}}, 400e6, (0.4, 0.8))


def test_margin_agrees_with_python_control():
    # an independent check of the realignment-off figures: python-control's margin on the same
    # loop, the delay T/2 + t_d as a 6th-order Pade approximant
    import control
    m = Rpll()
    s = control.tf("s")
    zf = (1 + s * m.r1 * m.c1) / (s * (m.c1 + m.c2) * (1 + s * m.r1 * m.c1 * m.c2 / (m.c1 + m.c2)))
    num, den = control.pade(m.T / 2 + m.td, 6)
    loop = (m.icp / (2 * np.pi)) * zf * (2 * np.pi * m.kvco / s) * control.tf(num, den) / m.n
    _, pm, _, wc = control.margin(loop)
    assert wc / (2 * np.pi) == pytest.approx(m.crossover(), rel=1e-3)
    assert pm == pytest.approx(m.phase_margin(), abs=0.05)
