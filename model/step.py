"""The step agreement: PUKAR's transistor loop against its behavioural model on the same reference steps
(the loop bench's second half, `python3 model/run.py loop`; figure loop.step_error_pct, row
`step_agreement` of the locked limits; the design review, D12; the specification's use case 3).

The loop bench (model/run.py, loop) runs the whole transistor core at the corner: lock with realignment
off (GEAR high), a +40 ps reference step and 20 periods, realignment on (RLG_EN, then GEAR low), and a
record of 50 periods that holds a +40 ps and a -40 ps step, each followed by 20 periods. Then, at the
same corner (benches share no results: the loop bench measures what its model uses):

  blocks      the pump (pfd and cp, VCTRL at VC_MID) at GEAR low and GEAR high: Icp and the PFD error
              (DN after UP) of zero charge, pz = offset + t_dn - t_up; the filter's R1, C1, C2 (.ac) at
              GEAR low, and its resistance at GEAR high (R1 in parallel with GEAR's RG); the divider's
              retime delay at N (model/fit.py's Bench decks, seconds each)
  ring        the ring's own line f = f_mid + Kvco (VCTRL - VC_MID), least squares over the core's
              acquisition in this run (from the release to the first step, realignment off): blocks of
              N a1 periods, each at the mean VCTRL over its span; no extra deck
  realignment beta and the injection's neutral point r from the core's own windows over the record,
              which the steps spread over about +-40 ps of error: the pull at a1 (judge_loop's
              a1_shift) against the ring's own error there (a1_pre_err), shift = beta (pre - r), least
              squares; p0, the mean of pre less the PFD error of the same period, ties a1 to the PFD
  start       the core's state 1 ns before a REF edge STARTS periods before the first step, or later (inside the
              lock run with realignment off): VCTRL, the C1 node, and the ring's phase from that
              period's PFD error
  model       model/behav/step.sp (the Verilog-A oscillator model/va/rpll_osc.va with its window,
              XSPICE logic) from those figures, through the transistor run's own sequence of steps,
              RLG_EN and GEAR at the same times; its injection's offset t_ofs = r - p0, so that its
              neutral point against the PFD error is the core's
  comparison  for each step: the PFD error in the STEP_PERIODS periods from the stepped edge, less the
              mean of the BASE periods before the step, in the core and in the model; the rms of their
              difference as a share of the step (40 ps): step_off_err_pct, step_on_up_err_pct,
              step_on_dn_err_pct, and the worst, step_error_pct. step.png in the bench's folder shows
              the three responses.

It prints every measured figure as `name = number`. Any deck that fails, a figure that cannot be
measured, or a response with a missing period raises the bench's error: no step_error_pct, the row
fails.

Run again on a finished loop run's folder (its loop.txt, loop_schedule.json, header.spice and
cells.spice; the model and the block decks only, seconds):

    python3 model/step.py build/signoff/step_tt/spec/loop/tt --corner tt
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

FREF = 50e6
DECK = ROOT / "model" / "behav" / "step.sp"
STARTS = 36             # the model starts at most this many periods before the first step (in the lock run)
MIN_STARTS = 20         # and at least this many (the first step's baseline periods and the model's own settling)
T_LEAD = 1e-9           # the model's time 0 is this long before a REF edge
PZ_MAX = 0.25e-9        # the deck's REFX pad (t_pad 300 ps) holds a delay within this
SPAN_J = 2              # the lasting pull's span ends this many a1 edges after the window's own
T_RST_MODEL = 200e-12   # the deck's PFD: reset delay (t_rst) and flop reset-to-output (t_frst); both
T_FRST_MODEL = 60e-12   # pulses stay on this long after the later edge


class StepError(RuntimeError):
    pass


# ---------------------------------------------------------------- arithmetic (tests/test_step.py)

def ring_line(t, v, a1, n, t0, t1, vmid):
    """The ring's line f = f_mid + kvco (V - vmid) from its a1 rising edges between t0 and t1: blocks of
    n periods, each at the mean of V(t) over its span. Returns (f_mid, kvco, rms residual, blocks)."""
    edges = a1[(a1 >= t0) & (a1 <= t1)]
    f, vm = [], []
    for k in range(0, edges.size - n, n):
        a, b = edges[k], edges[k + n]
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 3:
            continue
        f.append(n / (b - a))
        vm.append(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    f, vm = np.array(f), np.array(vm)
    if f.size < 10 or np.ptp(vm) < 1e-3:
        raise StepError(f"the ring's line: {f.size} blocks over {np.ptp(vm) * 1e3 if vm.size else 0:.2f} mV of VCTRL")
    kvco, f_mid = np.polyfit(vm - vmid, f, 1)
    rms = float(np.sqrt(np.mean((f - f_mid - kvco * (vm - vmid)) ** 2)))
    return float(f_mid), float(kvco), rms, f.size


def pull_fit(pre, shift):
    """beta and r of shift = beta (pre - r), least squares; returns (beta, r, rms residual)."""
    pre, shift = np.asarray(pre, dtype=float), np.asarray(shift, dtype=float)
    if pre.size < 5 or np.ptp(pre) < 10e-12:
        raise StepError(f"the pull's fit: {pre.size} windows over {np.ptp(pre) * 1e12 if pre.size else 0:.1f} ps of error")
    beta, cept = np.polyfit(pre, shift, 1)
    rms = float(np.sqrt(np.mean((shift - beta * pre - cept) ** 2)))
    return float(beta), float(-cept / beta), rms


def span_fit(a1, at, pre, n, j=SPAN_J):
    """beta of the lasting pull: at each window (REFI edge at), the span of n a1 periods from the edge
    j - n before the window's own a1 edge to the edge j after it holds that one window and starts and
    ends at the same place in the reference period, so the ring's own pattern within a period cancels;
    span = n P - beta (pre - r), least squares in pre. Returns (beta, rms residual, windows)."""
    a1, at, pre = np.asarray(a1, dtype=float), np.asarray(at, dtype=float), np.asarray(pre, dtype=float)
    spans, used = [], []
    for r, e in zip(at, pre):
        m = int(np.argmin(np.abs(a1 - r)))
        if m + j - n >= 0 and m + j < a1.size:
            spans.append(a1[m + j] - a1[m + j - n])
            used.append(e)
    spans, used = np.array(spans), np.array(used)
    if used.size < 5 or np.ptp(used) < 10e-12:
        raise StepError(f"the lasting pull's fit: {used.size} windows over {np.ptp(used) * 1e12 if used.size else 0:.1f} ps of error")
    slope, cept = np.polyfit(used, spans, 1)
    return float(-slope), float(np.sqrt(np.mean((spans - slope * used - cept) ** 2))), int(used.size)


def step_response(times, errors, t_step, base, periods, tref=1 / FREF):
    """The PFD error in the `periods` periods from the first comparison at or after t_step, less the mean
    of the `base` periods before it. times are the comparisons' (reference-side) edges; every one of
    those base + periods comparisons must be there, one a reference period apart."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    k = int(np.searchsorted(times, t_step))
    if k < base or k + periods > times.size:
        raise StepError(f"the step at {t_step * 1e6:.4f} us: {min(k, base)} periods before it and "
                        f"{max(0, times.size - k)} after it, not {base} and {periods}")
    span = times[k - base:k + periods]
    gaps = np.diff(span)
    if np.any(np.abs(gaps - tref) > tref / 4) or np.any(np.isnan(errors[k - base:k + periods])):
        raise StepError(f"the step at {t_step * 1e6:.4f} us: a period without its comparison")
    return errors[k:k + periods] - np.mean(errors[k - base:k])


