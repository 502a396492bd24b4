"""The spur bench: PUKAR's reference spur at the output pin, from the settled transistor loop
(`python3 model/run.py spur`; figure spur.spur_dbc, row `spur` of the locked limits).

At the corner that signoff sets, in one continuous transient of the whole core (ip/pukar_core.spice,
the loop bench's deck LOOP_DECK and its Pipe) of at most T_BUDGET (2.8 us, the Budget of the issue on
the step agreement and the spur), started at the point where the realigned loop rests, so that the
record needs no acquisition before it and does not restart the realignment-on slow mode (the design
review, D12), with the drift of its first pass printed for information:

  blocks         measured in this command at the corner's process, supply and temperature, with the
                 fit bench's decks (model/fit.py, Bench): the ring alone (Bench.ring_at: rlg_core from
                 the bias cell, the core's pin loads, the band whose curve holds N fref nearest VC_MID,
                 its five-point curve f(VCTRL) and Kvco; 3.2 CPU-minutes at ss_hot), the pump (pfd and
                 cp at GEAR low, VCTRL at VC_MID: Icp and the FB offset of zero charge, with the
                 delays REFD to UP and FB to DN), the divider's retime delay at N, and the filter's R1
                 and C1 (.ac). The pump, divider and filter decks take seconds.
  settled point  with realignment on the loop rests where the pump's mean charge a period is zero:
                 the PFD error at the pump's zero-charge point, which puts A3B after REFD by
                     delta = t_zero - t_retime
                 (t_zero the FB offset of zero charge, t_retime A3B to DIVRT). The window then moves
                 a1 every reference period by
                     s = beta (r - delta)
                 (positive: later), r the replica offset (the injected edge's neutral point against
                 a1's own edge when A3B and REFD coincide) and beta the share of an error that one window
                 removes, both the ring bench's figures at the corner's temperature on the extracted
                 rlg_core (R_RING, BETA_RING below: that bench's realignment run, REF running for
                 1 us on rlg_core, is not repeated here). At rest the ring's own drift over a
                 reference period cancels that move, N / f_s - T + s = 0, so its free-running
                 frequency is
                     f_s = N fref / (1 - s fref),
                 and VCTRL_s is where the band's measured curve reaches f_s / k (a quadratic through
                 its five points, model/fit.py's curve_gain), with the gain Kvco there; k is the ring's
                 frequency in the core over the ring alone's at the same VCTRL. The pump's offset is
                 measured at VC_MID, not at VCTRL_s.
                 From the blocks alone (k = 1, r the ring bench's) the point misses the core's rest by
                 far (docs/notes/spur-bench.md, attempt 3: at ss_hot the ring in the core ran 0.14 %
                 slower than alone, and the replica offset in the core read +27.3 ps against the ring
                 bench's -58.3 ps; the record began 100 ps of PFD error from rest). Where IN_CORE holds
                 the corner, k and r are those that the core itself showed in this bench's named run
                 (its record's mean VCTRL, PFD error and pull at a1: k = f_core / f_alone with
                 f_core = N fref / (1 - s fref), and r = s / beta + delta_m, delta_m the A3B after
                 REFD of the record's mean PFD error); the point from the blocks alone is printed
                 beside it (vctrl_blocks_v). IN_CORE's dv then moves the preset to the rest of C1's
                 node that named runs' records show (the calibration from records). None of it enters the
                 judgement: a point off the rest gives a record that does not settle, and the row fails.
  start          the operating point with the ring held by RST, PRESET low, VCTRL and the filter's C1
                 node at VCTRL_s by .ic (the operating point only: no source holds them once the
                 transient starts), the divider at its rest state (the loop bench's divider_rest); RST
                 released; ALIGN for two reference periods on the controller's clock (phalign stops the
                 ring at its end of count and restarts it from the reference), then, from the aligned
                 restart, the pump on and GEAR low, and realignment on: RLG_EN high at CLKR's next
                 falling edge, as the controller launches it (review F16). No realignment-off
                 acquisition: the row is the locked loop's spur, which is the realigned loop at rest;
                 a lock with realignment off (the loop bench's `locked_off`, shown at every corner by
                 the loop bench) ends at N fref with the PFD error at the geared pump's balance, a
                 point the realigned loop leaves again along its slow mode (tau about 5 us), which is
                 what kept the record of the earlier deck from settling (docs/notes/spur-bench.md).
  first pass     a first pass with realignment on, to CAL_SETTLE periods before the record: the
                 per-period means of C1's node over it, less the CAL_SKIP periods after RLG_EN (the
                 realignment's fast mode), give its drift b and b's standard error (`drift`, below); the
                 slow mode's tail x_rest + A exp(-t/tau) rests at x_rest = x_end + b tau (x_end the
                 fitted line at the pass's end). Printed for information only: it moves nothing.
                 Attempt 5 (docs/notes/spur-bench.md) tied C1's node there with a switch of the bench's
                 own, and the records moved away from rest: the first 0.7 us rest about 0.7 mV higher
                 than the record does at ss_hot.
  record         the transient runs on to T_BUDGET; the last RECORD reference periods are recorded,
                 at least MIN_ON periods after RLG_EN rose. The loop bench's judgement (judge_loop,
                 without its realignment-off condition) over them gives locked (exactly one window a
                 period, |PFD error| <= 100 ps, the ring at N fref within 0.1 %), the PFD error and the
                 ring's pre-realignment error at a1.
  settling       the mean PFD error over successive 20-period blocks: those of the record, and the
                 whole ones between RLG_EN and the record (for information); and the slow mode where
                 it lives, in C1's node, its state. The record is settled when (1) each of its blocks
                 lies within tol of the record's mean PFD error, (2) what the slow mode still has to
                 move, |b| tau T Kvco / (f0 beta) (b the least-squares slope of C1's per-period means
                 over the record; a volt of C1's node moves the realigned loop's rest by T Kvco /
                 (f0 beta) of PFD error, pfd_gain), is at most tol (settle_rest_ps), and (3) the
                 estimator's own noise, b's standard error times the same tau T Kvco / (f0 beta)
                 (settle_noise_ps), is at most tol / 2: a record on which the estimator cannot resolve
                 its tolerance is not settled. b's standard error takes C1's per-period means as a
                 random walk about their trend (C1 integrates the pump's charge a period, which the
                 PFD error's own scatter sets; `drift`). tau from the linear model (slow_tau) at the
                 measured Kvco, Icp, R1 and C1 and BETA_RING's beta; tol = max(SETTLE_ABS, SETTLE_REL
                 |mean|), about 1 dB of a spur set by the mean error (the architecture's dt). The slow
                 mode is the design review's D12: with realignment on the loop settles with tau of
                 about 5 us, so an error left at the start moves the mean PFD error through the
                 record; (1) alone passes a tail that (2) catches. The PFD error's own slope over the
                 record (settle_pfd_slope_ps_us) is printed for information only: its scatter of
                 several ps a period gives it a noise above the tolerance (docs/notes/spur-bench.md).
                 For information, the record's mean less the pump's zero-charge point
                 (settle_gap_ps).
  spur           the rising edges of CLK_ADC (the output pin, after the corrector and the output
                 buffer) in the record: exactly RECORD x N of them, each interval within 20 % of the
                 mean period, else the edge train is broken. Their times less a fitted straight line
                 (the mean period 1/f0) are the periodic timing error e_k. Its component at h fref,
                 c_h = (2/K) sum_k e_k exp(-j 2 pi h fref t_k) over the K edges (whole reference
                 periods: an exact DFT bin), is a timing error of amplitude |c_h|, that is a phase
                 modulation of amplitude phi = 2 pi f0 |c_h| on the carrier f0 = N fref; for a small
                 phi each sideband at +-h fref lies J1(phi)/J0(phi) ~ phi/2 below the carrier:
                     spur_dbc = 20 log10(pi f0 |c_1|)      (h = 1; h = 2..4 printed for information).
                 A sawtooth phase error of peak-to-peak beta dt (a realigned ring whose edge is pulled
                 by beta dt every period) gives |c_1| = beta dt / pi, so this is the architecture's
                 20 log10(beta f0 dt).
  per-edge       each of the N CLK_ADC rising edges of a reference period, its mean deviation from the
                 record's uniform grid (edge_dev_ps_0 .. edge_dev_ps_{N-1}), and the spur that pattern
                 predicts, its fundamental 20 log10(pi f0 |p_1|) (edge_spur_dbc), printed beside
                 spur_dbc: the same line read from the folded pattern.
  prediction     spur_pred_dbc = 20 log10(beta f0 |dt|), dt the mean PFD error over the record (the
                 PFD's lock offset, the architecture's dt of "spur and offsets"); spur_pred_a1_dbc
                 the same from the ring's pre-realignment error at a1 as the loop bench prints it
                 (its own a1 edge, extrapolated, against REFI, the injected edge's logic copy, whose
                 tap delay it carries); spur_pull_dbc = 20 log10(f0 |pull|) from the pull itself, the
                 a1 edge's mean move at a window (a1_shift_ps: beta dt as it happens, no beta taken);
                 spur_pull_pred_dbc = 20 log10(f0 |s|) from the settled point's s.

It prints, as `name = number`: the blocks and the settled point, the start's times, the second
calibration, the settling blocks and the test (with the estimator's own noise beside its tolerance),
the loop bench's figures over the record, the spur and its harmonics at CLK_ADC with the per-edge
pattern (and at the ring's tap A1, for information), the prediction, and the CPU minutes (ngspice's,
and the bench's own Python). spur_dbc is nan, and the bench exits non-zero, when the record is not
locked, is not shown settled (including a record whose estimator's noise is above half its tolerance,
or one without C1's waveform), or an edge of CLK_ADC is missing: the row fails.

While designing, PUKAR_SPUR_PERIODS=20 (say) records fewer periods and ends the transient as much
earlier; the sign-off runs 100.
"""

