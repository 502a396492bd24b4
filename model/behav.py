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


# ---------------------------------------------------------------- the loop with its controller
# model/behav/ctrl_loop.sp: the behavioural loop with rtl/pukar_ctrl.sv through d_cosim (the fit
# bench's ramp, power-up and band-fail cases, model/fit.py). The controller is built by Verilator
# through ngspice's own script (`ngspice vlnggen`), which takes the wrapper's base name from a file
# ending in .v: the wrapper is copied there under that name.

CTRL_DECK = os.path.join(ROOT, "model", "behav", "ctrl_loop.sp")
CTRL_WRAPPER = os.path.join(ROOT, "model", "cosim", "pukar_cosim.sv")
RTL = ["ctrl_sync.sv", "ctrl_fcount.sv", "ctrl_lockdet.sv", "ctrl_bsearch.sv", "ctrl_ofscal.sv",
       "ctrl_regs.sv", "ctrl_seq.sv", "pukar_ctrl.sv"]
BAND_BITS = ["b4", "b3", "b2", "b1", "b0"]
STATUS_BITS = ["st7", "st6", "st5", "st4", "st3", "st2", "st1", "st0"]
STEPS_BITS = ["sp7", "sp6", "sp5", "sp4", "sp3", "sp2", "sp1", "sp0"]
ST_LOCKED, ST_LOL, ST_BANDFAIL, ST_DEAD, ST_DRIFTEND, ST_ACQTO, ST_RLG, ST_ERR = (1 << k for k in range(8))