def step_error_pct(response, model, step):
    """The rms difference of two step responses as a share (%) of the step."""
    response, model = np.asarray(response, dtype=float), np.asarray(model, dtype=float)
    if response.shape != model.shape or not response.size:
        raise StepError(f"responses of {response.size} and {model.size} periods")
    return float(100 * np.sqrt(np.mean((response - model) ** 2)) / abs(step))


def own_zero(iu, idn, t_on):
    """The PFD error (FB after REF) at which a tri-state pump of UP current iu and DN current idn, both on
    for t_on after the later edge (the reset's delay), gives no charge."""
    return t_on * (idn - iu) / (iu if idn >= iu else idn)


def start_phase(f, t_a3b):
    """(xs, ys) of the oscillator at time 0 such that a3b (phi = -pi/2) rises at t_a3b at frequency f."""
    phi = -np.pi / 2 - 2 * np.pi * f * t_a3b
    return float(np.cos(phi)), float(np.sin(phi))


# ---------------------------------------------------------------- blocks at the corner

def blocks(corner, temp, n, failure):
    """The pump in both gears, the filter in both gears and the divider's retime delay (fit.Bench)."""
    from model.fit import Bench

    class Geared(Bench):
        """fit.Bench with GEAR high in its pump and filter decks (their names end in _gear)."""
        gear = False

        def deck(self, name, body, temp, minutes=10):
            if self.gear:
                if "vgear gear 0 0" not in body:
                    raise failure(f"{name}: the deck has no GEAR source to raise")
                body = body.replace("vgear gear 0 0", "vgear gear 0 {vdd}")
                name += "_gear"
            return super().deck(name, body, temp, minutes)

    bench = Geared(corner, failure)
    out = {}
    try:
        for gear in (False, True):
            bench.gear = gear
            pump = bench.pump(temp)
            lpf = bench.filter(temp)
            tag = "g" if gear else ""
            out["icp" + tag] = pump["icp"]
            out["pz" + tag] = pump["offset"] + pump["t_dn"] - pump["t_up"]
            out["mismatch" + tag] = pump["mismatch"]
            out["r1" + tag] = lpf["r1"]
            if not gear:
                out.update(c1=lpf["c1"], c2=lpf["c2"])
            else:
                out.update(c1g=lpf["c1"], c2g=lpf["c2"])
        bench.gear = False
        out["t_rt"] = bench.divider(temp, n)
    except ValueError as error:
        raise failure(f"blocks: {error}") from None
    if out["r1g"] >= out["r1"]:
        raise failure(f"the filter: {out['r1g']:.4g} Ohm with GEAR high, not below R1 {out['r1']:.4g} Ohm")
    out["rg"] = out["r1"] * out["r1g"] / (out["r1"] - out["r1g"])
    out["cpu_s"] = sum(bench.cpu.values())
    return out


