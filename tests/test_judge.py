"""The loop bench's lock judgement (model/run.py, judge_loop) on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.run import crossings, judge_loop  # noqa: E402

VDD, FREF, N = 1.2, 50e6, 8


def square(t, period, delay, width):
    """A 0/VDD pulse train with 20 ps edges: rising at delay + k period, high for width."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / 20e-12, 0, 1)
    down = np.clip((phase - width) / 20e-12, 0, 1)
    return VDD * (up - down) * (t >= delay)


def waves(error, f_out=N * FREF, t_stop=1.6e-6, win_every=True):
    t = np.arange(0, t_stop, 5e-12)
    tref = 1 / FREF
    wave = {"time": t}
    wave["v(xcore.refd)"] = square(t, tref, 1e-9, tref / 2)
    wave["v(xcore.up)"] = square(t, tref, 1.5e-9, 300e-12)
    wave["v(xcore.dn)"] = square(t, tref, 1.5e-9 + error, 300e-12)
    win = square(t, tref, 2.0e-9, 400e-12)
    wave["v(xcore.win)"] = win if win_every else win * (np.mod(np.floor(t / tref), 2) == 0)
    wave["v(xcore.a1)"] = square(t, 1 / f_out, 2.2e-9, 0.5 / f_out)
    wave["v(xcore.refi)"] = square(t, tref, 2.2e-9, 1e-9)
    wave["i(vdd)"] = -2e-3 * np.ones_like(t)
    return wave, t_stop


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(t, v, 0.5), [0.5, 2.5])
    assert np.allclose(crossings(t, v, 0.5, rising=False), [1.5])


def test_small_error_is_locked():
    wave, t_stop = waves(error=30e-12)
    figures, _ = judge_loop(wave, VDD, N, t_on=0.5e-6, t_stop=t_stop)
    assert figures["locked"] == 1
    assert abs(figures["pfd_err_mean_ps"] - 30) < 1
    assert abs(figures["power_mw"] - 2.4) < 1e-6


def test_large_error_is_not_locked():
    wave, t_stop = waves(error=150e-12)
    figures, _ = judge_loop(wave, VDD, N, t_on=0.5e-6, t_stop=t_stop)
    assert figures["locked"] == 0


def test_wrong_frequency_is_not_locked():
    wave, t_stop = waves(error=0.0, f_out=N * FREF * 1.002)
    figures, _ = judge_loop(wave, VDD, N, t_on=0.5e-6, t_stop=t_stop)
    assert figures["locked"] == 0


def test_missing_windows_are_not_locked():
    wave, t_stop = waves(error=0.0, win_every=False)
    figures, _ = judge_loop(wave, VDD, N, t_on=0.5e-6, t_stop=t_stop)
    assert figures["locked"] == 0
