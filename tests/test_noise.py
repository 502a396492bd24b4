"""The noise budget's arithmetic (model/noise.py) on cases with a closed form."""
import numpy as np
import pytest
from scipy.integrate import quad

from model import noise
from model.rpll import Rpll, periodic_jitter, spur_dbc

TWO_PI = 2 * np.pi
F = np.logspace(4, 8, 4000)


def white_fm(a):
    """A white-FM L(f) = a / f^2 (linear)."""
    return a / F ** 2


def test_ring_white_fm_open_loop_closed_form():
    # pump off (Icp -> 0): G = 0, realignment off: the ring reaches the output unchanged and
    # jitter = sqrt(2 a (1/f1 - 1/f2)) / (2 pi f0)
    m = Rpll(icp=1e-30, beta=0.0)
    a = 1e-9 * 1e12                       # -90 dBc/Hz at 1 MHz
    j = noise.budget(m, F, white_fm(a), 0 * F, {"pump": 0 * F}, 0 * F)
    want = np.sqrt(2 * a * (1 / F[0] - 1 / F[-1])) / (TWO_PI * m.f0)
    assert j["ring"] == pytest.approx(want, rel=2e-3)
    assert j["total"] == pytest.approx(want, rel=2e-3)
    assert j["periodic"] == 0.0


def test_ring_white_fm_realigned_against_quadrature():
    # beta = 1, G = 0: the ring is seen through H_beta = 1 - H_h, H_h = (1 - e^{-x})/x, x = j 2 pi f T
    m = Rpll(icp=1e-30, beta=1.0)
    a = 1e3
    T = 1 / m.fref

    def integrand(lf):
        f = np.exp(lf)
        x = 1j * TWO_PI * f * T
        h = 1 - (1 - np.exp(-x)) / x
        return a / f ** 2 * abs(h) ** 2 * f
    area, _ = quad(integrand, np.log(F[0]), np.log(F[-1]), limit=400)
    want = np.sqrt(2 * area) / (TWO_PI * m.f0)
    j = noise.budget(m, F, white_fm(a), 0 * F, {"pump": 0 * F}, 0 * F)
    assert j["ring"] == pytest.approx(want, rel=5e-3)
    # realignment removes most of a white-FM ring's jitter below fref
    off = noise.budget(m.with_(beta=0.0), F, white_fm(a), 0 * F, {"pump": 0 * F}, 0 * F)
    assert j["ring"] < 0.3 * off["ring"]


def test_transfers_add_to_one():
    # theta_vco and theta_ref, each alone equal to the same phase, leave the output at that phase:
    # H_beta/(1+G) + (G + H_r)/(1+G) = 1 for any beta
    for beta in (0.0, 0.6, 0.9):
        m = Rpll(beta=beta)
        s = m.T_vco(F) + m.T_ref(F) / m.n
        assert np.allclose(s, 1.0, atol=1e-9)


def test_periodic_term_and_spur():
    # the architecture's budget: -41 dBc at 400 MHz is 5.0 ps; 28 ps at beta 0.8 gives -41 dBc (D3)
    assert periodic_jitter(-41.0, 400e6) * 1e12 == pytest.approx(5.0, abs=0.05)
    assert spur_dbc(0.8, 400e6, 28e-12) == pytest.approx(-41.0, abs=0.1)
    m = Rpll(icp=1e-30, beta=0.0)
    j = noise.budget(m, F, 0 * F, 0 * F, {"pump": 0 * F}, 0 * F, spur=-35.0)
    assert j["periodic"] * 1e12 == pytest.approx(10.0, abs=0.1)    # D3: -35 dBc alone is 10 ps
    assert j["total"] == pytest.approx(j["periodic"])


def test_output_path_adds_unshaped():
    m = Rpll(beta=0.6)
    Lo = np.full_like(F, 1e-15)
    j = noise.budget(m, F, 0 * F, 0 * F, {"pump": 0 * F}, Lo)
    want = np.sqrt(2 * 1e-15 * (F[-1] - F[0])) / (TWO_PI * m.f0)
    assert j["out"] == pytest.approx(want, rel=1e-6)