# ---------------------------------------------------------------- the model run

def compile_osc(folder):
    from model.behav import RunError, compile_va
    try:
        return compile_va(str(folder))
    except RunError as error:
        raise StepError(str(error)) from None


def model_run(folder, params, minutes=10):
    """model/behav/step.sp with its .params set, in folder; returns (events, VCTRL table, CPU s)."""
    from model.behav import read_vcd
    text = DECK.read_text()
    for key, value in params.items():
        pat = re.compile(r"^(\.param\s+%s\s*=\s*)(\S+)" % re.escape(key), re.M)
        if not pat.search(text):
            raise StepError(f"no .param {key} in {DECK.name}")
        text = pat.sub(lambda m: m.group(1) + f"{value:.12g}", text, count=1)
    (folder / "step_model.sp").write_text(text)
    for name in ("step_model.vcd", "step_model_vctrl.txt"):
        (folder / name).unlink(missing_ok=True)
    t0 = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", "step_model.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise StepError(f"the model ran over {minutes} minutes") from None
    t1 = os.times()
    log = done.stdout + done.stderr
    (folder / "step_model.log").write_text(log)
    if (done.returncode or re.search(r"^Error|failed!|simulation\(s\) aborted|Timestep too small", log, re.M)
            or not (folder / "step_model.vcd").exists()):
        raise StepError(f"the model's ngspice run failed; see {folder / 'step_model.log'}")
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    return read_vcd(str(folder / "step_model.vcd")), np.loadtxt(folder / "step_model_vctrl.txt", ndmin=2), cpu