import os
import resource
import sys

import numpy as np

FREF = 50e6

T_BUDGET = 2.8e-6       # whole-core transient of the spur deck (the issue on the step and the spur, Budget)
RECORD = 100            # reference periods recorded (the PUKAR architecture, Loop; D12)
MIN_ON = 5              # periods at least between RLG_EN rising and the record
BLOCK = 20              # periods a settling block
SETTLE_ABS = 2e-12      # settling test: every block of the record within this of the record's mean,
SETTLE_REL = 0.12       # or within this share of |mean| if larger (20 log10(1.12) = 1 dB of spur)
DRIFT_LAGS = 5          # lags of the C1 node's per-period steps in their long-run variance (their
                        # autocorrelation is gone by about 4 periods: CI run of 583e4f4, ss_hot)
CAL_SKIP = 8            # the second calibration: periods after RLG_EN left out of its drift (the
                        # realignment's fast mode)
CAL_SETTLE = 5          # periods between the second calibration and the record
HARMONICS = 4
EDGE_SLACK = 0.2        # an interval of CLK_ADC beyond 20 % of the mean period: a missing or extra edge
PIECE = 0.25e-6         # the transient after RLG_EN runs in pieces of this length
PIPE_MINUTES = 105      # the transient's time-out, inside the bench's 110 and CI's own 120 minutes (the
                        # design review, F19): over twice the bench's longest run (41.4 wall minutes for
                        # 2.3 us, CI run of 583e4f4, which 2.8 us scale to about 50)
C1_NODE = "v(xcore.xlpf.vc1)"   # the filter's C1 node: the slow mode's state

