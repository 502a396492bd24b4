"""The loop bench's lock judgement (model/run.py: judge_loop, first_lock) on synthetic waveforms.

Each waveform has the pump released at T_REL and RLG_EN raised at T_ON; the PFD error is a function
of time, so a case can hold lock before T_ON or not (the design review, F5)."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.run import crossings, first_lock, judge_loop, lock_runs  # noqa: E402

VDD, FREF, N = 1.2, 50e6, 8
TREF = 1 / FREF
T_REL, T_ON, T_STOP = 0.1e-6, 0.9e-6, 2.0e-6


def square(t, period, delay, width):
    """A 0/VDD pulse train with 20 ps edges: rising at delay + k period, high for width."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / 20e-12, 0, 1)
    down = np.clip((phase - width) / 20e-12, 0, 1)
    return VDD * (up - down) * (t >= delay)


def shifted(t, period, delay, width, shift):
    """Like square, but each pulse k moved by shift(k-th edge time) (a PFD error that varies)."""
    k = np.floor((t - delay) / period)
    edge = delay + k * period
    return np.where(t >= delay, square(t - shift(edge), period, delay, width), 0.0)


def waves(error, f_out=N * FREF, windows=1):
    """error(t): the PFD error of the period whose reference edge is at t (seconds)."""
    t = np.arange(0, T_STOP, 5e-12)
    wave = {"time": t}
    wave["v(xcore.refd)"] = square(t, TREF, 1e-9, TREF / 2)
    wave["v(xcore.up)"] = square(t, TREF, 1.5e-9, 300e-12)
    wave["v(xcore.dn)"] = shifted(t, TREF, 1.5e-9, 300e-12, error)
    win = square(t, TREF, 2.0e-9, 400e-12)
    if windows == 2:
        win = win + square(t, TREF, 2.0e-9 + 3 / f_out, 400e-12)
    wave["v(xcore.win)"] = win * (t >= T_ON)
    wave["v(rlg_en)"] = VDD * (t >= T_ON)
    wave["v(xcore.a1)"] = square(t, 1 / f_out, 2.2e-9, 0.5 / f_out)
    vr = 0.9
    wave["v(xcore.xrlg.na1)"] = square(t, 1 / f_out, 2.2e-9, 0.5 / f_out) * vr / VDD
    wave["v(xcore.xrlg.vr)"] = vr * np.ones_like(t)
    wave["v(xcore.refi)"] = square(t, TREF, 2.25e-9, 1e-9)
    wave["i(vdd)"] = -2e-3 * np.ones_like(t)
    return wave


def judge(wave, t_on=T_ON):
    return judge_loop(wave, VDD, N, T_REL, t_on, T_STOP)[0]


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(t, v, 0.5), [0.5, 2.5])
    assert np.allclose(crossings(t, v, 0.5, rising=False), [1.5])


def test_first_lock_needs_32_consecutive_periods():
    times = 1e-6 + TREF * np.arange(60)
    errors = np.full(60, 20e-12)
    errors[10] = 150e-12
    assert np.isclose(first_lock(times, errors, 0.0), times[10 + 32])
    # a missing period (no paired feedback edge) breaks the run too
    gap = np.delete(times, 20)
    assert np.isclose(first_lock(gap, np.full(59, 20e-12), 0.0), gap[20 + 31])
    assert first_lock(times[:31], errors[:31] * 0, 0.0) is None


def test_lock_runs_count_the_run_that_goes_on():
    # the loop bench stops just after the edge that would complete a run still going on: the run's
    # length at each edge, 0 at an edge out of bounds
    times = 1e-6 + TREF * np.arange(12)
    errors = np.full(12, 20e-12)
    errors[4] = -150e-12
    runs = lock_runs(times, errors, 0.0)
    assert [run for _, run in runs] == [1, 2, 3, 4, 0, 1, 2, 3, 4, 5, 6, 7]
    assert np.isclose(runs[-1][0], times[-1])
    assert lock_runs(times, errors, times[6]) == [(tk, k + 1) for k, tk in enumerate(times[6:])]


def test_small_error_is_locked():
    figures = judge(waves(lambda t: 30e-12))
    assert figures["locked"] == 1 and figures["locked_off"] == 1
    assert abs(figures["pfd_err_mean_ps"] - 30) < 1
    assert abs(figures["power_mw"] - 2.4) < 1e-6
    assert figures["win_per_period_min"] == figures["win_per_period_max"] == 1
    assert figures["win_lead_core_ps"] > 0


def test_large_error_is_not_locked():
    figures = judge(waves(lambda t: 150e-12))
    assert figures["locked"] == 0
    assert np.isnan(figures["power_mw"])   # the locked loop's power is not measured on an unlocked one


def test_wrong_frequency_is_not_locked():
    assert judge(waves(lambda t: 0.0, f_out=N * FREF * 1.002))["locked"] == 0


def test_missing_windows_are_not_locked():
    wave = waves(lambda t: 0.0)
    wave["v(xcore.win)"] = wave["v(xcore.win)"] * (np.mod(np.floor(wave["time"] / TREF), 2) == 0)
    assert judge(wave)["locked"] == 0


def test_two_windows_in_a_period_are_not_locked():
    figures = judge(waves(lambda t: 0.0, windows=2))
    assert figures["win_per_period_max"] == 2
    assert figures["locked"] == 0


def test_pump_off_held_by_injection_is_not_locked():
    """VCTRL static at a preset slightly off: with realignment off the error walks away (0.1 % of
    frequency: 20 ps a period, wrapped at half a reference period), with it on, injection holds it
    near 40 ps. No lock with realignment off, so not locked, however good the end looks."""
    def error(t):
        walk = np.clip(t - T_REL, 0, None) / TREF * 20e-12
        return np.where(t >= T_ON, 40e-12, (walk + 5e-9) % 10e-9 - 5e-9)
    figures = judge(waves(error))
    assert figures["locked_off"] == 0
    assert figures["locked"] == 0


def test_realignment_never_on_is_not_locked():
    figures = judge(waves(lambda t: 10e-12), t_on=None)
    assert figures["locked"] == 0