def model_errors(ev, tref=1 / FREF):
    """The model's PFD error at each REFP edge: DIVRT rising less REFP rising (the nearest within T/2)."""
    from model.behav import pfd_errors
    return pfd_errors(ev, tref)


# ---------------------------------------------------------------- the agreement

def agreement(corner, run, wave, sched, failure=None):
    """Measure the blocks, fit, run the model through the transistor run's sequence and compare (the
    module's docstring). run is model/run.py's module; wave the transistor run's whole waveform;
    sched its times (loop_schedule.json)."""
    failure = failure or run.BenchError
    try:
        _agreement(corner, run, wave, sched, failure)
    except StepError as error:
        raise failure(f"step agreement: {error}") from None


def _agreement(corner, run, wave, sched, failure):
    n, vdd, tref = sched["n"], sched["vdd"], 1 / FREF
    vmid = 0.5 * vdd
    temp = float(os.environ.get("SIGNOFF_TEMP") or run.known()[1][corner.name]["temp"])
    missing = [k for k in ("t_step_off", "t_on", "t_gear", "t_step_on_up", "t_step_on_dn", "t_rel") if sched.get(k) is None]
    if missing:
        raise StepError(f"the run's schedule has no {', '.join(missing)}")
    # 1. blocks
    b = blocks(corner, temp, n, failure)
    for key, scale, unit in (("icp", 1e6, "ua"), ("icpg", 1e6, "ua"), ("pz", 1e12, "ps"), ("pzg", 1e12, "ps"),
                             ("mismatch", 100, "pct"), ("mismatchg", 100, "pct"), ("r1", 1e-3, "kohm"),
                             ("r1g", 1e-3, "kohm"), ("rg", 1e-3, "kohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"),
                             ("t_rt", 1e12, "ps")):
        print(f"step_{key}_{unit} = {b[key] * scale:.5g}")
    print(f"step_blocks_cpu_min = {b['cpu_s'] / 60:.3f}")
    # 2. the ring's line from the core's acquisition (realignment off, from two periods after the
    #    release to the first step)
    t = wave["time"]
    vc = wave["v(xcore.vctrl)"]
    a1 = run.crossings(t, wave["v(xcore.a1)"], vdd / 2)
    f_mid, kvco, f_rms, nblocks = ring_line(t, vc, a1, n, sched["t_rel"] + 2 * tref, sched["t_step_off"], vmid)
    print(f"step_ring_f_mid_mhz = {f_mid / 1e6:.4f}")
    print(f"step_ring_kvco_mhz_v = {kvco / 1e6:.3f}")
    print(f"step_ring_fit_rms_khz = {f_rms / 1e3:.2f}")
    print(f"step_ring_blocks = {nblocks}")
    # 3. beta and r from the record's windows, p0 from the same periods' PFD errors
    times, errors = run.pfd_errors(wave, vdd)
    at, pre, shift = run.a1_pulls(wave, vdd, n, sched["t_record"])
    beta_pull, r, pull_rms = pull_fit(pre, shift)
    beta, span_rms, spans = span_fit(a1, at, pre, n)
    near = [np.argmin(np.abs(times - a)) for a in at]
    if any(abs(times[k] - a) > tref / 4 for k, a in zip(near, at)):
        raise StepError("a window without the PFD comparison of its period")
    p0 = float(np.mean(pre - errors[near]))
    t_ofs = r - p0
    print(f"step_beta_pull = {beta_pull:.4f}")
    print(f"step_r_ps = {r * 1e12:.3f}")
    print(f"step_pull_fit_rms_ps = {pull_rms * 1e12:.3f}")
    print(f"step_pull_windows = {pre.size}")
    print(f"step_beta = {beta:.4f}")
    print(f"step_span_fit_rms_ps = {span_rms * 1e12:.3f}")
    print(f"step_span_windows = {spans}")
    print(f"step_pre_min_ps = {np.min(pre) * 1e12:.2f}")
    print(f"step_pre_max_ps = {np.max(pre) * 1e12:.2f}")
    print(f"step_p0_ps = {p0 * 1e12:.3f}")
    print(f"step_t_ofs_ps = {t_ofs * 1e12:.3f}")
    if not 0 < beta < 1:
        raise StepError(f"beta {beta:.3f} from the core's windows is outside (0, 1)")
    # 4. the start: 1 ns before REF edge j_s, STARTS periods before the first step
    j_step = int(round((sched["t_step_off"] - run.STEP - run.T_REF0) / tref))
    #    (later where the acquisition began less than STARTS periods before it: at least two periods
    #    after the release, and at least MIN_STARTS periods before the step)
    j_first = int(np.ceil((sched["t_rel"] + 2 * tref + T_LEAD - run.T_REF0) / tref))
    j_s = max(j_step - STARTS, j_first)
    t0 = run.ref_edge(j_s) - T_LEAD
    if t0 < sched["t_rel"] + 2 * tref - 1e-15 or j_step - j_s < MIN_STARTS:
        raise StepError(f"the model's start at {t0 * 1e6:.4f} us is before the acquisition or under "
                        f"{MIN_STARTS} periods before the first step")
    print(f"step_model_lead_periods = {j_step - j_s}")
    k0 = int(np.searchsorted(times, t0))
    e0 = errors[k0]
    if abs(times[k0] - t0 - T_LEAD) > tref / 4:
        raise StepError(f"no PFD comparison at the model's start ({t0 * 1e6:.4f} us)")
    v0 = float(np.interp(t0, t, vc))
    z0 = float(np.interp(t0, t, wave["v(xcore.xlpf.vc1)"]))
    f0 = f_mid + kvco * (v0 - vmid)
    xs0, ys0 = start_phase(f0, T_LEAD + e0)
    print(f"step_model_t0_us = {t0 * 1e6:.4f}")
    print(f"step_model_e0_ps = {e0 * 1e12:.2f}")
    print(f"step_model_vctrl0_v = {v0:.5f}")
    print(f"step_model_vc1_0_v = {z0:.5f}")
    # 5. the model through the run's sequence (times less t0)
    c0 = 100e-15
    stop = sched["t_stop"] - t0 + tref / 2     # half a period on: the last comparison complete
    currents = {}
    for tag in ("", "g"):
        iu, idn = b["icp" + tag] * (1 + b["mismatch" + tag] / 2), b["icp" + tag] * (1 - b["mismatch" + tag] / 2)
        currents.update({"iu" + tag: iu, "id" + tag: idn,
                         "pz" + tag: b["pz" + tag] - own_zero(iu, idn, T_RST_MODEL + T_FRST_MODEL)})
    for key in ("pz", "pzg"):
        if abs(currents[key]) > PZ_MAX:
            raise StepError(f"REFX's delay {currents[key] * 1e12:.1f} ps is beyond the model's {PZ_MAX * 1e12:.0f} ps")
    params = {**currents, "r1": b["r1"], "rg": b["rg"], "c1": b["c1"], "c2": b["c2"], "vcmid": vmid, "c0": c0, "i0": f_mid * c0, "gvc": kvco * c0,
              "beta": beta, "t_ofs": t_ofs, "vc0": v0, "vz0": z0, "xs0": xs0, "ys0": ys0, "tref": tref,
              "t_ref": T_LEAD, "step": run.STEP,
              "t_sw1": sched["t_step_off"] - run.STEP - tref / 4 - t0,
              "t_sw2": sched["t_sw_on_up"] - t0, "t_sw3": sched["t_sw_on_dn"] - t0,
              "t_on": sched["t_on"] - t0, "t_gear": sched["t_gear"] - t0, "t_stop": stop, "t_rt": b["t_rt"]}
    compile_osc(corner.dir)
    ev, vtab, cpu = model_run(corner.dir, params)
    print(f"step_model_cpu_s = {cpu:.1f}")
    mt, me = model_errors(ev)
    mt = mt + t0
    # 6. the three responses
    steps = (("off", sched["t_step_off"]), ("on_up", sched["t_step_on_up"]), ("on_dn", sched["t_step_on_dn"]))
    resp, worst = {}, 0.0
    for name, ts in steps:
        # a comparison's reference-side edge follows REF's by well under a quarter period in both
        tr = step_response(times, errors, ts - tref / 4, run.BASE, run.STEP_PERIODS)
        md = step_response(mt, me, ts - tref / 4, run.BASE, run.STEP_PERIODS)
        pct = step_error_pct(tr, md, run.STEP)
        resp[name] = (tr, md, pct)
        worst = max(worst, pct)
        print(f"step_{name}_err_pct = {pct:.3f}")
        print(f"step_{name}_peak_ps = {tr[np.argmax(np.abs(tr))] * 1e12:.2f}")
        print(f"step_{name}_model_peak_ps = {md[np.argmax(np.abs(md))] * 1e12:.2f}")
    print(f"step_error_pct = {worst:.3f}")
    plot(resp, corner.dir / "step.png", f"PUKAR step agreement, {corner.name}, N = {n}, band {sched.get('band')}: "
         f"model/step.py (loop bench)")
    (corner.dir / "step_responses.json").write_text(json.dumps(
        {k: {"transistor_ps": list(np.round(v[0] * 1e12, 3)), "model_ps": list(np.round(v[1] * 1e12, 3)),
             "err_pct": v[2]} for k, v in resp.items()}, indent=1) + "\n")


