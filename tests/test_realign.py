"""Tests of the fit bench's realignment and lksense arithmetic (model/realign.py) and of the ramp's
use of them (model/fit.py: beta_law, lk_thresholds), on synthetic times."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import fit, realign  # noqa: E402

T = 2.5e-9            # ring period
BETA = 0.72
EN = 6e-12            # the injection-neutral error: a window at x = EN leaves a1 where it was
DRIFT = 3e-12         # a pull on a1 that the window adds whatever the error (its own kick)


def _window(start, x, beta=BETA, tf=T, shift=None):
    """a1's crossings 5 and 2 periods before an injected edge and 2 after, for a ring of period tf
    whose injected edge comes x after a1's own edge; the window moves a1 by shift (default
    -beta (x - EN), the realignment pulling a1 toward the injected edge's neutral point)."""
    own = start + 5 * tf                      # a1's own edge at the injected one
    s = -beta * (x - EN) if shift is None else shift
    s = -s                                    # a1 moves toward the injected edge: its phase shift
    return {"4": own - 5 * tf, "b": own - 2 * tf, "a": own + 2 * tf + s, "tj": own + x}


def _measured(xs=12e-12, shift_c=-4e-12, lag=80e-12, refd=300e-12, refi=25e-12):
    m, k0 = {}, 1e-6
    for k, x in (("s", xs), ("a", xs + 40e-12), ("b", xs - 40e-12), ("c", None)):
        w = _window(k0, 0.0 if x is None else x, shift=shift_c if x is None else None)
        m[f"rl_{k}4"], m[f"rl_{k}b"], m[f"rl_{k}a"], m[f"tj{k}"] = w["4"], w["b"], w["a"], w["tj"]
        k0 += 8 * T
    m["rl_a3b"] = m["rl_sb"] - lag                        # A3B this long before a1's own edge
    m["tks"] = m["tjs"] - 500e-12                         # the steady window's REF edge
    m["rl_refd"] = m["tks"] + 50e-12 + refd
    m["rl_refi"] = m["tjs"] + refi
    m.update(rl_vrr=0.90, rl_vr=0.89, rl_vrrmin=0.85, rl_vrre=0.9003)
    return m


def test_beta_is_the_shift_over_the_error_between_the_40ps_windows():
    r = realign.realign_figures(_measured())
    assert r["beta"] == pytest.approx(BETA, rel=1e-9)
    # s = -(-beta (x - EN)) as a phase shift: x_a - x_b = 80 ps
    assert r["x_p40_ps"] - r["x_m40_ps"] == pytest.approx(80.0, abs=1e-6)


def test_neutral_error_and_the_offset():
    m = _measured(xs=12e-12)
    r = realign.realign_figures(m)
    assert r["en_ps"] == pytest.approx(EN * 1e12, abs=1e-6)
    # offset_cross = (ji - REFD) - (a1 - A3B); offset = offset_cross - e_n
    cross = 1e12 * ((m["tjs"] - m["rl_refd"]) - (m["rl_sb"] - m["rl_a3b"]))
    assert r["offset_cross_ps"] == pytest.approx(cross, abs=1e-6)
    assert r["offset_ps"] == pytest.approx(cross - EN * 1e12, abs=1e-6)
    assert r["disturb_on_ps"] == pytest.approx(-BETA * EN * 1e12, abs=1e-6)


def test_the_withheld_window_gives_the_disturbance_and_delays():
    r = realign.realign_figures(_measured(shift_c=-4e-12))
    assert r["disturb_off_ps"] == pytest.approx(4.0, abs=1e-6)       # a1's phase moved on by 4 ps
    assert r["refi_lag_ps"] == pytest.approx(25.0, abs=1e-6)
    assert r["refd_delay_ps"] == pytest.approx(300.0, abs=1e-6)
    assert r["vrr_offset_mv"] == pytest.approx(10.0)
    assert r["vrr_droop_mv"] == pytest.approx(50.0)
    assert r["vrr_settle_mv"] == pytest.approx(0.3)


def test_a_free_period_that_differs_from_the_ring_moves_x_and_s_but_not_beta():
    # the free period is read from the three periods before the window (pending ring_free_period):
    # a longer one in every window changes x and s alike and leaves beta as it is
    m = _measured()
    for k in "sabc":
        m[f"rl_{k}4"] -= 3 * 1e-12          # the three periods read 1 ps longer each
    r = realign.realign_figures(m)
    assert r["beta"] == pytest.approx(BETA, rel=1e-9)
    assert r["x_ss_ps"] != pytest.approx(realign.realign_figures(_measured())["x_ss_ps"], abs=0.1)