def build_ctrl(build):
    """Build the controller for d_cosim (pukar_cosim.so in build); returns its path."""
    os.makedirs(build, exist_ok=True)
    so = os.path.join(build, "pukar_cosim.so")
    sources = [CTRL_WRAPPER] + [os.path.join(ROOT, "rtl", f) for f in RTL]
    if os.path.exists(so) and os.path.getmtime(so) > max(os.path.getmtime(f) for f in sources):
        return so
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise RunError(tool + " not found")
    shutil.copyfile(CTRL_WRAPPER, os.path.join(build, "pukar_cosim.v"))
    shutil.rmtree(os.path.join(build, "pukar_cosim_obj_dir"), ignore_errors=True)
    r = subprocess.run(["ngspice", "vlnggen", "pukar_cosim.v"] + [os.path.join(ROOT, "rtl", f) for f in RTL],
                       cwd=build, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(build, "vlnggen.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or not os.path.exists(so) or re.search(r"^%Error", log, re.M):
        raise RunError("the controller's build (ngspice vlnggen) failed; see %s" % os.path.join(build, "vlnggen.log"))
    return so


def run_ctrl_case(build, name, overrides, minutes=20):
    """Run model/behav/ctrl_loop.sp in build as NAME with .param overrides. Returns the logic
    events (read_vcd), the analog table (time, VCTRL, temperature), the log and ngspice's CPU
    seconds. rpll_osc.osdi and pukar_cosim.so must be in build (compile_va, build_ctrl)."""
    deck, _ = write_deck({k: "%.9g" % v if isinstance(v, float) else str(v) for k, v in overrides.items()},
                         build, CTRL_DECK, name + ".sp")
    text = open(deck).read().replace("ctrl_loop.vcd", name + ".vcd").replace("ctrl_loop_analog.txt", name + ".txt")
    with open(deck, "w") as f:
        f.write(text)
    for f in (name + ".vcd", name + ".txt"):
        if os.path.exists(os.path.join(build, f)):
            os.remove(os.path.join(build, f))
    t0 = os.times()
    try:
        r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=build, capture_output=True, text=True,
                           timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunError("%s: ngspice ran over %d minutes" % (name, minutes)) from None
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = r.stdout + r.stderr
    with open(os.path.join(build, name + ".log"), "w") as f:
        f.write(log)
    if (r.returncode != 0 or re.search(r"^Error|failed!|simulation\(s\) aborted|Timestep too small", log, re.M)
            or not os.path.exists(os.path.join(build, name + ".vcd"))):
        raise RunError("%s: ngspice failed; see %s" % (name, os.path.join(build, name + ".log")))
    ev = read_vcd(os.path.join(build, name + ".vcd"))
    analog = np.loadtxt(os.path.join(build, name + ".txt"), ndmin=2)
    return ev, analog[:, [0, 1, 3]], log, cpu


def bus_at(ev, names, t):
    """The value of a bus (names most significant first) just after time t; -1 if any bit is
    unknown."""
    value = 0
    for name in names:
        times, values = ev[name]
        k = np.searchsorted(times, t, side="right") - 1
        bit = int(values[k]) if k >= 0 else 0
        if bit < 0:
            return -1
        value = 2 * value + bit
    return value


def bus_changes(ev, names, t0=-np.inf, t1=np.inf):
    """[(t, value)] of a bus at each time one of its bits moved in [t0, t1) (glitch-free
    buses: the controller moves its bits on one edge)."""
    times = np.unique(np.concatenate([ev[n][0] for n in names]))
    out, last = [], bus_at(ev, names, t0) if np.isfinite(t0) else None
    for t in times[(times >= t0) & (times < t1)]:
        v = bus_at(ev, names, t)
        if v != last:
            out.append((float(t), v))
            last = v
    return out


def cycle_slips(t_ref, t_fb, period, t0, t1):
    """Cycle slips of the tri-state PFD between t0 and t1 from its edges: the reference edges in
    [t0, t1) are paired in order with the feedback edges, starting from the one nearest the first
    reference edge; the error e_k = fb_k - ref_k (less the periods already slipped) leaves +-T at a
    slip, as the PFD's range does. Feedback edges that run out count as slips too (the ring lost
    a whole period or stopped). Returns the number of slips."""
    ref = np.asarray(t_ref, dtype=float)
    ref = ref[(ref >= t0) & (ref < t1)]
    fb = np.asarray(t_fb, dtype=float)
    if len(ref) == 0:
        raise ValueError("no reference edges to judge")
    if len(fb) == 0:
        return len(ref)
    j0 = int(np.argmin(np.abs(fb - ref[0])))
    n = min(len(ref), len(fb) - j0)
    e = fb[j0:j0 + n] - ref[:n]
    slips, wrap = 0, 0
    for x in e:
        while x - wrap * period > period:
            wrap += 1
            slips += 1
        while x - wrap * period < -period:
            wrap -= 1
            slips += 1
    # reference edges left without a feedback edge: at least one period lost at the end
    last = fb[j0 + n - 1] if n else -np.inf
    missing = int(np.sum(ref[n:] > last + period)) if n < len(ref) else 0
    return slips + (1 if missing else 0)


def settle_times(t_steps, t_end, t_ref, err, bound=100e-12, hold=32):
    """After each band step (times t_steps), the time until the PFD error stays within +-bound:
    from the step to the first reference edge of the run of edges within the bound that lasts
    until the next step (or t_end). That run must hold at least `hold` edges (else nan: not shown
    to stay); an edge with no error (no feedback edge within T/2) counts as out of bound.
    Returns a list of (settle time or nan, edges after the step)."""
    t_ref, err = np.asarray(t_ref, dtype=float), np.asarray(err, dtype=float)
    out = []
    ends = list(t_steps[1:]) + [t_end]
    for t0, t1 in zip(t_steps, ends):
        sel = (t_ref > t0) & (t_ref < t1)
        tr, e = t_ref[sel], err[sel]
        bad = np.isnan(e) | (np.abs(np.nan_to_num(e, nan=np.inf)) >= bound)
        if len(tr) == 0 or bad[-1]:
            out.append((np.nan, len(tr)))
            continue
        k = int(np.nonzero(bad)[0][-1]) + 1 if bad.any() else 0
        out.append(((tr[k] - t0) if len(tr) - k >= hold else np.nan, len(tr)))
    return out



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