# beta, the share of an a1 error that one window removes: the ring bench's figure (row realign_beta,
# REF running at 50 MHz, the bias cell's IB) at each corner's own temperature, on the extracted
# rlg_core (signoff sim of the ring bench at its 15 points, 2026-12-22, commit 5afa619: the replica's
# r1 load and CLKR, A3B and REFD at 17.7 fF): used for the settled point, slow_tau and the
# prediction, never for spur_dbc.
BETA_RING = {"tt": 0.773, "ss_hot": 0.646, "ff_cold": 0.846, "sf": 0.771, "fs": 0.769}

# r, the replica offset: the ring bench's offset_ps (row replica_offset) from the same runs, at each
# corner's own temperature (docs/notes/rlg_core-extracted-offset.md, its table): the injected edge's
# neutral point against a1's own edge when A3B and REFD coincide; negative: a1 later than the replica
# and the injector expect. Used for the settled point only, never for spur_dbc.
R_RING = {"tt": 11.26e-12, "ss_hot": -33.08e-12, "ff_cold": -23.33e-12, "sf": 19.44e-12, "fs": 4.35e-12}

# k and r as the core showed them (the module's docstring, settled point): the spur bench's run at
# ss_hot of 2026-12-21 with the preset from the blocks alone (docs/notes/spur-bench.md, attempt 3:
# record 0.3-0.7 us, mean VCTRL 0.61510 V, where the ring alone runs at 399.316 MHz; pull at a1
# -62.51 ps a period, so the ring in the core ran at 398.754 MHz; mean PFD error 119.35 ps against the
# pump's zero-charge point 19.79 ps, so A3B after REFD by 122.84 ps; beta 0.654). Used for the preset
# only, never for spur_dbc. That run's rlg_core had neither the replica's r1 load nor CLKR (R_RING's
# ss_hot figure was -58.3 ps then): not measured again since.
#
# dv, the calibration from records (docs/notes/spur-bench.md, attempt 5): where C1's node rests in the
# core at ss_hot, less the point from k and r (0.62941 V). Four records on this deck's design, each a
# pair of C1's mean and drift over it (the clean-clone CI run of 583e4f4, 0.3-2.3 us: 0.62887 V, -0.555
# mV/us; attempt 5's run A, its first pass: 0.62535 V, +0.456 mV/us, and its record: 0.62772 V, -0.227
# mV/us; its run B's record: 0.62749 V, -0.126 mV/us), lie on one line, drift = (x_rest - x) / tau,
# with x_rest = 0.62696 V and tau = 3.49 us (each within 0.025 mV/us of it), so dv = -2.45 mV. Used
# for the preset only, never for spur_dbc.
# Attempt 5's run D, preset so, recorded 0.80-2.80 us with C1 drifting +0.057 mV/us (se 0.041).
IN_CORE = {"ss_hot": {"k": 0.998593, "r": 27.26e-12, "dv": -2.45e-3}}


# ---------------------------------------------------------------- arithmetic (tests/test_spur.py)

class EdgeError(ValueError):
    """The edge train in the record is broken: a missing or extra edge."""


def record_edges(edges, start, periods, n, fref=FREF):
    """The rising edges in [start, start + periods/fref): exactly periods x n of them, every interval
    within EDGE_SLACK of the mean period. Raises EdgeError otherwise (a missing or extra edge)."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < start + periods / fref)]
    if inside.size != periods * n:
        raise EdgeError(f"{inside.size} rising edges in {periods} reference periods, not {periods * n}")
    gaps = np.diff(inside)
    mean = (inside[-1] - inside[0]) / (inside.size - 1)
    if np.any(np.abs(gaps / mean - 1) > EDGE_SLACK):
        worst = gaps[np.argmax(np.abs(gaps / mean - 1))]
        raise EdgeError(f"an interval of {worst * 1e12:.1f} ps against a mean period of {mean * 1e12:.1f} ps")
    return inside


def timing_error(edges):
    """The edges' times less a fitted straight line: (error e_k, mean period)."""
    k = np.arange(len(edges), dtype=float)
    slope, cept = np.polyfit(k, edges, 1)
    return edges - (cept + slope * k), slope


def spur_lines(edges, fref=FREF, harmonics=HARMONICS):
    """(f0, {h: (|c_h| in s, sideband level in dBc)}) of an edge train spanning whole reference
    periods: c_h = (2/K) sum e_k exp(-j 2 pi h fref t_k), level = 20 log10(pi f0 |c_h|)."""
    edges = np.asarray(edges, dtype=float)
    error, period = timing_error(edges)
    f0 = 1.0 / period
    lines = {}
    for h in range(1, harmonics + 1):
        c = 2.0 / edges.size * np.sum(error * np.exp(-2j * np.pi * h * fref * edges))
        lines[h] = (abs(c), 20.0 * np.log10(max(np.pi * f0 * abs(c), 1e-30)))
    return f0, lines


def settled_frequency(n, beta, r, delta, fref=FREF):
    """(f_s, s) of the realigned loop at rest: s = beta (r - delta), the window's move of a1 each
    reference period (positive: later), with delta the A3B-after-REFD at which the pump's charge is
    zero and r the replica offset; the ring's own drift cancels it, N / f_s - T + s = 0, so
    f_s = N fref / (1 - s fref)."""
    s = beta * (r - delta)
    return n * fref / (1.0 - s * fref), s


def slow_tau(kvco, beta, n, icp=30e-6, r1=18e3, c1=31e-12, fref=FREF):
    """Time constant of the realignment-on loop's slow mode (the PUKAR architecture, Model): below
    fref, H_beta ~ sT (1/beta - 1/2), so G ~ K (R1 + 1/(s C1)) with K = T (1/beta - 1/2) Icp Kvco / N,
    and 1 + G = 0 at s = -K / (C1 (1 + K R1))."""
    k = (1.0 / beta - 0.5) * icp * kvco / (n * fref)
    return c1 * (1.0 + k * r1) / k