def test_isf_white_constant_gamma_and_cycle_jitter():
    # constant g, white S: L = g^2 S / (8 pi^2 f^2); its period jitter sigma_c^2 = L f^2 / f0^3
    # equals the one of a frequency noise S_f = (g S^0.5 / 2 pi)^2: S_f / (2 f0^3)
    g, s, f0 = 3e12, 1e-23, 400e6
    L = noise.isf_L(np.array([1e6]), np.full(8, g), np.full(8, s), {})[0]
    assert L == pytest.approx(g ** 2 * s / (8 * np.pi ** 2 * 1e12))
    sf = (g / TWO_PI) ** 2 * s
    assert L * 1e12 / f0 ** 3 == pytest.approx(sf / (2 * f0 ** 3))


def test_isf_flicker_uses_gamma_dc():
    # a flicker source at one device, g with zero mean: no upconversion; with mean c0: c0^2 S / 8 pi^2 f^2
    x = np.arange(8) / 8
    f = np.array([1e5, 1e6])
    s = np.array([[1e-20, 1e-21]] * 8)
    g0 = np.cos(TWO_PI * x) * 1e12
    assert np.allclose(noise.isf_L(f, g0, np.zeros(8), {"m": s}), 0.0, atol=1e-30)
    g1 = g0 + 2e11
    got = noise.isf_L(f, g1, np.zeros(8), {"m": s})
    assert got == pytest.approx((2e11) ** 2 * s[0] / (8 * np.pi ** 2 * f ** 2))


def test_kick_shifts_on_a_synthetic_edge_train():
    T, dt_true = 2.5e-9, [1.5e-12, -0.8e-12, 2.0e-12]
    kicks = [10.3 * T, 14.55 * T, 18.9 * T]
    rise = np.arange(40) * T + 0.1e-9
    fall = rise + 0.47 * T
    for tk, d in zip(kicks, dt_true):
        rise = np.where(rise > tk, rise + d, rise)
        fall = np.where(fall > tk, fall + d, fall)
    out = noise.kick_shifts(rise, fall, kicks, [1.5 * T] * 3, t_first=4 * T)
    for (x, d, period, rms), tk, want in zip(out, kicks, dt_true):
        assert d == pytest.approx(want, abs=1e-15)
        assert period == pytest.approx(T, rel=1e-6)
        assert x == pytest.approx(((tk - 0.1e-9) / T) % 1, abs=1e-3)
    # a window without crossings cannot be read: the bench must fail, not report zero
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(rise[:20], fall[:20], kicks, [1.5 * T] * 3, t_first=4 * T)


def test_fourier_fit_and_phase_gap():
    x = (np.arange(24) * 7 % 24) / 24
    y = 1 + 2 * np.cos(TWO_PI * x) - 0.5 * np.sin(2 * TWO_PI * x)
    fit = noise.fourier_fit(x, y, 6)
    assert np.allclose(fit(x), y)
    assert noise.phase_gap(x) == pytest.approx(1 / 24)
    assert noise.phase_gap([0.0, 0.1, 0.2]) == pytest.approx(0.8)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(x[:10], y[:10], 6)


def test_edge_and_pump_arithmetic():
    # white edges: L = (2 pi fc)^2 sigma^2 / fe
    L = noise.edge_L(F[:3], 1e-24, np.zeros(3), 50e6, 50e6)
    assert np.allclose(L, (TWO_PI * 50e6) ** 2 * 1e-24 / 50e6)
    # the pump's sources switched in a share d: flicker d^2, white d
    s = noise.gated_current(F[:2], np.array([5e-22, 1e-22]), np.zeros(2), 0.02, 1e-22)
    assert s[1] == pytest.approx(0.02 ** 2 * 1e-22 + 0.02 * 0.98 * 1e-22)


def test_device_noise_parts():
    f = np.array([1e3, 1e6, 1e9])
    tot = np.array([3.0, 2.0, 1.0])
    fl = np.array([2.0, 1.0, 0.0])
    raw = {"_cols": [("frequency", f), ("onoise_m1", tot), ("onoise_m1_flicker", np.zeros(3)),
                     ("onoise_m1_flicker", fl), ("onoise_m1_idid", np.ones(3)), ("onoise_r1", np.ones(3)),
                     ("onoise_spectrum", tot)]}
    raw.update({n: v for n, v in raw["_cols"]})
    d = noise.device_noise(raw)
    assert set(d) == {"m1", "r1"}
    assert np.allclose(d["m1"][0], tot ** 2) and np.allclose(d["m1"][1], fl ** 2)
    assert np.allclose(d["r1"][1], 0.0)
