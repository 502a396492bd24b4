"""Tests of the ramp's judging (model/behav.py) and the ramp's oscillator law (model/fit.py), on
synthetic edges and points."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import behav, fit  # noqa: E402

T = 20e-9


def _edges(errors, t0=1e-6):
    """Reference edges every T from t0 and feedback edges at ref + error (one each)."""
    ref = t0 + T * np.arange(len(errors))
    return ref, ref + np.asarray(errors, dtype=float)


# ---- cycle slips

def test_no_slip_when_the_error_stays_small():
    rng = np.random.default_rng(1)
    ref, fb = _edges(200e-12 * rng.standard_normal(500))
    assert behav.cycle_slips(ref, fb, T, ref[0], ref[-1] + T) == 0


def test_a_ring_that_runs_slow_slips_once_a_period_lost():
    # the feedback falls behind by 1 % of T a period: 2.6 periods lost, past +T and +2T
    err = 0.01 * T * np.arange(260)
    ref, fb = _edges(err)
    assert behav.cycle_slips(ref, fb, T, ref[0], ref[-1] + T) == 2


def test_a_fast_ring_slips_the_other_way():
    err = -0.02 * T * np.arange(120)                         # two periods gained
    ref, fb = _edges(err)
    assert behav.cycle_slips(ref, fb, T, ref[0], ref[-1] + T) == 2


def test_an_error_near_the_range_is_not_a_slip():
    # +0.9 T and back: within the PFD's range, no slip
    err = np.concatenate([np.linspace(0, 0.9 * T, 50), np.linspace(0.9 * T, 0, 50)])
    ref, fb = _edges(err)
    assert behav.cycle_slips(ref, fb, T, ref[0], ref[-1] + T) == 0


def test_feedback_edges_that_stop_count_as_a_slip():
    ref, fb = _edges(np.zeros(100))
    assert behav.cycle_slips(ref, fb[:60], T, ref[0], ref[-1] + T) == 1


# ---- settle time after a band step

def test_settle_time_is_where_the_error_stays_within_the_bound():
    err = np.full(400, 20e-12)
    err[10:90] = np.linspace(3e-9, 150e-12, 80)            # the step's transient, 80 periods
    err[120] = 120e-12                                       # one more excursion: it has not stayed
    ref, _ = _edges(err)
    t_step = ref[10] - 1e-9
    (settle, n), = behav.settle_times([t_step], ref[-1] + T, ref, err)
    assert settle == pytest.approx(ref[121] - t_step)
    assert n == 400 - 10


def test_a_step_that_never_settles_reads_nan():
    # the error never comes back under 100 ps before the run ends: must read as failing
    err = np.full(300, 20e-12)
    err[50:] = 250e-12
    ref, _ = _edges(err)
    (settle, _n), = behav.settle_times([ref[40]], ref[-1] + T, ref, err)
    assert np.isnan(settle)


def test_a_missing_feedback_edge_is_out_of_bound():
    err = np.full(200, 10e-12)
    err[30] = np.nan
    ref, _ = _edges(err)
    (settle, _n), = behav.settle_times([ref[0] - 1e-9], ref[-1] + T, ref, err)
    assert settle == pytest.approx(ref[31] - ref[0] + 1e-9)


def test_settle_needs_the_error_to_stay_for_the_hold():
    # back within the bound only 10 periods before the next step: not shown to stay
    err = np.full(200, 500e-12)
    err[90:100] = 10e-12
    err[100:] = 10e-12
    ref, _ = _edges(err)
    out = behav.settle_times([ref[0] - 1e-9, ref[100] - 1e-9], ref[-1] + T, ref, err)
    assert np.isnan(out[0][0])
    assert out[1][0] == pytest.approx(1e-9)


def test_settle_over_five_microseconds_fails_the_row():
    # 300 periods (6 us) out of bound after the step: a figure over the 5 us limit
    err = np.full(600, 10e-12)
    err[:300] = 200e-12
    ref, _ = _edges(err)
    (settle, _n), = behav.settle_times([ref[0] - 1e-12], ref[-1] + T, ref, err)
    assert settle > 5e-6


# ---- buses from the logic events

def test_bus_value_and_changes():
    ev = {"b1": (np.array([0.0, 1e-6]), np.array([0, 1])), "b0": (np.array([0.0, 2e-6]), np.array([1, 0]))}
    assert behav.bus_at(ev, ["b1", "b0"], 0.5e-6) == 1
    assert behav.bus_at(ev, ["b1", "b0"], 1.5e-6) == 3
    assert behav.bus_changes(ev, ["b1", "b0"], 0.5e-6, 3e-6) == [(1e-6, 3), (2e-6, 2)]


# ---- the ramp's oscillator law

VMID = 0.6
LAW = (1.05e-3, 2.6e-4, 1.57e-12, 7.0e-14, 4e-4, -2e-6, -3e-3)   # I0, g, C0, Cu, tc, tc2, tg


def _points(law=LAW):
    temp, band, v = np.meshgrid([-40.0, 27.0, 125.0], [0, 8, 15, 21, 31], [0.42, 0.51, 0.6, 0.69, 0.78], indexing="ij")
    temp, band, v = temp.ravel(), band.ravel(), v.ravel()
    return temp, band, v, fit.osc_law_ramp(law, temp, band, v, VMID)


def test_ramp_law_is_the_first_law_when_g_follows_i0():
    temp, band, v, _ = _points()
    i0, g, c0, cu, tc = 1e-3, 2.5e-4, 1.5e-12, 7e-14, 5e-4
    first = fit.osc_law((i0, g, c0, cu, tc), temp, band, v, VMID)
    ramp = fit.osc_law_ramp((i0, g, c0, cu, tc, 0.0, tc), temp, band, v, VMID)
    assert np.allclose(first, ramp, rtol=1e-12)


def test_ramp_law_fit_recovers_g_and_its_temperature_term():
    temp, band, v, f = _points()
    params, err = fit.fit_oscillator_ramp(temp, band, v, f, VMID, LAW[0])
    assert np.allclose(params, LAW, rtol=1e-5, atol=1e-12)
    assert np.max(np.abs(err)) < 1e-8


def test_ramp_law_fit_needs_three_temperatures():
    temp, band, v, f = _points()
    two = temp != 125.0
    with pytest.raises(ValueError, match="three temperatures"):
        fit.fit_oscillator_ramp(temp[two], band[two], v[two], f[two], VMID, LAW[0])