def period_means(t, v, edges):
    """The mean of v(t) (a waveform at ngspice's own time points) over each interval between
    successive times in `edges` (trapezoidal: exact for v linear between points)."""
    t, v, edges = (np.asarray(x, dtype=float) for x in (t, v, edges))
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    at = np.interp(edges, t, area)
    return np.diff(at) / np.diff(edges)


def drift(means, tref=1.0 / FREF, lags=DRIFT_LAGS):
    """The drift of a node from its per-period means x_k (one a reference period tref): (b, se), b the
    least-squares slope (V/s) and se its standard error. The C1 node integrates the pump's charge, so
    about its trend the means wander as a random walk, x_k = a + b k tref + sum_{j<k} u_j: the slope
    then errs by sum_j u_j C_j with C_j = sum_{k>j} c_k (c_k the least-squares weights of the x_k), so
    se^2 = lrv sum_j C_j^2, lrv the long-run variance of the steps u_j less their mean (Bartlett,
    `lags` lags, scaled by the steps' count over what the mean and the lags leave of it: without
    that scale it reads about 5 % low on white steps). The steps' scatter here is the pump's charge a period, which the PFD error's own
    scatter sets; a settled loop pulls C1 back only with tau (several us), so over a record of a few us
    the random walk is the larger of the two (this se is not smaller than the truth on that account).
    Needs at least 2 lags + 4 means; nan otherwise."""
    x = np.asarray(means, dtype=float)
    n = x.size
    if n < 2 * lags + 4 or not np.all(np.isfinite(x)):
        return float("nan"), float("nan")
    tk = np.arange(n) * tref
    dt = tk - tk.mean()
    c = dt / np.sum(dt * dt)
    b = float(np.sum(c * x))
    big = np.cumsum(c[::-1])[::-1][1:]           # C_j, j = 0 .. n-2
    u = np.diff(x)
    u = u - u.mean()
    gamma = [np.sum(u[:u.size - lag] * u[lag:]) / u.size for lag in range(lags + 1)]
    lrv = gamma[0] + 2 * sum((1 - lag / (lags + 1)) * gamma[lag] for lag in range(1, lags + 1))
    lrv *= u.size / (u.size - 2 * lags - 1)     # the degrees of freedom that the mean and the lags take
    return b, float(np.sqrt(max(lrv, 0.0) * np.sum(big * big)))


def pfd_gain(kvco, beta, n, fref=FREF):
    """Seconds of PFD error a volt of C1's node moves the realigned loop's rest: a VCTRL dv off makes
    the ring drift T Kvco dv / f0 over a reference period (f0 = N fref), which the window leaves at
    1/beta of it: T Kvco / (f0 beta) (the issue on the step and the spur, part 2)."""
    return kvco / (fref * n * fref * beta)


def calibrated(means, tau, tref=1.0 / FREF, lags=DRIFT_LAGS):
    """The second calibration: from the per-period means of C1's node over a first pass (the last
    one ends at the pass's end), where the slow mode rests, x_end + b tau (x_end the fitted line at the
    pass's end, b its slope: the tail of x_rest + A exp(-t/tau) has x_rest = x + tau dx/dt). Returns
    (x_rest, x_end, b, se)."""
    b, se = drift(means, tref, lags)
    x = np.asarray(means, dtype=float)
    x_end = float(np.mean(x) + b * tref * (x.size - 1) / 2 + b * tref / 2) if np.isfinite(b) else float("nan")
    return x_end + b * tau, x_end, b, se


