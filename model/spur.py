"""The spur bench: PUKAR's reference spur at the output pin, from the settled transistor loop
(`python3 model/run.py spur`; figure spur.spur_dbc, row `spur` of the locked limits).

At the corner that signoff sets, in one continuous transient of the whole core (ip/pukar_core.spice,
the loop bench's deck LOOP_DECK and its Pipe) of at most T_BUDGET (the design review, F8):

  settled point  (the design review, D12) the band and the VCTRL at which the ring runs at N fref at
                 this corner, from the fit bench's ring measure of rlg_core alone (model/fit.py,
                 Bench.ring_at: the bias cell's IB, the core's pin loads, the band whose curve holds
                 N fref nearest VC_MID, and the VCTRL where its measured curve reaches N fref). It
                 costs 3.2 CPU-minutes at ss_hot (the bands for N = 7, 8 and 9), against about half a
                 CPU-minute for each 20 ns probe of the whole core and several probes to bracket the
                 VCTRL, and the ring alone is within 0.1 % of the core's own frequency at ss_hot (band 7
                 at VC_MID: 398.1 MHz alone, 397.7 MHz in the core, CI run of 839ae7c).
  start          the operating point with the ring held by RST, PRESET low and VCTRL (with the
                 filter's C1 node) set there by .ic, the divider at its rest state (the loop bench's
                 divider_rest); RST released; ALIGN for two reference periods on the controller's clock
                 (phalign stops the ring at its end of count and restarts it from the reference), then
                 the pump on in its acquisition gear, as the controller does (the loop bench).
  lock           realignment off until the PFD error has stayed within +-100 ps for 32 periods
                 (the loop bench's first_lock), checked at every controller clock edge; then RLG_EN
                 high and GEAR low.
  record         the transient runs on to T_BUDGET; the last RECORD reference periods are recorded,
                 at least MIN_ON periods after RLG_EN rose. The loop bench's judgement (judge_loop)
                 over them gives locked (exactly one window a period, |PFD error| <= 100 ps, the ring
                 at N fref), the PFD error and the ring's pre-realignment error at a1.
  settling       the mean PFD error over successive 20-period blocks: those of the record, and the
                 whole ones between RLG_EN and the record (for information). The record is settled
                 when (1) each of its blocks lies within tol of the record's mean PFD error, and (2)
                 the error's least-squares trend over the record, read as the tail of the
                 realignment-on loop's slow mode, has at most tol still to move: |slope| tau <= tol,
                 tau from the linear model (slow_tau) at the measured Kvco, BETA_RING's beta and
                 the plan's Icp, R1 and C1 (30 uA, 18 kOhm, 31 pF); tol =
                 max(SETTLE_ABS, SETTLE_REL |mean|), about 1 dB of a spur set by the mean error (the
                 architecture's dt). The slow mode is the design review's D12: with realignment on the
                 loop settles with tau of about 5 us (slow_tau: 5.1 us at ss_hot and at tt), so an error left by
                 the step that RLG_EN and GEAR make moves the mean PFD error through the record for
                 several us; (1) alone passes a tail that (2) catches.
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
  prediction     spur_pred_dbc = 20 log10(beta f0 |dt|), dt the mean PFD error over the record (the
                 PFD's lock offset, the architecture's dt of "spur and offsets"); spur_pred_a1_dbc
                 the same from the ring's pre-realignment error at a1 as the loop bench prints it
                 (its own a1 edge, extrapolated, against REFI, the injected edge's logic copy, whose
                 tap delay it carries); spur_pull_dbc = 20 log10(f0 |pull|) from the pull itself, the
                 a1 edge's mean move at a window (a1_shift_ps: beta dt as it happens, no beta taken).
                 beta is the ring bench's figure at the corner's temperature on the extracted rlg_core
                 (BETA_RING below; the ring bench's beta run, REF running for 1 us on rlg_core, is not
                 repeated here).

It prints, as `name = number`: the settled point, the lock times, the settling blocks and the test,
the loop bench's figures over the record, the spur and its harmonics at CLK_ADC (and at the ring's
tap A1, for information), the prediction, and ngspice's CPU minutes. spur_dbc is nan, and the bench
exits non-zero, when the loop did not lock with realignment off in time, the record is not locked,
the mean PFD error has not settled, or an edge of CLK_ADC is missing: the row fails.

While designing, PUKAR_SPUR_PERIODS=20 (say) records fewer periods and ends the transient as much
earlier; the sign-off runs 100.
"""

