"""The spur bench's extraction (model/spur.py) on synthetic edge trains with a known periodic error,
its edge-count and settling judgements, the C1 node's drift and its noise, the second calibration and
the per-edge pattern."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.rpll import spur_dbc as spur_budget  # noqa: E402
from model.rpll import Rpll  # noqa: E402
from model.spur import (C1_NODE, EdgeError, calibrated, drift, edge_pattern, period_means, pfd_gain,  # noqa: E402
                        record_edges, settled_frequency, settling, slow_tau, spur_lines)

FREF, N = 50e6, 8
F0 = N * FREF
PERIODS = 100


def train(error, periods=PERIODS, f0=F0, t0=3.1e-9):
    """Rising edges at t0 + k/f0 + error(k) for whole reference periods."""
    k = np.arange(periods * N)
    return t0 + k / f0 + error(k)


def test_sine_error_gives_its_sideband():
    amp = 5e-12
    edges = train(lambda k: amp * np.sin(2 * np.pi * k / N + 0.7))
    f0, lines = spur_lines(edges)
    assert f0 == pytest.approx(F0, rel=1e-6)   # the fitted line takes a little of the sine
    assert lines[1][0] == pytest.approx(amp, rel=1e-3)
    # phase amplitude 2 pi f0 amp, each sideband phi/2: 20 log10(pi f0 amp) = -44.03 dBc
    assert lines[1][1] == pytest.approx(20 * np.log10(np.pi * F0 * amp), abs=0.01)
    assert lines[1][1] == pytest.approx(-44.03, abs=0.01)
    for h in (2, 3, 4):
        assert lines[h][1] < -80


def test_harmonic_is_read_at_its_own_line():
    edges = train(lambda k: 2e-12 * np.cos(2 * np.pi * 3 * k / N))
    _, lines = spur_lines(edges)
    assert lines[3][0] == pytest.approx(2e-12, rel=1e-3)
    assert lines[1][1] < -100


def test_sawtooth_of_a_realigned_ring_matches_the_budget():
    # a ring that drifts by beta dt a reference period and is pulled back at each window: a sawtooth
    # of peak-to-peak beta dt, whose first line is the architecture's 20 log10(beta f0 dt)
    beta, dt = 0.7, 30e-12
    edges = train(lambda k: beta * dt * ((k % N) / N - 0.5))
    _, lines = spur_lines(edges)
    # the sawtooth sampled N times a period has a fundamental (pi/N)/sin(pi/N) of the continuous one's
    # (0.22 dB at N = 8); the fitted line takes a little of it
    sampled = 20 * np.log10((np.pi / N) / np.sin(np.pi / N))
    assert lines[1][1] == pytest.approx(spur_budget(beta, F0, dt) + sampled, abs=0.05)


def test_mean_period_and_a_linear_trend_are_removed():
    amp = 3e-12
    edges = train(lambda k: amp * np.sin(2 * np.pi * k / N) + 1e-15 * k, f0=F0 * 1.0002)
    f0, lines = spur_lines(edges)
    assert f0 == pytest.approx(F0 * 1.0002 / (1 + 1e-15 * F0 * 1.0002), rel=1e-6)
    assert lines[1][0] == pytest.approx(amp, rel=1e-3)


def test_record_takes_whole_periods_and_catches_a_missing_edge():
    edges = train(lambda k: 0 * k, periods=PERIODS + 10)
    start = 3.1e-9 + 5 / FREF - 0.2 / F0
    got = record_edges(edges, start, PERIODS, N)
    assert got.size == PERIODS * N
    with pytest.raises(EdgeError):
        record_edges(np.delete(edges, 400), start, PERIODS, N)
    # an edge gone and an extra one elsewhere: the count holds, an interval does not
    bad = np.sort(np.append(np.delete(edges, 400), edges[700] + 1.1e-9))
    with pytest.raises(EdgeError):
        record_edges(bad, start, PERIODS, N)


def test_slow_tau_is_the_models_slow_pole():
    # 1/(1 + G) of the realigned loop at low frequency is s a/(s + p): the pole p from the full model
    for beta, kvco in ((0.712, 101.7e6), (0.819, 100e6)):
        m = Rpll(beta=beta, kvco=kvco)
        f = np.logspace(3, 6, 4000)[:200]
        s = 2j * np.pi * f
        fit = np.linalg.lstsq(np.vstack([np.ones_like(s), 1 / s]).T, 1 + m.G(f), rcond=None)[0]   # 1/e = 1/a + p/(a s)
        assert slow_tau(kvco, beta, 8) == pytest.approx(1 / (fit[1] / fit[0]).real, rel=0.06)


def test_settled_frequency_holds_the_realigned_ring_at_the_pumps_balance():
    # a cycle-by-cycle realigned ring: e_k is a1's own edge less the window's neutral point before the
    # k-th window; the window removes beta e_k, and the ring adds N/f - T over a reference period. At
    # f_s the ring rests where the PFD holds the pump's balance: A3B after REFD by delta puts a1's own
    # edge at delta - r from the neutral point (the replica's r: the neutral point against a1's own edge
    # when A3B and REFD coincide)
    tref = 1 / FREF
    for beta, r, delta in ((0.654, -58.3e-12, -46e-12), (0.8, 10e-12, 25e-12), (0.6, 0.0, 0.0)):
        f_s, s = settled_frequency(N, beta, r, delta)
        assert s == pytest.approx(beta * (r - delta))
        e = 200e-12
        for _ in range(200):
            e = (1 - beta) * e + (N / f_s - tref)
        assert e == pytest.approx(delta - r, abs=1e-16)
    # a window that pulls a1 earlier every period (s < 0) needs a slower ring
    f_s, s = settled_frequency(N, 0.654, -58.3e-12, -46e-12)
    assert s < 0 and f_s < N * FREF
    assert f_s / (N * FREF) - 1 == pytest.approx(s * FREF, rel=1e-3)


def test_slow_tau_follows_the_measured_icp_and_c1():
    # tau = C1 (1 + K R1) / K with K proportional to Icp: a lower Icp or a larger C1 settles slower
    base = slow_tau(100e6, 0.654, 8)
    assert slow_tau(100e6, 0.654, 8, icp=27e-6) > base
    assert slow_tau(100e6, 0.654, 8, c1=34e-12) == pytest.approx(base * 34 / 31, rel=0.02)


TAU = 6e-6
GAIN = pfd_gain(100e6, 0.8, N)      # 6.25 ps of PFD error a mV of C1's node
V1 = 0.6                            # C1's node


def c1_wave(t0, t1, level):
    """C1's node at ngspice-like uneven time points from t0 to t1: level(t) in volts."""
    t = np.cumsum(np.r_[t0, np.random.default_rng(3).uniform(5e-12, 60e-12, int((t1 - t0) / 30e-12) + 10)])
    t = t[t <= t1]
    return t, level(t)