def edge_pattern(edges, n):
    """The per-edge pattern of an edge train spanning whole reference periods: each of the n edges of
    a period, its mean deviation from the train's uniform grid (the fitted line) over the periods
    (s); and the spur that pattern predicts, 20 log10(pi f0 |p_1|) with p_1 = (2/n) sum_j dev_j
    exp(-j 2 pi j / n) its fundamental (dBc). The same line as spur_lines' c_1, read from the folded
    pattern."""
    err, period = timing_error(np.asarray(edges, dtype=float))
    dev = err[:(err.size // n) * n].reshape(-1, n).mean(axis=0)
    p1 = 2.0 / n * np.sum(dev * np.exp(-2j * np.pi * np.arange(n) / n))
    return dev, 20.0 * np.log10(max(np.pi / period * abs(p1), 1e-30))


def settling(times, errors, start, periods, t_on, tau, c1, gain, block=BLOCK):
    """The settling check. Blocks of the mean PFD error, `block` periods each: those of the record
    [start, start + periods T) and the whole ones between t_on and start (for information). c1 = (t,
    v) is the waveform of C1's node (the slow mode's state) and gain the seconds of PFD error a volt of
    it moves the rest (pfd_gain). The record is settled when (1) every record block lies within tol of
    the record's mean, (2) what the slow mode still has to move, |b| tau gain (b the drift of C1's
    per-period means over the record, `drift`), is at most tol, and (3) the estimator's own noise, se
    tau gain, is at most tol / 2: a record on which the estimator cannot resolve tol is not settled.
    tol = max(SETTLE_ABS, SETTLE_REL |mean|), about 1 dB of a spur set by the mean error. The PFD
    error's own slope over the record is returned for information. Returns a dict: blocks, before,
    mean, dev (largest block deviation), slope (the PFD error's, s/s), drift (V/s), drift_se, rest and
    noise (s of PFD error), tol, ok."""
    tref = 1.0 / FREF
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)

    def within(a, b):
        return (times >= a - tref / 2) & (times < b - tref / 2)

    def mean_in(a, b):
        sel = errors[within(a, b)]
        return float(np.mean(sel)) if sel.size else float("nan")

    rec = [mean_in(start + k * block * tref, start + (k + 1) * block * tref) for k in range(periods // block)]
    before, b = [], start
    while b - block * tref >= t_on:
        before.insert(0, mean_in(b - block * tref, b))
        b -= block * tref
    sel = within(start, start + periods * tref)
    nan = float("nan")
    mean = float(np.mean(errors[sel])) if np.any(sel) else nan
    slope = float(np.polyfit(times[sel], errors[sel], 1)[0]) if np.count_nonzero(sel) >= periods // 2 else nan
    dev = max((abs(x - mean) for x in rec), default=nan)
    tol = max(SETTLE_ABS, SETTLE_REL * abs(mean)) if np.isfinite(mean) else nan
    t1, v1 = (np.asarray(x, dtype=float) for x in c1)
    grid = start + np.arange(periods + 1) * tref
    if t1.size > 1 and t1[0] <= grid[0] and t1[-1] >= grid[-1] - tref * 1e-3:
        v_drift, v_se = drift(period_means(t1, v1, np.minimum(grid, t1[-1])), tref)
    else:
        v_drift, v_se = nan, nan
    rest, noise = abs(v_drift) * tau * gain, v_se * tau * gain
    ok = (bool(rec) and bool(np.all(np.isfinite(rec))) and bool(np.isfinite(rest) and np.isfinite(noise))
          and dev <= tol and rest <= tol and noise <= tol / 2)
    return {"blocks": rec, "before": before, "mean": mean, "dev": dev, "slope": slope, "drift": v_drift,
            "drift_se": v_se, "rest": rest, "noise": noise, "tol": tol, "ok": ok}


# ---------------------------------------------------------------- the bench

def cpu_minutes():
    """CPU minutes so far: (ngspice and the other child processes, this process)."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (kids.ru_utime + kids.ru_stime) / 60, (own.ru_utime + own.ru_stime) / 60


def settled_point(corner, n, temp, failure):
    """The blocks measured at the corner and the point where the realigned loop rests (the module's
    docstring): a dict of band, v_ring (the ring alone at N fref), kvco_ring, icp, t_zero, t_up, t_dn,
    t_retime, delta, pfd_zero (the PFD error, DN less UP, at zero charge), r1, c1, beta, r, k, s, f_s
    (the core's), v_set and kvco (at v_set), and from the blocks alone r_ring, s_blocks, v_blocks."""
    from model.fit import CURVE, Bench, curve_gain
    bench = Bench(corner, failure)
    try:
        used = bench.ring_at(temp, ns=(n,))[n]
    except ValueError as error:
        raise failure(f"settled point: the ring: {error}") from None
    if isinstance(used, str):
        raise failure(f"settled point: the ring: {used}")
    band, v_ring, kvco_ring = used
    ring_cpu = cpu_minutes()[0]
    try:
        pump = bench.pump(temp)
        t_retime = bench.divider(temp, n)
        lpf = bench.filter(temp)
    except ValueError as error:
        raise failure(f"settled point: {error}") from None
    beta = BETA_RING[corner.name]
    delta = pump["offset"] - t_retime
    curve = {share * corner.vdd: bench.ring[temp][(band, share)]["f"] for share in CURVE}
    # from the blocks alone, and with the core's own k and r where IN_CORE holds the corner
    f_b, s_b = settled_frequency(n, beta, R_RING[corner.name], delta)
    cal = IN_CORE.get(corner.name, {"k": 1.0, "r": R_RING[corner.name], "dv": 0.0})
    k, r, dv = cal["k"], cal["r"], cal["dv"]
    f_s, s = settled_frequency(n, beta, r, delta)
    try:
        v_blocks, _ = curve_gain(curve, f_b)
        v_kr, kvco = curve_gain(curve, f_s / k)      # Kvco at k and r's point: dv moves it by < 0.1 %
        v_set = v_kr + dv
    except ValueError as error:
        raise failure(f"settled point: band {band}: {error}") from None
    return {"band": band, "v_ring": v_ring, "kvco_ring": kvco_ring, "ring_cpu": ring_cpu,
            "icp": pump["icp"], "t_zero": pump["offset"], "t_up": pump["t_up"], "t_dn": pump["t_dn"],
            "t_retime": t_retime, "delta": delta, "pfd_zero": pump["offset"] + pump["t_dn"] - pump["t_up"],
            "r1": lpf["r1"], "c1": lpf["c1"], "beta": beta, "r": r, "s": s, "f_s": f_s,
            "v_set": v_set, "v_kr": v_kr, "dv": dv, "kvco": kvco, "k": k, "r_ring": R_RING[corner.name], "s_blocks": s_b,
            "v_blocks": v_blocks, "in_core": int(corner.name in IN_CORE)}


def spur(corner, n, run, periods=RECORD):
    """The bench at one corner. run is the loop bench's module (model/run.py as it runs): its deck,
    Pipe, start-up constants and judgements are used as they are."""
    BenchError = run.BenchError
    crossings = run.crossings
    vdd, tref = corner.vdd, 1.0 / FREF
    temp = float(os.environ.get("SIGNOFF_TEMP") or run.known()[1][corner.name]["temp"])
    t_end = T_BUDGET - (RECORD - periods) * tref
    pt = settled_point(corner, n, temp, BenchError)
    v_set = pt["v_set"]
    tau = slow_tau(pt["kvco"], pt["beta"], n, icp=pt["icp"], r1=pt["r1"], c1=pt["c1"])
    gain = pfd_gain(pt["kvco"], pt["beta"], n)
    print(f"n = {n}")
    print(f"band = {pt['band']}")
    print(f"vctrl_ring_v = {pt['v_ring']:.5f}")
    print(f"kvco_ring_mhz_v = {pt['kvco_ring'] / 1e6:.3f}")
    print(f"ring_cpu_min = {pt['ring_cpu']:.2f}")
    print(f"icp_ua = {pt['icp'] * 1e6:.3f}")
    print(f"pump_zero_fb_ps = {pt['t_zero'] * 1e12:.2f}")
    print(f"t_retime_ps = {pt['t_retime'] * 1e12:.2f}")
    print(f"pump_offset_ps = {pt['delta'] * 1e12:.2f}")
    print(f"pfd_zero_ps = {pt['pfd_zero'] * 1e12:.2f}")
    print(f"r1_kohm = {pt['r1'] / 1e3:.4f}")
    print(f"c1_pf = {pt['c1'] * 1e12:.4f}")
    print(f"beta_ring = {pt['beta']:.3f}")
    print(f"replica_offset_ring_ps = {pt['r_ring'] * 1e12:.2f}")
    print(f"pull_blocks_ps = {pt['s_blocks'] * 1e12:.3f}")
    print(f"vctrl_blocks_v = {pt['v_blocks']:.5f}")
    print(f"in_core = {pt['in_core']}")
    print(f"ring_core_ratio = {pt['k']:.6f}")
    print(f"replica_offset_ps = {pt['r'] * 1e12:.2f}")
    print(f"pull_pred_ps = {pt['s'] * 1e12:.3f}")
    print(f"f_settled_mhz = {pt['f_s'] / 1e6:.4f}")
    print(f"vctrl_kr_v = {pt['v_kr']:.5f}")
    print(f"preset_dv_mv = {pt['dv'] * 1e3:.3f}")
    print(f"vctrl_preset_v = {v_set:.5f}")
    print(f"kvco_mhz_v = {pt['kvco'] / 1e6:.3f}")
    print(f"c1_gain_ps_mv = {gain * 1e12 * 1e-3:.4f}")
    print(f"blocks_cpu_min = {cpu_minutes()[0]:.2f}")

    nsel = n - 7
    nsel1, nsel0 = ((nsel >> 1) & 1) * vdd, (nsel & 1) * vdd
    body = run.LOOP_DECK.format(root=run.ROOT, vdd=vdd, t_ref0=f"{run.T_REF0 - 50e-12:.4e}",
                            t_half=f"{tref / 2 - 100e-12:.4e}", tref=f"{tref:.4e}", nsel1=nsel1, nsel0=nsel0,
                            **run.band_levels(pt["band"], vdd, prefix="b"))
    body += run.divider_rest(corner, vdd, nsel1, nsel0)
    # VCTRL and the filter's C1 node at the settled point for the operating point (PRESET low, pump off:
    # nothing else drives them once the transient starts)
    body += f".ic v(xcore.vctrl)={v_set:.5f} v(xcore.xlpf.vc1)={v_set:.5f}\n"
    pipe = run.Pipe(corner, "spur", body, run.LOOP_SAVES + ["v(clk_adc)", C1_NODE], t_end, "10p", "50p",
                    minutes=PIPE_MINUTES)
    try:
        pipe.alter(vpre=0)
        # 1. RST released once the bias has settled
        pipe.run_to(run.T_RST)
        pipe.alter(vrst=0)
        # 2. ALIGN for two periods from the controller's next clock edge (CLKR rising)
        wave = pipe.run_to(run.T_RST + tref)
        clkr = crossings(wave["time"], wave["v(clkr)"], vdd / 2)
        if clkr.size < 1:
            raise BenchError(f"start: no CLKR edge by {pipe.now * 1e9:.0f} ns; the reference buffer does not run")
        clock = clkr[-1] + tref            # the controller's clock edges: clock + j tref
        pipe.run_to(clock + run.T_CLK_Q)
        t_align = pipe.now
        pipe.alter(valign=vdd)
        pipe.run_to(clock + run.ALIGN_PERIODS * tref + run.T_CLK_Q)
        # 3. from the aligned restart, realignment on: the pump on and GEAR low at the release (a
        #    rising edge), RLG_EN high T_CLK_Q after CLKR's next falling edge, as the controller
        #    launches it (rtl/pukar_ctrl.sv; the design review, F16): the release's own window opens
        #    without realignment, the next one with it
        t_rel = pipe.now
        pipe.alter(valign=0, vcpen=vdd, vgear=0)
        falls = crossings(wave["time"], wave["v(clkr)"], vdd / 2, rising=False)
        if falls.size < 1:
            raise BenchError(f"start: no falling CLKR edge by {run.T_RST * 1e9 + tref * 1e9:.0f} ns")
        t_fall = falls[-1] + np.ceil((t_rel - run.T_CLK_Q - falls[-1]) / tref) * tref
        pipe.run_to(t_fall + run.T_CLK_Q)
        t_on = pipe.now
        pipe.alter(vrlg=vdd)
        if t_end - periods * tref < t_on + MIN_ON * tref:
            raise BenchError(f"the record ({periods} periods to {t_end * 1e6:.3f} us) would begin less than "
                             f"{MIN_ON} periods after RLG_EN rose at {t_on * 1e6:.3f} us")
        # 4. the first pass, for information: from the drift of C1's per-period means after the fast
        #    mode to CAL_SETTLE periods before the record, where the slow mode would rest (calibrated)
        t_cal = t_end - periods * tref - CAL_SETTLE * tref
        n_cal = int(np.floor((t_cal - t_on) / tref)) - CAL_SKIP
        if n_cal < 2 * DRIFT_LAGS + 4:
            raise BenchError(f"the second calibration would have {n_cal} periods of drift, not {2 * DRIFT_LAGS + 4}")
        while pipe.now < t_cal - PIECE - 1e-12:
            pipe.run_to(pipe.now + PIECE, read=["v(rlg_en)"])
        first = pipe.run_to(t_cal, read=[C1_NODE])
        t_cal = pipe.now
        grid = t_cal - np.arange(n_cal, -1, -1) * tref
        x_rest, x_end, b_cal, se_cal = calibrated(period_means(first["time"], first[C1_NODE], grid), tau)
        if not np.isfinite(x_rest):
            raise BenchError("the second calibration: no drift of C1's node")
        # 5. on to the end of the budget in pieces of PIECE (each piece's file shows the run's progress):
        #    the record is its last `periods` periods
        while pipe.now < t_end - 1e-12:
            t_next = min(pipe.now + PIECE, t_end)
            # only the last piece's waveforms are judged: the others write one vector, not every saved one
            wave = pipe.run_to(t_next, read=None if t_next >= t_end - 1e-12 else ["v(rlg_en)"])
    finally:
        pipe.close()
    print(f"ngspice_cpu_min = {cpu_minutes()[0]:.2f}")
    print(f"t_align_us = {t_align * 1e6:.4f}")
    print(f"cal_t_us = {t_cal * 1e6:.4f}")
    print(f"cal_periods = {n_cal}")
    print(f"cal_c1_end_v = {x_end:.6f}")
    print(f"cal_drift_mv_us = {b_cal * 1e-3:.5f}")
    print(f"cal_drift_se_mv_us = {se_cal * 1e-3:.5f}")
    print(f"cal_c1_rest_v = {x_rest:.6f}")
    print(f"cal_move_mv = {(x_rest - x_end) * 1e3:.4f}")
    print(f"cal_noise_mv = {se_cal * tau * 1e3:.4f}")
    why = judge_spur(run, wave, vdd, n, periods, pt["beta"], tau, gain, t_rel, t_on, pt["pfd_zero"], pt["s"],
                     corner.dir / "spur.png", f"PUKAR spur bench, {corner.name}, N = {n}, band {pt['band']}")
    kids, own = cpu_minutes()
    print(f"bench_cpu_min = {kids + own:.2f}")
    if why:
        raise BenchError("spur not judged: " + "; ".join(why))


def judge_spur(run, wave, vdd, n, periods, beta, tau, gain, t_rel, t_on, pfd_zero=None, pull_pred=None,
               plot=None, title=""):
    """Print the spur bench's figures from its waveform (the last `periods` reference periods are the
    record; RLG_EN rose at t_on, from the aligned restart at t_rel; tau is the slow mode's time
    constant and gain the PFD error a volt of C1's node moves the rest (pfd_gain), pfd_zero the pump's zero-charge point as a PFD error and pull_pred the settled point's s,
    both for information); return the reasons why spur_dbc is not judged (empty when it is)."""
    crossings, pfd_errors = run.crossings, run.pfd_errors
    tref, f0 = 1.0 / FREF, n * FREF
    nan = float("nan")
    t_stop = wave["time"][-1]
    start = t_stop - periods * tref
    print(f"t_release_us = {t_rel * 1e6:.4f}")
    print(f"t_rlg_on_us = {(t_on if t_on is not None else nan) * 1e6:.4f}")
    print(f"t_record_us = {start * 1e6:.4f}")
    print(f"sim_us = {t_stop * 1e6:.4f}")
    print(f"record_periods = {periods}")
    times, errors = pfd_errors(wave, vdd)
    # where the PFD error starts after the aligned restart, and its mean before the record
    first = errors[times > t_rel + tref / 2]
    print(f"first_err_ps = {first[0] * 1e12 if first.size else nan:.3f}")
    early = errors[(times > (t_on or t_stop) + MIN_ON * tref - tref / 2) & (times < start - tref / 2)]
    print(f"pfd_err_early_ps = {np.mean(early) * 1e12 if early.size else nan:.3f}")
    figures, pfd = run.judge_loop(wave, vdd, n, t_rel, t_on, t_stop, periods=periods, off_first=False)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    why = []
    if t_on is None:
        why.append("RLG_EN never rose")
    elif not figures["locked"]:
        why.append("the record is not locked (judge_loop)")
    # settling
    c1 = (wave["time"], wave[C1_NODE]) if C1_NODE in wave else ([], [])
    check = settling(times, errors, start, periods, (t_on or t_stop) + MIN_ON * tref, tau, c1, gain)
    for k, value in enumerate(check["before"], 1):
        print(f"settle_before{k}_ps = {value * 1e12:.3f}")
    for k, value in enumerate(check["blocks"], 1):
        print(f"settle_block{k}_ps = {value * 1e12:.3f}")
    print(f"settle_mean_ps = {check['mean'] * 1e12:.3f}")
    print(f"settle_dev_ps = {check['dev'] * 1e12:.3f}")
    print(f"settle_pfd_slope_ps_us = {check['slope'] * 1e6:.3f}")
    print(f"settle_c1_drift_mv_us = {check['drift'] * 1e-3:.5f}")
    print(f"settle_c1_drift_se_mv_us = {check['drift_se'] * 1e-3:.5f}")
    print(f"settle_tau_us = {tau * 1e6:.3f}")
    print(f"settle_rest_ps = {check['rest'] * 1e12:.3f}")
    print(f"settle_noise_ps = {check['noise'] * 1e12:.3f}")
    print(f"settle_tol_ps = {check['tol'] * 1e12:.3f}")
    if pfd_zero is not None:
        print(f"settle_gap_ps = {(check['mean'] - pfd_zero) * 1e12:.3f}")
    print(f"settled = {int(check['ok'])}")
    if C1_NODE not in wave:
        why.append(f"no waveform of C1's node ({C1_NODE}): the settling check cannot run")
    elif not check["ok"]:
        why.append(f"the record is not shown settled: blocks within {check['dev'] * 1e12:.2f} ps of the "
                   f"record's mean, {check['rest'] * 1e12:.2f} ps still to move (C1's drift at tau "
                   f"{tau * 1e6:.2f} us) with the estimator's own noise {check['noise'] * 1e12:.2f} ps, against "
                   f"{check['tol'] * 1e12:.2f} ps (noise at most {check['tol'] * 1e12 / 2:.2f} ps)")
    # the spur at the pin, and at the ring's tap A1 for information
    t = wave["time"]
    level = None
    try:
        pin = record_edges(crossings(t, wave["v(clk_adc)"], vdd / 2), start, periods, n)
        f_out, lines = spur_lines(pin)
        print(f"f_out_mhz = {f_out / 1e6:.4f}")
        err, _ = timing_error(pin)
        print(f"pin_err_pp_ps = {np.ptp(err) * 1e12:.3f}")
        for h, (amp, dbc) in lines.items():
            print(f"{'spur' if h == 1 else f'spur_h{h}'}_err_ps = {amp * 1e12:.4f}")
            if h > 1:
                print(f"spur_h{h}_dbc = {dbc:.3f}")
        level = lines[1][1]
        # the per-edge pattern: each CLK_ADC edge of a reference period, its mean deviation from the
        # record's uniform grid, and the spur that pattern predicts
        dev, pattern_dbc = edge_pattern(pin, n)
        for j, value in enumerate(dev):
            print(f"edge_dev_ps_{j} = {value * 1e12:.3f}")
        print(f"edge_spur_dbc = {pattern_dbc:.3f}")
        # the spur of each settling block, for information: a loop still settling shows it moving
        for k in range(periods // BLOCK):
            part = pin[k * BLOCK * n:(k + 1) * BLOCK * n]
            print(f"spur_block{k + 1}_dbc = {spur_lines(part)[1][1][1]:.3f}")
    except EdgeError as error:
        why.append(f"CLK_ADC: {error}")
    try:
        tap = record_edges(crossings(t, wave["v(xcore.a1)"], vdd / 2), start, periods, n)
        print(f"spur_a1_dbc = {spur_lines(tap)[1][1][1]:.3f}")
    except EdgeError as error:
        print(f"run.py spur: A1 (information only): {error}", file=sys.stderr)
    print(f"beta_ring = {beta:.3f}")
    dt = figures["pfd_err_mean_ps"] * 1e-12
    print(f"spur_pred_dbc = {20 * np.log10(max(beta * f0 * abs(dt), 1e-30)) if np.isfinite(dt) else nan:.3f}")
    dt_a1 = figures["a1_pre_err_ps"] * 1e-12
    print(f"spur_pred_a1_dbc = {20 * np.log10(max(beta * f0 * abs(dt_a1), 1e-30)) if np.isfinite(dt_a1) else nan:.3f}")
    pull = figures["a1_shift_ps"] * 1e-12
    print(f"spur_pull_dbc = {20 * np.log10(max(f0 * abs(pull), 1e-30)) if np.isfinite(pull) else nan:.3f}")
    if pull_pred is not None:
        print(f"spur_pull_pred_dbc = {20 * np.log10(max(f0 * abs(pull_pred), 1e-30)):.3f}")
    if level is not None:
        print(f"spur_measured_dbc = {level:.3f}")
    print(f"spur_dbc = {level if level is not None and not why else nan:.3f}")
    if plot is not None:
        plot_spur(wave, pfd, t_rel, t_on, start, pin if level is not None else None, n, plot, title, pfd_zero)
    return why


def plot_spur(wave, pfd, t_rel, t_on, start, pin, n, path, title, pfd_zero=None):
    """The whole run (VCTRL, PFD error) and the record's timing error at CLK_ADC."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(3, 1, figsize=(7, 6.5))
    t = wave["time"] * 1e6
    axes[0].plot(t, wave["v(xcore.vctrl)"], lw=0.8, label="VCTRL")
    if C1_NODE in wave:
        axes[0].plot(t, wave[C1_NODE], lw=0.8, label="C1 node")
        axes[0].legend(fontsize=6, loc="upper right")
    axes[0].set_ylabel("VCTRL, C1 node (V)")
    axes[1].plot(pfd[0] * 1e6, pfd[1] * 1e12, ".", ms=2)
    axes[1].set_ylabel("PFD error (ps)")
    axes[1].set_ylim(-150, 150)
    if pfd_zero is not None:
        axes[1].axhline(pfd_zero * 1e12, color="red", ls=":", lw=0.8, label="the pump's zero-charge point")
        axes[1].legend(fontsize=6, loc="upper right")
    for axis in axes[:2]:
        axis.axvline(t_rel * 1e6, color="grey", ls=":", lw=0.6)
        if t_on is not None:
            axis.axvline(t_on * 1e6, color="grey", ls="--", lw=0.6)
        axis.axvspan(start * 1e6, t[-1], color="green", alpha=0.1, lw=0)
        axis.grid(alpha=0.3)
        axis.set_xlabel("time (us)")
    if pin is not None:
        # the periodic part: the timing error folded over one reference period (N edges), in each
        # settling block and over the whole record
        err = timing_error(pin)[0][: (pin.size // n) * n].reshape(-1, n)
        err = err - err.mean(axis=1, keepdims=True)     # each period's own mean (the slow wander) out
        for k in range(0, err.shape[0] // BLOCK):
            axes[2].plot(err[k * BLOCK:(k + 1) * BLOCK].mean(axis=0) * 1e12, lw=0.6, label=f"periods {k * BLOCK + 1}-{(k + 1) * BLOCK}")
        axes[2].plot(err.mean(axis=0) * 1e12, "k.-", lw=1.2, label="record")
        axes[2].legend(fontsize=6, ncol=3)
    axes[2].set_xlabel("CLK_ADC rising edge within the reference period")
    axes[2].set_ylabel("timing error (ps)")
    axes[2].grid(alpha=0.3)
    axes[0].set_title(title)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