import os
import resource
import sys

import numpy as np

FREF = 50e6

T_BUDGET = 3.0e-6       # whole-core transient of the spur deck (the design review, F8)
RECORD = 100            # reference periods recorded (the PUKAR architecture, Loop; D12)
MIN_ON = 5              # periods at least between RLG_EN rising and the record
BLOCK = 20              # periods a settling block
SETTLE_ABS = 2e-12      # settling test: every block of the record within this of the record's mean,
SETTLE_REL = 0.12       # or within this share of |mean| if larger (20 log10(1.12) = 1 dB of spur)
HARMONICS = 4
EDGE_SLACK = 0.2        # an interval of CLK_ADC beyond 20 % of the mean period: a missing or extra edge

# beta, the share of an a1 error that one window removes: the ring bench's figure (row realign_beta,
# REF running at 50 MHz, the bias cell's IB) at each corner's own temperature, on the extracted
# rlg_core (signoff sim of the ring bench at its 15 points, 2026-12-21, commit 29bec31's rlg_core):
# used only for the prediction, never for spur_dbc.
BETA_RING = {"tt": 0.774, "ss_hot": 0.654, "ff_cold": 0.845, "sf": 0.775, "fs": 0.773}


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


def slow_tau(kvco, beta, n, icp=30e-6, r1=18e3, c1=31e-12, fref=FREF):
    """Time constant of the realignment-on loop's slow mode (the PUKAR architecture, Model): below
    fref, H_beta ~ sT (1/beta - 1/2), so G ~ K (R1 + 1/(s C1)) with K = T (1/beta - 1/2) Icp Kvco / N,
    and 1 + G = 0 at s = -K / (C1 (1 + K R1))."""
    k = (1.0 / beta - 0.5) * icp * kvco / (n * fref)
    return c1 * (1.0 + k * r1) / k


def settling(times, errors, start, periods, t_on, tau, block=BLOCK):
    """The settling check of the mean PFD error. Blocks of `block` periods: those of the record [start,
    start + periods T) and the whole ones between t_on and start (for information). The record is
    settled when (1) every record block lies within tol of the record's mean, and (2) the error's
    least-squares trend over the record, were it the tail of the realignment-on loop's slow mode of
    time constant tau, has at most tol left to move (|slope| tau <= tol); tol = max(SETTLE_ABS,
    SETTLE_REL |mean|), about 1 dB of a spur set by the mean error. Returns a dict: blocks, before,
    mean, dev (largest block deviation), slope (s/s), rest (|slope| tau), tol, ok."""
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
    rest = abs(slope) * tau
    ok = bool(rec) and bool(np.all(np.isfinite(rec))) and dev <= tol and rest <= tol
    return {"blocks": rec, "before": before, "mean": mean, "dev": dev, "slope": slope, "rest": rest,
            "tol": tol, "ok": ok}


# ---------------------------------------------------------------- the bench

def settled_point(corner, n, temp, failure):
    """(band, VCTRL, Kvco) at which rlg_core alone runs at n fref (the fit bench's ring measure)."""
    from model.fit import Bench
    try:
        used = Bench(corner, failure).ring_at(temp)[n]
    except ValueError as error:
        raise failure(f"settled point: {error}") from None
    if isinstance(used, str):
        raise failure(f"settled point: {used}")
    return used