def test_period_means_integrate_the_waveform():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert np.allclose(period_means(t, v, [0.0, 2.0, 4.0]), [1.5, 1.5])
    t, v = c1_wave(0.0, 1e-6, lambda t: V1 + 1e3 * t)        # 1 mV/us: each mean is the line at the middle
    edges = 0.1e-6 + np.arange(11) / FREF
    assert np.allclose(period_means(t, v, edges), V1 + 1e3 * (edges[:-1] + 0.5 / FREF), atol=1e-12)


def test_pfd_gain_is_the_realigned_rings_rest():
    # a VCTRL dv off makes the ring drift T Kvco dv / f0 a reference period; the window removes beta
    # of the error before it: the error rests at that drift over beta
    kvco, beta, dv = 100.386e6, 0.646, 1e-3
    assert pfd_gain(kvco, beta, N) * dv == pytest.approx(7.7698e-12, rel=1e-4)
    e = 0.0
    for _ in range(100):
        e = (1 - beta) * e + (1 / FREF) * kvco * dv / F0
    assert e == pytest.approx(pfd_gain(kvco, beta, N) * dv, rel=1e-9)


def test_drift_reads_a_line_and_its_noise_is_the_random_walks():
    tref = 1 / FREF
    k = np.arange(100)
    b, se = drift(V1 + 0.3e3 * k * tref)
    assert b == pytest.approx(0.3e3, rel=1e-9) and se == pytest.approx(0.0, abs=1e-9)
    # C1's means as a random walk about a line: white steps, then steps correlated over a few
    # periods (a moving average, as the pump's charge a period is): the printed se is the scatter of
    # the slope over many records, within 15 %
    rng = np.random.default_rng(7)
    for taps in ([1.0], [1.0, 0.8, 0.5, 0.2]):
        slopes, ses = [], []
        for _ in range(400):
            steps = np.convolve(rng.normal(0, 4e-6, 100 + len(taps)), taps, mode="valid")[:99]
            x = V1 - 0.2e3 * k * tref + np.r_[0, np.cumsum(steps)]
            b, se = drift(x)
            slopes.append(b)
            ses.append(se)
        assert np.mean(slopes) == pytest.approx(-0.2e3, abs=3 * np.std(slopes) / np.sqrt(400))
        assert np.mean(ses) == pytest.approx(np.std(slopes), rel=0.15)
    # too few means for its lags: no figure
    assert np.isnan(drift(np.ones(10))[1])


