#!/usr/bin/env python3
"""PUKAR's behavioural model: its Verilog-A oscillator (model/va/rpll_osc.va) compiled by openvaf,
its decks under model/behav/ written with .param overrides and run by ngspice in batch, and the
readers and judges of their logic events (VCD), used by the fit bench's loop with the controller
(model/fit.py: ctrl_loop.sp) and the loop bench's step agreement (model/step.py: step.sp).

  python3 model/behav.py beta [--param beta=0.8 ...]

runs model/behav/beta.sp: the oscillator's realigning factor against the error at one injected
edge (-200 to +200 ps), printed as `name = number`.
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
BETA_DECK = os.path.join(ROOT, "model", "behav", "beta.sp")
BUILD = os.path.join(ROOT, "build", "model")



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


def write_deck(overrides, build, deck, name):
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


def deck_echo(log, name):
    m = re.search(r"^%s\s*=\s*(\S+)" % name, log, re.M)
    if not m:
        raise RunError("figure %s missing from the ngspice log" % name)
    return float(m.group(1))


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
    ap.add_argument("what", choices=["beta"])
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="override a .param of model/behav/beta.sp")
    a = ap.parse_args(argv)
    ov = {}
    for p in a.param:
        k, _, v = p.partition("=")
        if not v:
            ap.error("--param wants NAME=VALUE")
        ov[k.strip()] = v.strip()
    try:
        figs = run_beta(ov)
    except RunError as e:
        print("error: %s" % e, file=sys.stderr)
        return 2
    for k, v in figs.items():
        print("%s = %s" % (k, ("%d" % v) if isinstance(v, int) else ("%.6g" % v)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