def plot(resp, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    labels = {"off": "+40 ps, realignment off (GEAR high)", "on_up": "+40 ps, realignment on",
              "on_dn": "-40 ps, realignment on"}
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.6), sharey=True)
    for axis, (name, (tr, md, pct)) in zip(axes, resp.items()):
        k = np.arange(tr.size)
        axis.plot(k, tr * 1e12, "o-", ms=3, lw=1, label="transistors")
        axis.plot(k, md * 1e12, "s--", ms=3, lw=1, label="model")
        axis.axhline(0, color="grey", lw=0.5)
        axis.set_title(f"{labels[name]}\nrms difference {pct:.1f} % of 40 ps", fontsize=8)
        axis.set_xlabel("reference periods from the step")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("PFD error less its baseline (ps)")
    axes[0].legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    """Run the agreement again on a finished loop run's folder (the module's docstring)."""
    import argparse
    parser = argparse.ArgumentParser(description="the step agreement on a finished loop run's folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    for name in ("loop.txt", "loop_schedule.json", "header.spice", "cells.spice"):
        if not (folder / name).exists():
            print(f"step.py: {folder / name} is missing", file=sys.stderr)
            return 1
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder))
    # the kit's device models load from signoff's ngspice init folder, beside the run's spec folder
    init = folder.parents[2] / "spice"
    if "SPICE_USERINIT_DIR" not in os.environ and init.is_dir():
        os.environ["SPICE_USERINIT_DIR"] = str(init)
    if "SIGNOFF_TEMP" not in os.environ:
        temp = re.search(r"^\.temp\s+(\S+)", (folder / "header.spice").read_text(), re.M)
        if temp:
            os.environ["SIGNOFF_TEMP"] = temp.group(1)
    import model.run as run
    sched = json.loads((folder / "loop_schedule.json").read_text())
    try:
        corner = run.Corner(args.corner)
        corner.vdd = sched["vdd"]
        wave = run.read_wrdata(folder / "loop.txt")
        agreement(corner, run, wave, sched)
    except run.BenchError as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
