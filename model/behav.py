#!/usr/bin/env python3
"""Run PUKAR's behavioural loop (model/behav/loop.sp) and judge its lock.

Compiles model/va/rpll_osc.va with openvaf into build/model/, writes the deck there with any
parameter overrides, runs ngspice in batch, reads the logic events (VCD) and VCTRL, and prints
figures as `name = number`:

  locked          1 if over the last 50 reference periods WIN opened in every period, the PFD
                  error stayed within +-100 ps and the mean output frequency (a1) is f0 within
                  0.1 %; else 0
  pfd_err_*_ps    PFD error per reference period, t(FB) - t(REF) (positive: ring late), over the
                  last 50 periods with realignment on, and over the 50 periods before RLG_EN
  fout_mhz        mean a1 frequency over the last 50 periods
  cpu_s           ngspice CPU time (user + system)

and plots VCTRL, the PFD error and the window's width per period to docs/plots/model_lock.png.
Exits non-zero when the simulation or a figure fails; with --require-lock also when unlocked.

  python3 model/behav.py [loop] [--param beta=0.8 --param t_stop=8e-6 ...] [--plot PATH | --no-plot]

`python3 model/behav.py beta [--param beta=0.8 ...]` runs model/behav/beta.sp instead: the
oscillator's realigning factor against the error at one injected edge (-200 to +200 ps).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "va", "rpll_osc.va")
DECK = os.path.join(ROOT, "model", "behav", "loop.sp")
BETA_DECK = os.path.join(ROOT, "model", "behav", "beta.sp")
BUILD = os.path.join(ROOT, "build", "model")
PLOT = os.path.join(ROOT, "docs", "plots", "model_lock.png")

WINDOW = 50            # reference periods judged at the end of the run
ERR_MAX = 100e-12      # PFD error bound for `locked`
FREQ_TOL = 1e-3        # mean output frequency bound for `locked`


class RunError(RuntimeError):
    pass


def compile_va(build=BUILD):
    """Compile the oscillator once its source is newer than the .osdi."""
    os.makedirs(build, exist_ok=True)
    osdi = os.path.join(build, "rpll_osc.osdi")
    if not os.path.exists(osdi) or os.path.getmtime(osdi) < os.path.getmtime(VA):
        if shutil.which("openvaf") is None:
            raise RunError("openvaf not found")
        r = subprocess.run(["openvaf", VA, "-o", osdi], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(osdi):
            raise RunError("openvaf failed:\n" + r.stdout + r.stderr)
    return osdi


def deck_params(text):
    """The deck's .param values as written (numbers only; expressions are skipped)."""
    out = {}
    for m in re.finditer(r"^\.param\s+(\w+)\s*=\s*([^\s$]+)", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def write_deck(overrides, build=BUILD, deck=DECK, name="loop_run.sp"):
    text = open(deck).read()
    for key, value in overrides.items():
        pat = re.compile(r"^(\.param\s+%s\s*=\s*)(\S+)" % re.escape(key), re.M)
        if not pat.search(text):
            raise RunError("no .param %s in %s" % (key, deck))
        text = pat.sub(lambda m: m.group(1) + value, text, count=1)
    path = os.path.join(build, name)
    with open(path, "w") as f:
        f.write(text)
    return path, text


def read_vcd(path):
    """{signal: (times [s], values [0/1])} from an ngspice eprvcd file."""
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
    ids, ev, t, unit = {}, {}, 0.0, None
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line.startswith("$timescale"):
                m = re.match(r"\$timescale\s+(\d+)\s*(\w+)", line)
                unit = int(m.group(1)) * scale[m.group(2)]
            elif line.startswith("$var"):
                p = line.split()
                ids[p[3]] = p[4]
                ev[p[4]] = ([], [])
            elif line.startswith("#"):
                t = int(line[1:]) * unit
            elif line and line[0] in "01xXzZ" and line[1:] in ids:
                v = {"0": 0, "1": 1}.get(line[0], -1)
                ev[ids[line[1:]]][0].append(t)
                ev[ids[line[1:]]][1].append(v)
    if unit is None or not ids:
        raise RunError("unreadable VCD " + path)
    return {k: (np.array(a), np.array(b)) for k, (a, b) in ev.items()}


def rises(ev, name):
    t, v = ev[name]
    return t[v == 1]


def falls(ev, name):
    t, v = ev[name]
    return t[v == 0]


def pfd_errors(ev, period):
    """Per reference edge at the PFD: t(FB rise) - t(REF rise), the nearest FB within T/2."""
    tr, tf = rises(ev, "refp"), rises(ev, "divrt")
    err = np.full(len(tr), np.nan)
    if len(tf):
        for i, t in enumerate(tr):
            j = np.argmin(np.abs(tf - t))
            if abs(tf[j] - t) < period / 2:
                err[i] = tf[j] - t
    return tr, err


def win_widths(ev, tr, period):
    """Width of WIN opened within each reference period around REF edge tr (0 if none)."""
    up, dn = rises(ev, "win"), falls(ev, "win")
    w = np.zeros(len(tr))
    for i, t in enumerate(tr):
        k = np.nonzero((up > t - period / 2) & (up <= t + period / 2))[0]
        if len(k):
            t0 = up[k[0]]
            d = dn[dn > t0]
            w[i] = (d[0] - t0) if len(d) else np.nan
    return w


def window_figures(tr, err, widths, a1, t0, t1, f0, need_win, n=8):
    sel = (tr >= t0) & (tr < t1)
    e = err[sel]
    r = a1[(a1 >= t0) & (a1 < t1)]
    fig = {"n": int(sel.sum())}
    fig["err_mean"] = float(np.nanmean(e)) if len(e) else np.nan
    fig["err_max"] = float(np.max(np.abs(e))) if len(e) and not np.isnan(e).any() else np.nan
    fig["err_rms"] = float(np.sqrt(np.nanmean(e ** 2))) if len(e) else np.nan
    # whole ring cycles between edges at the same place in the reference period (N apart), so
    # that the realignment's pull within a period does not bias the mean
    nc = ((len(r) - 1) // n) * n
    fig["fout"] = nc / (r[nc] - r[0]) if nc > 0 else np.nan
    fig["win_all"] = bool(len(e) and np.all(widths[sel] > 0))
    fig["win_width"] = float(np.mean(widths[sel])) if len(e) else np.nan
    ok = (fig["n"] >= WINDOW - 1 and not np.isnan(fig["err_max"]) and fig["err_max"] <= ERR_MAX
          and abs(fig["fout"] / f0 - 1) <= FREQ_TOL and (fig["win_all"] or not need_win))
    fig["locked"] = int(ok)
    return fig


def deck_echo(log, name):
    m = re.search(r"^%s\s*=\s*(\S+)" % name, log, re.M)
    if not m:
        raise RunError("figure %s missing from the ngspice log" % name)
    return float(m.group(1))


def plot(path, t_vc, vc, tr, err, widths, t_rlg, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, sharex=True, figsize=(8, 7))
    ax[0].plot(t_vc * 1e6, vc, lw=1)
    ax[0].set_ylabel("VCTRL (V)")
    ax[1].plot(tr * 1e6, err * 1e12, ".", ms=2)
    ax[1].set_ylabel("PFD error (ps)\nlinear within +-100")
    ax[1].set_yscale("symlog", linthresh=100)
    ax[1].set_ylim(-2.5e4, 2.5e4)
    ax[1].axhspan(-100, 100, color="g", alpha=0.1)
    ax[2].plot(tr * 1e6, widths * 1e12, ".", ms=2)
    ax[2].set_ylabel("WIN width (ps)")
    ax[2].set_xlabel("time (us)")
    for a in ax:
        a.axvline(t_rlg * 1e6, color="k", ls="--", lw=0.8)
        a.grid(alpha=0.3)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def run(overrides=None, build=BUILD, plot_path=PLOT):
    overrides = dict(overrides or {})
    compile_va(build)
    deck, text = write_deck(overrides, build)
    prm = deck_params(text)
    fref, t_rlg, t_stop = prm["fref"], prm["t_rlg"], prm["t_stop"]
    f0 = 8 * fref
    period = 1 / fref
    for f in ("loop.vcd", "loop_vctrl.txt"):
        if os.path.exists(os.path.join(build, f)):
            os.remove(os.path.join(build, f))
    if shutil.which("ngspice") is None:
        raise RunError("ngspice not found")
    t0 = os.times()
    r = subprocess.run(["ngspice", "-b", deck], cwd=build, capture_output=True, text=True)
    t1 = os.times()
    # CPU time of ngspice (user + system of the child process)
    cpu_s = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = r.stdout + r.stderr
    with open(os.path.join(build, "loop.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or re.search(r"^Error|failed!|simulation\(s\) aborted", log, re.M):
        raise RunError("ngspice failed (build/model/loop.log):\n" + log[-2000:])
    ev = read_vcd(os.path.join(build, "loop.vcd"))
    vct = np.loadtxt(os.path.join(build, "loop_vctrl.txt"))
    tr, err = pfd_errors(ev, period)
    widths = win_widths(ev, tr, period)
    a1 = rises(ev, "a1d")
    on = window_figures(tr, err, widths, a1, t_stop - WINDOW * period, t_stop, f0, True)
    # WIN's lead on the injected edge (REFI rise - WIN rise) over the judged window
    wr, ri = rises(ev, "win"), rises(ev, "refi")
    wr = wr[wr >= t_stop - WINDOW * period]
    lead = [ri[ri > t][0] - t for t in wr if np.any(ri > t)]
    win_lead = float(np.mean(lead)) if lead else np.nan
    off = window_figures(tr, err, widths, a1, t_rlg - WINDOW * period, t_rlg, f0, False)
    figs = {
        "locked": on["locked"],
        "locked_off": off["locked"],
        "pfd_err_mean_ps": on["err_mean"] * 1e12,
        "pfd_err_max_ps": on["err_max"] * 1e12,
        "pfd_err_rms_ps": on["err_rms"] * 1e12,
        "pfd_err_off_mean_ps": off["err_mean"] * 1e12,
        "pfd_err_off_max_ps": off["err_max"] * 1e12,
        "fout_mhz": on["fout"] / 1e6,
        "fout_err_ppm": (on["fout"] / f0 - 1) * 1e6,
        "fout_off_mhz": off["fout"] / 1e6,
        "win_width_ps": on["win_width"] * 1e12,
        "win_lead_ps": win_lead * 1e12,
        "vctrl_end_v": float(vct[-1, 1]),
        "fout_deck_mhz": deck_echo(log, "fout_deck") / 1e6,
        "pfd_mean_deck_ps": deck_echo(log, "pfd_mean_deck") * 1e12,
        "cpu_s": cpu_s,
    }
    bad = [k for k, v in figs.items() if v is None or (isinstance(v, float) and np.isnan(v))]
    if bad:
        raise RunError("figures not measured: " + ", ".join(bad))
    if plot_path:
        title = "behavioural loop, beta = %g, N = 8, f0 = %.0f MHz; RLG_EN at %.1f us" % (
            prm["beta"], f0 / 1e6, t_rlg * 1e6)
        plot(plot_path, vct[:, 0], vct[:, 1], tr, err, widths, t_rlg, title)
    return figs


def run_beta(overrides=None, build=BUILD):
    """Realigning factor of the oscillator at each error of model/behav/beta.sp."""
    compile_va(build)
    deck, _ = write_deck(dict(overrides or {}), build, BETA_DECK, "beta_run.sp")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice not found")
    r = subprocess.run(["ngspice", "-b", deck], cwd=build, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(build, "beta.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or re.search(r"^Error|failed!", log, re.M):
        raise RunError("ngspice failed (build/model/beta.log):\n" + log[-2000:])
    figs = {}
    for name in ("beta_m200", "beta_m100", "beta_m40", "beta_p40", "beta_p100", "beta_p200",
                 "f_r0"):
        figs[name] = deck_echo(log, name)
    m = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not m:
        raise RunError("no analysis time in build/model/beta.log")
    figs["cpu_s"] = float(m.group(1))
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", nargs="?", default="loop", choices=["loop", "beta"])
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="override a .param of model/behav/loop.sp")
    ap.add_argument("--plot", default=PLOT)
    ap.add_argument("--no-plot", action="store_true")
    ap.add_argument("--require-lock", action="store_true")
    a = ap.parse_args(argv)
    ov = {}
    for p in a.param:
        k, _, v = p.partition("=")
        if not v:
            ap.error("--param wants NAME=VALUE")
        ov[k.strip()] = v.strip()
    try:
        if a.what == "beta":
            figs = run_beta(ov)
        else:
            figs = run(ov, plot_path=None if a.no_plot else a.plot)
    except RunError as e:
        print("error: %s" % e, file=sys.stderr)
        return 2
    for k, v in figs.items():
        print("%s = %s" % (k, ("%d" % v) if isinstance(v, int) else ("%.6g" % v)))
    if a.what == "loop" and a.require_lock and not figs["locked"]:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