def test_windows_with_one_error_leave_beta_undefined():
    m = _measured()
    m["tja"], m["rl_aa"] = m["rl_ab"] + 2 * (m["rl_ab"] - m["rl_a4"]) / 3 + (m["tjb"] - m["rl_bb"] - 2 * (m["rl_bb"] - m["rl_b4"]) / 3), m["rl_aa"]
    with pytest.raises(ValueError, match="beta undefined"):
        realign.realign_figures(m)


# ---- lksense's bound

def _search(bound_late, bound_early, rounds=realign.LK_ROUNDS):
    """The fit bench's search against a cell whose LK is high within (-bound_early, +bound_late)."""
    brackets = {"late": realign.LK_START, "early": realign.LK_START}
    bounds = {"late": bound_late, "early": bound_early}
    for k in range(rounds):
        for side in brackets:
            tries = realign.lk_next_tries(brackets[side], realign.LK_TRIES, ends=(k == 0))
            brackets[side] = realign.lk_bracket(tries, [e < bounds[side] for e in tries], brackets[side])
    return brackets


def test_the_search_brackets_each_side_within_a_picosecond():
    b = _search(151.3e-12, 128.7e-12)
    for side, bound in (("late", 151.3e-12), ("early", 128.7e-12)):
        lo, hi = b[side]
        assert lo < bound <= hi
        assert hi - lo == pytest.approx((realign.LK_START[1] - realign.LK_START[0]) / 8 ** 3, rel=1e-6)


def test_first_round_tries_the_ends():
    tries = realign.lk_next_tries((20e-12, 420e-12), 7, ends=True)
    assert tries[0] == pytest.approx(20e-12) and tries[-1] == pytest.approx(420e-12)
    assert len(tries) == 9 and np.allclose(np.diff(tries), 50e-12)
    assert len(realign.lk_next_tries((20e-12, 420e-12), 7)) == 7


def test_an_lk_that_is_not_monotonic_raises():
    with pytest.raises(ValueError, match="not monotonic"):
        realign.lk_bracket([50e-12, 100e-12, 150e-12], [True, False, True], (20e-12, 420e-12))


def test_a_bound_outside_the_search_raises():
    # LK still high at the far end: the bound lies beyond the search, not at its edge
    with pytest.raises(ValueError, match="outside its bracket"):
        realign.lk_bracket([20e-12, 420e-12], [True, True], (20e-12, 420e-12))
    with pytest.raises(ValueError, match="outside its bracket"):
        realign.lk_bracket([20e-12, 420e-12], [False, False], (20e-12, 420e-12))


def test_the_deck_alternates_the_sides_after_the_settling_periods():
    e = realign.lk_errors([1e-12, 2e-12], [3e-12, 4e-12])
    assert e == [0.0] * realign.LK_SETTLE + [1e-12, -3e-12, 2e-12, -4e-12]


# ---- the ramp's beta and lksense

def test_beta_law_passes_through_the_three_measured_points():
    betas = {-40.0: 0.70, 27.0: 0.74, 125.0: 0.81}
    b27, tb1, tb2 = fit.beta_law(betas)
    assert b27 == pytest.approx(0.74)
    for t, b in betas.items():
        dt = t - 27.0
        assert b27 * (1 + tb1 * dt + tb2 * dt * dt) == pytest.approx(b, rel=1e-12)


def test_beta_law_needs_the_three_temperatures():
    with pytest.raises(ValueError):
        fit.beta_law({27.0: 0.7, 125.0: 0.8})


def test_the_ramp_takes_each_sides_narrowest_bound():
    bounds = {-40.0: (120e-12, 100e-12), 27.0: (150e-12, 130e-12), 125.0: (200e-12, 90e-12)}
    assert fit.lk_thresholds(bounds, fit.TEMPS) == (120e-12, 90e-12)
    assert fit.lk_thresholds(bounds, (27.0,)) == (150e-12, 130e-12)


def test_each_temperature_prints_its_own_judged_lines(capsys):
    r = realign.realign_figures(_measured())
    r.update(band=14, f_mid=400e6, t0s=2.5e-9, tper=20e-9, tks=0.35e-6)
    b = {"late": (150e-12, 151e-12, 150.5e-12, 1e-12, 2e-12), "early": (130e-12, 131e-12, 130.5e-12, -1e-12, 2e-12),
         "skew": 247e-12}
    fit.print_realign({t: r for t in fit.TEMPS}, {t: b for t in fit.TEMPS})
    out = capsys.readouterr().out.splitlines()
    for name in ("beta", "offset_ps", "lk_bound_ps", "lk_bound_late_ps", "lk_bound_early_ps"):
        lines = [x for x in out if x.startswith(f"{name} = ")]
        assert len(lines) == 3
        assert [t for t in fit.TEMPS if any(f"({t:g} C" in x for x in lines)] == list(fit.TEMPS)
    assert [x for x in out if x.startswith("lk_bound_ps = ")][0].startswith("lk_bound_ps = 130.50 ")