def spur(corner, n, run, periods=RECORD):
    """The bench at one corner. run is the loop bench's module (model/run.py as it runs): its deck,
    Pipe, start-up constants and judgements are used as they are."""
    BenchError = run.BenchError
    crossings, pfd_errors = run.crossings, run.pfd_errors
    vdd, tref = corner.vdd, 1.0 / FREF
    temp = float(os.environ.get("SIGNOFF_TEMP") or run.known()[1][corner.name]["temp"])
    t_end = T_BUDGET - (RECORD - periods) * tref
    band, v_set, kvco = settled_point(corner, n, temp, BenchError)
    cpu_ring = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"n = {n}")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {v_set:.5f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.3f}")
    print(f"ring_cpu_min = {cpu_ring:.2f}")

    nsel = n - 7
    nsel1, nsel0 = ((nsel >> 1) & 1) * vdd, (nsel & 1) * vdd
    body = run.LOOP_DECK.format(root=run.ROOT, vdd=vdd, t_ref0=f"{run.T_REF0 - 50e-12:.4e}",
                            t_half=f"{tref / 2 - 100e-12:.4e}", tref=f"{tref:.4e}", nsel1=nsel1, nsel0=nsel0,
                            **run.band_levels(band, vdd, prefix="b"))
    body += run.divider_rest(corner, vdd, nsel1, nsel0)
    # VCTRL and the filter's C1 node at the settled point for the operating point (PRESET low, pump off:
    # nothing else drives them once the transient starts)
    body += f".ic v(xcore.vctrl)={v_set:.5f} v(xcore.xlpf.vc1)={v_set:.5f}\n"
    pipe = run.Pipe(corner, "spur", body, run.LOOP_SAVES + ["v(clk_adc)"], t_end, "10p", "50p", minutes=150)
    t_on = t_lock = None
    try:
        pipe.alter(vpre=0)
        # 1. RST released once the bias has settled
        pipe.run_to(run.T_RST)
        pipe.alter(vrst=0)
        # 2. ALIGN for two periods from the controller's next clock edge (REFD rising), then the pump on
        wave = pipe.run_to(run.T_RST + tref)
        refd = crossings(wave["time"], wave["v(xcore.refd)"], vdd / 2)
        if refd.size < 1:
            raise BenchError(f"start: no REFD edge by {pipe.now * 1e9:.0f} ns; the reference buffer does not run")
        clock = refd[-1] + tref            # the controller's clock edges: clock + j tref
        pipe.run_to(clock + run.T_CLK_Q)
        t_align = pipe.now
        pipe.alter(valign=vdd)
        pipe.run_to(clock + run.ALIGN_PERIODS * tref + run.T_CLK_Q)
        t_rel = pipe.now
        pipe.alter(valign=0, vcpen=vdd, vgear=vdd)
        # 3. realignment off until lock, checked at each clock edge; then RLG_EN high, GEAR low
        t_last = t_end - (periods + MIN_ON) * tref
        j = run.ALIGN_PERIODS + run.LOCK_PERIODS
        while clock + j * tref + run.T_CLK_Q <= t_last:
            wave = pipe.run_to(clock + j * tref + run.T_CLK_Q)
            times, errors = pfd_errors(wave, vdd)
            t_lock = run.first_lock(times, errors, t_rel)
            if t_lock is not None:
                t_on = pipe.now
                pipe.alter(vrlg=vdd, vgear=0)
                break
            j += 1
        # 4. on to the end of the budget: the record is its last `periods` periods
        if t_on is not None:
            wave = pipe.run_to(t_end)
    finally:
        pipe.close()
    print(f"ngspice_cpu_min = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
    print(f"t_align_us = {t_align * 1e6:.4f}")
    why = judge_spur(run, wave, vdd, n, periods, BETA_RING[corner.name], kvco, t_rel, t_on, t_lock,
                     corner.dir / "spur.png", f"PUKAR spur bench, {corner.name}, N = {n}, band {band}")
    if why:
        raise BenchError("spur not judged: " + "; ".join(why))


def judge_spur(run, wave, vdd, n, periods, beta, kvco, t_rel, t_on, t_lock, plot=None, title=""):
    """Print the spur bench's figures from its waveform (the last `periods` reference periods are the
    record); return the reasons why spur_dbc is not judged (empty when it is)."""
    crossings, pfd_errors = run.crossings, run.pfd_errors
    tref, f0 = 1.0 / FREF, n * FREF
    t_stop = wave["time"][-1]
    start = t_stop - periods * tref
    print(f"t_release_us = {t_rel * 1e6:.4f}")
    print(f"t_lock_off_us = {(t_lock if t_lock is not None else float('nan')) * 1e6:.4f}")
    print(f"t_rlg_on_us = {(t_on if t_on is not None else float('nan')) * 1e6:.4f}")
    print(f"t_record_us = {start * 1e6:.4f}")
    print(f"sim_us = {t_stop * 1e6:.4f}")
    print(f"record_periods = {periods}")
    times, errors = pfd_errors(wave, vdd)
    off = errors[(times > (t_on or t_stop) - BLOCK * tref) & (times < (t_on or t_stop))]
    print(f"pfd_err_off_ps = {np.mean(off) * 1e12 if off.size else float('nan'):.3f}")
    figures, pfd = run.judge_loop(wave, vdd, n, t_rel, t_on, t_stop, periods=periods)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    why = []
    if t_on is None:
        why.append(f"no lock with realignment off by {(t_stop - (periods + MIN_ON) * tref) * 1e6:.3f} us")
    elif not figures["locked"]:
        why.append("the record is not locked (judge_loop)")
    # settling
    tau = slow_tau(kvco, beta, n)
    check = settling(times, errors, start, periods, (t_on or t_stop) + MIN_ON * tref, tau)
    for k, value in enumerate(check["before"], 1):
        print(f"settle_before{k}_ps = {value * 1e12:.3f}")
    for k, value in enumerate(check["blocks"], 1):
        print(f"settle_block{k}_ps = {value * 1e12:.3f}")
    print(f"settle_mean_ps = {check['mean'] * 1e12:.3f}")
    print(f"settle_dev_ps = {check['dev'] * 1e12:.3f}")
    print(f"settle_slope_ps_us = {check['slope'] * 1e6:.3f}")
    print(f"settle_tau_us = {tau * 1e6:.3f}")
    print(f"settle_rest_ps = {check['rest'] * 1e12:.3f}")
    print(f"settle_tol_ps = {check['tol'] * 1e12:.3f}")
    print(f"settled = {int(check['ok'])}")
    if not check["ok"]:
        why.append(f"the mean PFD error has not settled: blocks within {check['dev'] * 1e12:.2f} ps of the "
                   f"record's mean, {check['rest'] * 1e12:.2f} ps still to move at tau {tau * 1e6:.2f} us, "
                   f"against {check['tol'] * 1e12:.2f} ps")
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
    print(f"spur_pred_dbc = {20 * np.log10(max(beta * f0 * abs(dt), 1e-30)) if np.isfinite(dt) else float('nan'):.3f}")
    dt_a1 = figures["a1_pre_err_ps"] * 1e-12
    print(f"spur_pred_a1_dbc = {20 * np.log10(max(beta * f0 * abs(dt_a1), 1e-30)) if np.isfinite(dt_a1) else float('nan'):.3f}")
    pull = figures["a1_shift_ps"] * 1e-12
    print(f"spur_pull_dbc = {20 * np.log10(max(f0 * abs(pull), 1e-30)) if np.isfinite(pull) else float('nan'):.3f}")
    if level is not None:
        print(f"spur_measured_dbc = {level:.3f}")
    print(f"spur_dbc = {level if level is not None and not why else float('nan'):.3f}")
    if plot is not None:
        plot_spur(wave, pfd, t_rel, t_on, start, pin if level is not None else None, n, plot, title)
    return why


def plot_spur(wave, pfd, t_rel, t_on, start, pin, n, path, title):
    """The whole run (VCTRL, PFD error) and the record's timing error at CLK_ADC."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(3, 1, figsize=(7, 6.5))
    t = wave["time"] * 1e6
    axes[0].plot(t, wave["v(xcore.vctrl)"], lw=0.8)
    axes[0].set_ylabel("VCTRL (V)")
    axes[1].plot(pfd[0] * 1e6, pfd[1] * 1e12, ".", ms=2)
    axes[1].set_ylabel("PFD error (ps)")
    axes[1].set_ylim(-150, 150)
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