def test_second_calibration_finds_the_slow_modes_rest():
    # x = x_rest + A exp(-t/tau) over a first pass of 23 periods half a us after the start: x_end + b tau
    # lands within the curvature that a line through the pass leaves (about a twentieth of what is
    # left at the pass's end)
    tref, tau, rest, a = 1 / FREF, 5.58e-6, 0.625, 4e-3
    edges = 0.24e-6 + np.arange(24) * tref
    t, v = c1_wave(0.2e-6, edges[-1] + 1e-9, lambda t: rest + a * np.exp(-t / tau))
    x_rest, x_end, b, _ = calibrated(period_means(t, v, edges), tau)
    left = a * np.exp(-edges[-1] / tau)
    assert x_end == pytest.approx(rest + left, abs=0.01 * left)
    assert abs(x_rest - rest) < 0.05 * left
    assert b < 0


def test_edge_pattern_reads_each_edges_deviation_and_its_spur():
    beta, dt = 0.7, 30e-12
    saw = beta * dt * (np.arange(N) / N - 0.5)
    edges = train(lambda k: saw[k % N])
    dev, dbc = edge_pattern(edges, N)
    assert np.allclose(dev, saw - saw.mean(), atol=0.02e-12)
    assert dbc == pytest.approx(spur_lines(edges)[1][1][1], abs=0.05)
    # a step of one edge once a period: its fundamental is 2/N of the step
    step = np.where(np.arange(N) == 0, 10e-12, 0.0)
    dev, dbc = edge_pattern(train(lambda k: step[k % N]), N)
    assert dev[0] - dev[1] == pytest.approx(10e-12, rel=1e-3)
    assert dbc == pytest.approx(20 * np.log10(np.pi * F0 * 2 / N * 10e-12), abs=0.05)


def judged_settling(errors, c1_level):
    tref = 1 / FREF
    times = 1e-6 + np.arange(150) * tref
    start, t_on = times[50] - 0.3e-9, times[0]
    return settling(times, errors(times), start, PERIODS, t_on, TAU, c1_wave(times[0], times[-1] + tref, c1_level), GAIN)


def test_settling_passes_a_flat_record_and_fails_a_drifting_one():
    check = judged_settling(lambda t: 30e-12 + 0.5e-12 * np.sin(t * FREF), lambda t: V1 + 0 * t)
    assert check["ok"] and len(check["blocks"]) == 5 and len(check["before"]) == 2
    assert check["mean"] == pytest.approx(30e-12, abs=0.1e-12)
    assert check["rest"] == pytest.approx(0.0, abs=1e-15) and check["noise"] == pytest.approx(0.0, abs=1e-15)
    # the slow mode's tail: C1's node 1.6 mV from rest with tau; the PFD error's blocks stay within
    # 1 dB of their mean, but C1's drift times tau has about 8 ps still to move
    check = judged_settling(lambda t: 30e-12 + 0 * t, lambda t: V1 + 1.6e-3 * np.exp(-(t - 1e-6) / TAU))
    assert check["dev"] <= check["tol"] and check["rest"] > check["tol"] and not check["ok"]
    assert check["drift"] * TAU == pytest.approx(-1.6e-3 * np.exp(-2e-6 / TAU), rel=0.05)
    # a step of the PFD error within the record
    assert not judged_settling(lambda t: np.where(t < 3e-6, 30e-12, 40e-12), lambda t: V1 + 0 * t)["ok"]
    # errors missing from most of the record: no verdict of settled
    tref = 1 / FREF
    times = 1e-6 + np.arange(60) * tref
    assert not settling(times, np.full(60, 30e-12), times[50], PERIODS, times[0], TAU,
                        c1_wave(times[0], 5e-6, lambda t: V1 + 0 * t), GAIN)["ok"]


def test_settling_fails_where_its_own_noise_is_above_half_the_tolerance():
    # C1's node wandering as a random walk of 20 uV steps and no drift: what the estimator reads has a
    # noise of some ps at tau 6 us, above half the 3.6 ps tolerance, so no verdict of settled
    tref = 1 / FREF
    walk = np.r_[0, np.cumsum(np.random.default_rng(11).normal(0, 20e-6, 200))]
    check = judged_settling(lambda t: 30e-12 + 0 * t,
                            lambda t: V1 + np.interp(t, 1e-6 + np.arange(201) * tref, walk))
    assert check["noise"] > check["tol"] / 2 and not check["ok"]
    # no waveform of C1's node over the record: the check cannot run, and fails
    times = 1e-6 + np.arange(150) * tref
    check = settling(times, np.full(150, 30e-12), times[50], PERIODS, times[0], TAU, ([], []), GAIN)
    assert not check["ok"] and np.isnan(check["rest"])


