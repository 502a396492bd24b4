"""Tests of the fit bench's own arithmetic (model/fit.py), on synthetic data."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import fit  # noqa: E402
from model.rpll import Rpll  # noqa: E402

VMID = 0.6
LAW = (1.05e-3, 2.6e-4, 1.57e-12, 7.0e-14, 8e-4)      # I0, g, C0, Cu, tc


def _points(law=LAW):
    temp, band, v = np.meshgrid([-40.0, 27.0, 125.0], [0, 8, 15, 21, 31], [0.42, 0.51, 0.6, 0.69, 0.78], indexing="ij")
    temp, band, v = temp.ravel(), band.ravel(), v.ravel()
    return temp, band, v, fit.osc_law(law, temp, band, v, VMID)


def test_law_is_the_verilog_a_oscillators():
    # f = (I0 + g (V - VC_MID)) (1 + tc (T - 27)) / (C0 + band Cu)
    i0, g, c0, cu, tc = LAW
    assert fit.osc_law(LAW, 125.0, 10, 0.7, VMID) == pytest.approx((i0 + g * 0.1) * (1 + tc * 98) / (c0 + 10 * cu))
    assert fit.osc_law(LAW, 27.0, 0, VMID, VMID) == pytest.approx(i0 / c0)


def test_oscillator_fit_recovers_the_law():
    temp, band, v, f = _points()
    params, err = fit.fit_oscillator(temp, band, v, f, VMID, LAW[0])
    assert np.allclose(params, LAW, rtol=1e-6)
    assert np.max(np.abs(err)) < 1e-9


def test_oscillator_fit_takes_its_scale_from_i0():
    # the law fixes g/I0, Cu/C0, tc and I0/C0 only: twice I0 gives twice g, C0 and Cu
    temp, band, v, f = _points()
    one, _ = fit.fit_oscillator(temp, band, v, f, VMID, LAW[0])
    two, _ = fit.fit_oscillator(temp, band, v, f, VMID, 2 * LAW[0])
    assert np.allclose(two[:4], 2 * np.array(one[:4]), rtol=1e-6)
    assert two[4] == pytest.approx(one[4], rel=1e-6)


def test_oscillator_fit_reports_what_the_law_misses():
    # a ring whose gain falls with temperature, which the law's single tc cannot follow
    temp, band, v, _ = _points()
    i0, g, c0, cu, _tc = LAW
    f = (i0 + g * (1 - 0.004 * (temp - 27)) * (v - VMID)) / (c0 + band * cu)
    _, err = fit.fit_oscillator(temp, band, v, f, VMID, i0)
    assert np.max(np.abs(err)) > 1e-3


def test_oscillator_fit_needs_temperatures_and_bands():
    temp, band, v, f = _points()
    one = temp == 27.0
    with pytest.raises(ValueError, match="two temperatures"):
        fit.fit_oscillator(temp[one], band[one], v[one], f[one], VMID, LAW[0])


def test_curve_gain_on_a_quadratic():
    a, b, c = 300e6, 150e6, -40e6
    curve = {x: a + b * x + c * x * x for x in (0.42, 0.51, 0.6, 0.69, 0.78)}
    f0 = a + b * 0.55 + c * 0.55 ** 2
    v, k = fit.curve_gain(curve, f0)
    assert v == pytest.approx(0.55, abs=1e-9)
    assert k == pytest.approx(b + 2 * c * 0.55, rel=1e-9)


def test_curve_gain_refuses_a_target_beyond_the_curve():
    curve = {0.42: 380e6, 0.6: 400e6, 0.78: 420e6}
    with pytest.raises(ValueError, match="does not reach"):
        fit.curve_gain(curve, 430e6)


def test_band_guess_and_bracket():
    # 1/f linear in the code: the guess is exact
    f = {b: 1.0 / (1.5e-9 + b * 0.07e-9) for b in range(32)}
    survey = {b: f[b] for b in (0, 16, 31)}
    target = 1.0 / (1.5e-9 + 12.4 * 0.07e-9)
    assert fit.band_guess(survey, target) == pytest.approx(12.4)
    assert fit.bracket(survey, target) is None                # 12 and 13 not yet measured
    mid = {**survey, 12: f[12], 13: f[13]}
    assert fit.bracket(mid, target) == (12, 13)
    assert fit.bracket(mid, 1.1 * f[0]) == (0,)               # beyond the fast end
    assert fit.bracket(mid, 0.9 * f[31]) == (31,)             # beyond the slow end


def test_band_guess_refuses_a_bank_out_of_order():
    with pytest.raises(ValueError, match="does not fall"):
        fit.band_guess({0: 400e6, 16: 500e6, 31: 300e6}, 420e6)


def _charges(offsets, iup, idn, ek, width=300e-12, sign=1.0):
    # net charge of one period of a PFD whose pulses both last at least width: the UP pulse is
    # longer by e - ek for FB later than ek (the point where the flops see both edges together)
    return [sign * (iup * (width + max(e - ek, 0.0)) - idn * (width + max(ek - e, 0.0))) for e in offsets]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pump_figures_inside(sign):
    offsets = [50e-12, 0.0, -50e-12, 2e-9, -2e-9]
    got = fit.pump_figures(offsets, _charges(offsets, 31e-6, 31e-6, 12e-12, sign=sign))
    assert got["inside"]
    assert got["sign"] == sign
    assert got["icp"] == pytest.approx(31e-6, rel=1e-9)
    assert got["mismatch"] == pytest.approx(0.0, abs=1e-9)
    assert got["offset"] == pytest.approx(12e-12, abs=1e-16)


def test_pump_figures_with_mismatch():
    # 32 against 31 uA: the zero-charge point lies width (Iup - Idn)/Idn before ek; with ek beyond
    # the small offsets the interpolation is exact, the slopes within the 5 ps that ek adds
    offsets = [50e-12, 0.0, -50e-12, 2e-9, -2e-9]
    ek = 55e-12
    got = fit.pump_figures(offsets, _charges(offsets, 32e-6, 31e-6, ek))
    assert got["icp"] == pytest.approx(31.5e-6, rel=1e-3)
    assert got["mismatch"] == pytest.approx(1.0 / 31.5, abs=1e-3)
    assert got["offset"] == pytest.approx(ek - 300e-12 / 31, abs=1e-16)


def test_pump_figures_outside_then_centred():
    offsets = [50e-12, 0.0, -50e-12, 2e-9, -2e-9]
    got = fit.pump_figures(offsets, _charges(offsets, 30e-6, 30e-6, 223e-12))
    assert not got["inside"]
    assert got["offset"] == pytest.approx(223e-12, abs=1e-16)   # the line through the small ones
    centre = round(got["offset"], 12)
    again = [centre + e for e in offsets]
    got = fit.pump_figures(again, _charges(again, 30e-6, 30e-6, 223e-12), centre)
    assert got["inside"] and got["offset"] == pytest.approx(223e-12, abs=1e-16)


def test_pump_figures_refuse_a_dead_pump():
    offsets = [50e-12, 0.0, -50e-12, 2e-9, -2e-9]
    with pytest.raises(ValueError, match="does not grow"):
        fit.pump_figures(offsets, [0.0, 0.0, 0.0, 1e-15, 1e-15])


def test_filter_fit_recovers_r1_c1_c2():
    freq = np.logspace(4, np.log10(50e6), 60)
    s = 2j * np.pi * freq
    r1, c1, c2 = 17.8e3, 31.0e-12, 1.62e-12
    y = s * c2 + s * c1 / (1 + s * r1 * c1)
    got = fit.fit_filter(freq, y)
    assert got[0] == pytest.approx(r1, rel=1e-6)
    assert got[1] == pytest.approx(c1, rel=1e-6)
    assert got[2] == pytest.approx(c2, rel=1e-6)
    assert got[3] < 1e-6


def test_retime_delay():
    period = 2.5e-9
    assert fit.retime_delay(1.025e-9 + 7 * period + 219e-12, 1.025e-9, period) == pytest.approx(219e-12)


def test_loop_figures_are_the_linear_models():
    m = Rpll()
    got = fit.loop_figures(m.icp, m.r1, m.c1, m.c2, m.kvco, m.n, m.td)
    assert got["bw"] == pytest.approx(m.bandwidth())
    assert got["pm"] == pytest.approx(m.phase_margin())
    assert got["gain"] == pytest.approx(m.kvco * m.icp * m.r1 / m.n)


def test_check_temperature():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 3
    fit.check_temperature(log, 125.0)
    with pytest.raises(ValueError, match="not -40"):
        fit.check_temperature(log, -40.0)
    mixed = log + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(ValueError):
        fit.check_temperature(mixed, 125.0)
    with pytest.raises(ValueError, match="no analysis temperature"):
        fit.check_temperature("no analysis here", 27.0)


def test_printed_takes_the_last_value_and_refuses_a_missing_one():
    log = "ta_0 = 1.0e-09\nta_0 = 2.0000e-09\ntb_0                =  3e-9\n"
    assert fit.printed(log, "ta_0") == 2e-9
    assert fit.printed(log, "tb_0") == 3e-9
    with pytest.raises(ValueError, match="not printed"):
        fit.printed(log, "ta_1")


def test_oscillator_fit_by_temperature_recovers_each_gain():
    temp, band, v, _ = _points()
    i0, g, c0, cu, _tc = LAW
    i0_t = {-40.0: 0.8 * i0, 27.0: i0, 125.0: 1.3 * i0}
    g_t = {-40.0: 1.4 * g, 27.0: g, 125.0: 0.5 * g}
    f = np.array([(i0_t[t] + g_t[t] * (x - VMID)) / (c0 + b * cu) for t, b, x in zip(temp, band, v)])
    (by_temp, c0f, cuf), err = fit.fit_oscillator_by_temp(temp, band, v, f, VMID, i0)
    assert c0f == pytest.approx(c0, rel=1e-6) and cuf == pytest.approx(cu, rel=1e-6)
    for t in i0_t:
        assert by_temp[t][0] == pytest.approx(i0_t[t], rel=1e-6)
        assert by_temp[t][1] == pytest.approx(g_t[t], rel=1e-6)
    assert np.max(np.abs(err)) < 1e-9
    # the single-tc law cannot follow it
    _, err1 = fit.fit_oscillator(temp, band, v, f, VMID, i0)
    assert np.max(np.abs(err1)) > 1e-2
