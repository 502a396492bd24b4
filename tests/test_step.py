"""The step agreement's arithmetic (model/step.py) and the loop bench's steps (model/run.py): the
responses and their rms difference, the fits that the model takes from the core's own waveform, the
reference's glitch-free step, and which periods of the record `locked` judges."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import run  # noqa: E402
from model.step import (StepError, pull_fit, ring_line, start_phase, step_error_pct,  # noqa: E402
                        step_response)

TREF = 1 / 50e6


def comparisons(errors, t0=1e-6):
    return t0 + TREF * np.arange(len(errors)), np.asarray(errors, dtype=float)


def test_response_is_relative_to_the_mean_of_the_periods_before():
    errors = [10, 12, 8, 10, 10, 50, 40, 30, 20, 15] + [12] * 20
    times, e = comparisons(np.array(errors) * 1e-12)
    r = step_response(times, e, times[5] - TREF / 4, base=5, periods=20)
    assert r.size == 20
    assert np.allclose(r[:4] * 1e12, [40, 30, 20, 10])
    assert np.allclose(r[-1] * 1e12, 2)


def test_response_needs_every_period():
    times, e = comparisons(np.zeros(30))
    with pytest.raises(StepError):
        step_response(times, e, times[12] - TREF / 4, base=5, periods=20)   # 18 periods after it
    with pytest.raises(StepError):
        step_response(times, e, times[3] - TREF / 4, base=5, periods=20)    # 3 before it
    gap = np.delete(np.arange(30), 15)
    with pytest.raises(StepError):
        step_response(times[gap], e[gap], times[6] - TREF / 4, base=5, periods=20)
    e[10] = np.nan
    with pytest.raises(StepError):
        step_response(times, e, times[6] - TREF / 4, base=5, periods=20)


def test_step_error_is_rms_difference_over_the_step():
    a = np.full(20, 10e-12)
    assert step_error_pct(a, a, 40e-12) == 0
    assert np.isclose(step_error_pct(a, a + 4e-12, 40e-12), 10.0)
    b = a.copy()
    b[::2] += 8e-12
    b[1::2] -= 8e-12
    assert np.isclose(step_error_pct(a, b, -40e-12), 20.0)
    with pytest.raises(StepError):
        step_error_pct(a, a[:19], 40e-12)


def test_pull_fit_finds_beta_and_the_neutral_point():
    pre = np.linspace(-40e-12, 45e-12, 30)
    shift = 0.77 * (pre - 11e-12) + 0.3e-12 * np.sin(np.arange(30))
    beta, r, rms = pull_fit(pre, shift)
    assert abs(beta - 0.77) < 0.01 and abs(r - 11e-12) < 0.5e-12 and rms < 0.5e-12
    with pytest.raises(StepError):
        pull_fit(np.full(30, 5e-12), shift)        # no spread of error: beta is not determined


def test_ring_line_from_edges_at_a_moving_control_voltage():
    vmid, f_mid, kvco, n = 0.6, 402e6, 110e6, 8
    t = np.arange(0, 1e-6, 5e-12)
    v = vmid - 0.03 + 0.04 * t / 1e-6
    phase = np.cumsum(f_mid + kvco * (v - vmid)) * 5e-12
    a1 = t[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]
    fm, kv, rms, blocks = ring_line(t, v, a1, n, 0.0, 1e-6, vmid)
    assert abs(fm / f_mid - 1) < 2e-5 and abs(kv / kvco - 1) < 0.02 and blocks > 40
    with pytest.raises(StepError):
        ring_line(t, np.full(t.shape, vmid), a1, n, 0.0, 1e-6, vmid)


def test_start_phase_puts_a3b_rising_at_the_time_given():
    f, t_a3b = 400e6, 1.03e-9
    xs, ys = start_phase(f, t_a3b)
    phi = np.arctan2(ys, xs) + 2 * np.pi * f * t_a3b          # the phase at t_a3b
    assert np.isclose(np.cos(phi), 0, atol=1e-9) and np.sin(phi) < 0  # a3b = cos(phi) rises at -pi/2


def test_reference_steps_switch_where_every_copy_is_low():
    body = "x\nvref ref 0 pulse(0 1.2 7.3000e-09 100p 100p 9.9000e-09 2.0000e-08)\ny\n"
    out = run.stepped_reference(body)
    assert "vref0 ref0 0 pulse(0 1.2 7.300000e-09 " in out and "vref2 ref2 0 pulse(0 1.2 7.380000e-09 " in out
    assert "vs0 s0 0 1" in out and "vs1 s1 0 0" in out and out.startswith("x\n") and out.endswith("y\n")
    with pytest.raises(run.BenchError):
        run.stepped_reference("no reference here")
    # the selector moment of the next edge is a quarter period before it, never in the past, and every
    # copy (high for about half a period from its edge, at most 2 STEP late) is low there
    for now in (30e-9, 42.35e-9, 42.36e-9, 1.0692e-6):
        j = run.next_edge(now)
        t_sw = run.ref_edge(j) - TREF / 4
        assert now <= t_sw < now + TREF + 1e-15
        last_fall = run.ref_edge(j - 1, 2) + TREF / 2
        assert last_fall < t_sw < run.ref_edge(j) - 1e-9


def test_locked_is_judged_on_the_undisturbed_periods():
    """A record whose stepped periods reach 120 ps is locked when its first ten periods are within the
    bound, and not when one of those ten is out."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_judge import T_ON, T_REL, T_STOP, VDD, N, waves
    start = T_STOP - 50 * TREF
    t_sw = start + 1.5e-9 + 9.75 * TREF     # a quarter period before the record's eleventh edge

    def error(t):
        return np.where(t >= t_sw, 120e-12, 30e-12)
    wave = waves(error)
    figures = run.judge_loop(wave, VDD, N, T_REL, T_ON, T_STOP, disturbed=[(t_sw, T_STOP)])[0]
    assert figures["locked"] == 1 and figures["judged_periods"] == 10
    assert abs(figures["pfd_err_max_steps_ps"] - 120) < 1
    assert run.judge_loop(wave, VDD, N, T_REL, T_ON, T_STOP)[0]["locked"] == 0   # undisturbed: all 50

    def error_bad(t):
        return np.where(t >= t_sw, 30e-12, np.where(np.abs(t - (start + 3.5 * TREF)) < TREF / 2, 120e-12, 30e-12))
    bad = run.judge_loop(waves(error_bad), VDD, N, T_REL, T_ON, T_STOP, disturbed=[(t_sw, T_STOP)])[0]
    assert bad["locked"] == 0