# ---- the whole judgement on synthetic waveforms of the loop (tests/test_judge.py's), with CLK_ADC

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model.run as run  # noqa: E402
from model.spur import judge_spur  # noqa: E402
from test_judge import T_ON, T_REL, VDD, square, waves  # noqa: E402

AMP = 4e-12   # a sine timing error at fref on CLK_ADC: 20 log10(pi f0 AMP) = -45.98 dBc


def with_pin(wave, amp=AMP, drop=None, c1=lambda t: V1 + 0 * t):
    t = wave["time"]
    if c1 is not None:
        wave[C1_NODE] = c1(t)
    shift = amp * np.sin(2 * np.pi * FREF * t)
    wave["v(clk_adc)"] = square(t - shift, 1 / F0, 2.4e-9, 0.5 / F0)
    if drop is not None:   # the output pulse that rises near `drop` missing (its whole high phase)
        rise = 2.4e-9 + np.round((drop - 2.4e-9) * F0) / F0
        gone = (t > rise - 0.2e-9) & (t < rise + 0.5 / F0 + 0.2e-9)
        wave["v(clk_adc)"] = np.where(gone, 0.0, wave["v(clk_adc)"])
    return wave


def judged(wave, capsys, t_on=T_ON, periods=20):
    why = judge_spur(run, wave, VDD, N, periods, 0.8, slow_tau(100e6, 0.8, N), pfd_gain(100e6, 0.8, N), T_REL, t_on)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    return why, {k: float(v) for k, v in out.items()}


def test_settled_locked_loop_gives_the_pins_spur(capsys):
    why, out = judged(with_pin(waves(lambda t: 30e-12)), capsys)
    assert why == [] and out["settled"] == 1 and out["locked"] == 1
    assert out["spur_dbc"] == pytest.approx(20 * np.log10(np.pi * F0 * AMP), abs=0.1)
    assert out["spur_pred_dbc"] == pytest.approx(spur_budget(0.8, F0, 30e-12), abs=0.05)


def test_locked_from_a_realigned_start_needs_no_lock_with_realignment_off(capsys):
    # the deck starts with realignment on: the record is judged on its own, whatever came before it
    why, out = judged(with_pin(waves(lambda t: np.where(t > T_REL + 0.3e-6, 30e-12, 300e-12))), capsys)
    assert out["locked_off"] == 0 and out["locked"] == 1 and why == []


def test_unlocked_loop_gives_no_spur(capsys):
    why, out = judged(with_pin(waves(lambda t: 150e-12)), capsys)
    assert why and np.isnan(out["spur_dbc"])
    why, out = judged(with_pin(waves(lambda t: 10e-12)), capsys, t_on=None)
    assert why and np.isnan(out["spur_dbc"])


def test_settling_loop_gives_no_spur(capsys):
    # the slow mode's tail: the PFD error 60 ps toward 30 ps with a 5 us time constant, C1's node with it
    tail = lambda t: np.exp(-np.clip(t - T_ON, 0, None) / 5e-6)   # noqa: E731
    why, out = judged(with_pin(waves(lambda t: 30e-12 + 30e-12 * tail(t)), c1=lambda t: V1 + 30e-12 / GAIN * tail(t)),
                      capsys, periods=40)
    assert out["settled"] == 0 and np.isnan(out["spur_dbc"]) and np.isfinite(out["spur_measured_dbc"])
    assert out["settle_rest_ps"] > out["settle_tol_ps"]


def test_no_c1_waveform_gives_no_spur(capsys):
    why, out = judged(with_pin(waves(lambda t: 30e-12), c1=None), capsys)
    assert any("C1's node" in w for w in why) and out["settled"] == 0 and np.isnan(out["spur_dbc"])


def test_edge_pattern_is_printed_beside_the_spur(capsys):
    why, out = judged(with_pin(waves(lambda t: 30e-12)), capsys)
    dev = [out[f"edge_dev_ps_{j}"] for j in range(N)]
    # the sine at fref sampled at the N edges of a period
    assert np.ptp(dev) == pytest.approx(2 * AMP * 1e12, rel=0.1)
    assert out["edge_spur_dbc"] == pytest.approx(out["spur_dbc"], abs=0.1)


def test_missing_pin_edge_gives_no_spur(capsys):
    why, out = judged(with_pin(waves(lambda t: 30e-12), drop=1.75e-6), capsys)
    assert any("CLK_ADC" in w for w in why) and np.isnan(out["spur_dbc"])
