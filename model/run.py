#!/usr/bin/env python3
"""PUKAR's command benches, as signoff runs them (signoff/pukar.toml).

    run.py loop [--corner NAME] [--kit NAME]

loop: at the corner that signoff sets ($SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR), measures the ring at the window centre to pick the band for 400 MHz and the
VCTRL that gives it, then runs the corner's whole transistor deck (ip/pukar_core.spice) from that
band with VCTRL preset: realignment off until lock, then realignment on. It prints, as
`name = number`: locked, power_mw, the PFD error and the ring's pre-realignment error at a1
(review D1), the band and the preset. Exits non-zero when a simulation fails.

fit (model/fit.py): ring, pump, filter and delays at -40, 27, 125 C; the oscillator's fit; bw_off, pm_off.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

LIMITS = ROOT / "signoff" / "pukar.limits.toml"
FREF = 50e6
N_DEFAULT = 8
VC_SHARES = {"lo": 0.35, "mid": 0.50, "hi": 0.65}  # window references, as shares of VDD (bias cell)


# ngspice's lines that void a run (as signoff reads them); a failed measure is checked where it is used
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|no such vector")


class BenchError(RuntimeError):
    """A simulation failed or could not be read: the bench exits non-zero."""


def known():
    """The kit and the corners that the locked limits name."""
    table = tomllib.loads(LIMITS.read_text())
    return table["kit"], {corner["name"]: corner for corner in table["corner"]}


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("command", choices=["loop", "fit"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    kit, corners = known()
    if args.kit is not None and args.kit != kit:
        parser.error(f"unknown kit {args.kit!r}: PUKAR is built on {kit} only")
    if args.corner not in corners:
        parser.error(f"unknown corner {args.corner!r}: the corners are {', '.join(corners)}")
    args.kit = kit
    return args


class Corner:
    """What signoff hands a command bench: header, cells, folder and the corner's supply."""

    def __init__(self, name):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff "
                             "(signoff sim signoff/pukar.toml loop --corner NAME)")
        self.name = name
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or known()[1][name]["vdd"])

    def deck(self, name, body, minutes=30):
        """Run one ngspice deck in the bench's folder; return its output. Any ngspice error raises."""
        path = self.dir / f"{name}.sp"
        path.write_text(f"* PUKAR {name} at {self.name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{body}\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
        log = done.stdout + done.stderr
        (self.dir / f"{name}.log").write_text(log)
        bad = [line for line in log.split("\n") if ERROR.search(line)]
        if done.returncode or bad:
            raise BenchError(f"{name}: ngspice failed ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {path.with_suffix('.log')}")
        return log


def bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# ---------------------------------------------------------------- ring measurement

# rlg_core alone, its pins loaded as in the core. Each run starts at an a1 rising edge
# (ring nodes and the shared node vr set by .ic), so a few periods give the frequency.
RING_FIXTURE = """
.param vc=0.6 b4=0 b3=0 b2=0 b1=0 b0=0 vr0=0.9
vdd vdd 0 {vdd}
vref ref 0 0
vwin win 0 0
vvc vctrl 0 {{vc}}
vb4 b4 0 {{b4*{vdd}}}
vb3 b3 0 {{b3*{vdd}}}
vb2 b2 0 {{b2*{vdd}}}
vb1 b1 0 {{b1*{vdd}}}
vb0 b0 0 {{b0*{vdd}}}
iib vdd ib 10u
xdut ref vctrl win b4 b3 b2 b1 b0 ib 0 0 a1 a1b a2 a2b a3b a4 refd refi vdd 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 15f
ca4 a4 0 10f
.ic v(xdut.na1)=0 v(xdut.na1b)={{vr0}} v(xdut.na2)={{vr0}} v(xdut.na2b)=0 v(xdut.na3)=0 v(xdut.na3b)={{vr0}}
+ v(xdut.na4)={{vr0/2}} v(xdut.na4b)={{vr0/2}} v(xdut.vr)={{vr0}}
"""


def ring_frequencies(corner, points, name, f_floor):
    """Frequencies (Hz) of the ring at each (band, vctrl) point, from one ngspice run.

    Each point is a short transient from an a1 rising edge; the frequency is timed between the
    second and fourth rising zero crossings of a1 - a1b, with a 40 ps maximum step (about 60
    steps a cycle), as the ring bench does.
    """
    lines = [RING_FIXTURE.format(vdd=corner.vdd), ".control", "set num_threads=1", f"let vrg = {0.74 * corner.vdd}"]
    for k, (band, vc) in enumerate(points):
        lines += [f"alterparam b{4 - i} = {bit}" for i, bit in enumerate(bits(band))]
        lines += [f"alterparam vc = {vc}", "alterparam vr0 = $&vrg", "reset", f"tran 40p {0.5e-9 + 3.5 / f_floor:.4e} 0 40p", "let d = v(xdut.na1) - v(xdut.na1b)",
                  f"meas tran ta_{k} when d=0 rise=2", f"meas tran tb_{k} when d=0 rise=4",
                  f"meas tran va_{k} avg v(xdut.vr) from=ta_{k} to=tb_{k}",
                  f"let fg = 2/(tb_{k} - ta_{k})", f"let vrg = va_{k}", f"print fg", "destroy all"]
    lines += [".endc"]
    text = corner.deck(name, "\n".join(lines), minutes=20)
    found = [float(m[1]) for m in re.finditer(r"(?m)^fg\s*=\s*(\S+)", text)]
    failed = re.findall(r"(?m)^\s*(?:error: measure\s+|.*meas.*\s)(t[ab]_\d+).*failed", text)
    if failed or len(found) != len(points):
        raise BenchError(f"{name}: the ring did not give two timed periods at every point "
                         f"({len(found)} of {len(points)}; failed: {', '.join(failed) or 'none'})")
    return found


def pick(corner, f_target, vc):
    """The band for f_target and the VCTRL preset: both bank ends at the window centre, the band
    that 1/f, linear in the code, points to, then it and its neighbours over the window."""
    from model.rpll import NoBandError, pick_band

    ends = ring_frequencies(corner, [(0, vc["mid"]), (31, vc["mid"])], "ring_ends", 0.4 * f_target)
    inverse = np.interp(1 / f_target, [1 / ends[0], 1 / ends[1]], [0, 31])
    guess = int(round(float(inverse)))
    for spread in (1, 3):
        candidates = list(range(max(0, guess - spread), min(31, guess + spread) + 1))
        points = [(band, v) for band in candidates for v in (vc["lo"], vc["mid"], vc["hi"])]
        table = {band: {} for band in candidates}
        for (band, v), f in zip(points, ring_frequencies(corner, points, f"ring_bands{spread}", 0.8 * f_target)):
            table[band][v] = f
        try:
            band, vpreset = pick_band(table, f_target, (vc["lo"], vc["hi"]))
            return band, vpreset, table
        except NoBandError as error:
            last = error
    raise BenchError(f"band pick: {last}")


# ---------------------------------------------------------------- the transistor loop

# The whole core at the corner. The operating point is taken with the ring's nodes held by .ic
# at an a1 rising edge, so the ring starts running at t = 0; PRESET holds VCTRL (and C1) at the
# preset while the pump is off; then the pump runs with realignment off; then RLG_EN is raised.
LOOP_DECK = """
.include "{root}/ip/pukar_core.spice"
vdd vdd 0 {vdd}
vref ref 0 {ref}
vnsel1 nsel1 0 {nsel1}
vnsel0 nsel0 0 {nsel0}
vb4 b4 0 {b4}
vb3 b3 0 {b3}
vb2 b2 0 {b2}
vb1 b1 0 {b1}
vb0 b0 0 {b0}
vpre preset 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel_end} 0)
vset vcset 0 {vpreset}
vcpen cpen 0 pwl(0 0 {t_rel} 0 {t_rel_end} {vdd})
vrlg rlg_en 0 pwl(0 0 {t_on} 0 {t_on_end} {vdd})
vpd pd 0 0
vgate gate 0 0
voen oen 0 {vdd}
* the ADC's sampling input
cadc clk_adc 0 0.5p
xcore ref nsel1 nsel0 b4 b3 b2 b1 b0 rlg_en preset vcset cpen pd gate oen clk_adc lk slip_up slip_dn vc_hi vc_lo
+ c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 pukar_core
.ic v(xcore.xrlg.na1)=0 v(xcore.xrlg.na1b)={vr0} v(xcore.xrlg.na2)={vr0} v(xcore.xrlg.na2b)=0
+ v(xcore.xrlg.na3)=0 v(xcore.xrlg.na3b)={vr0} v(xcore.xrlg.na4)={vr0h} v(xcore.xrlg.na4b)={vr0h}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* 10 GOhm from every node to ground: the lean flip-flops' dynamic nodes float at DC, and without it the
* operating point of the whole core fails gmin and source stepping (docs/notes/loop-operating-point.md);
* 0.1 nA a volt is far below every device's leakage and moves VCTRL by under 0.1 ps a period
option rshunt=1e10
tran 10p {t_stop} 0 50p
wrdata {name}.txt v(xcore.vctrl) v(xcore.up) v(xcore.dn) v(xcore.win) v(xcore.a1) v(xcore.refi) v(xcore.divrt) v(xcore.refd) i(vdd) v(clk_adc) v(lk) v(xcore.xrlg.vr)
.endc
"""


def loop_deck(corner, name, band, vpreset, vr0, ref, t_rel, t_on, t_stop, n, minutes=90):
    vdd, nsel, b = corner.vdd, n - 7, bits(band)
    body = LOOP_DECK.format(root=ROOT, vdd=vdd, ref=ref, nsel1=((nsel >> 1) & 1) * vdd, nsel0=(nsel & 1) * vdd,
                            b4=b[0] * vdd, b3=b[1] * vdd, b2=b[2] * vdd, b1=b[3] * vdd, b0=b[4] * vdd,
                            t_rel=t_rel, t_rel_end=t_rel + 1e-9, t_on=t_on, t_on_end=t_on + 1e-9,
                            vpreset=f"{vpreset:.5f}", vr0=f"{vr0:.4f}", vr0h=f"{vr0 / 2:.4f}", t_stop=t_stop, name=name)
    corner.deck(name, body, minutes=minutes)
    return read_wrdata(corner.dir / f"{name}.txt")


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation)."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def read_wrdata(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {data.shape} values, not a whole run")
    return {name: data[:, k] for k, name in enumerate(names)}


def judge_loop(wave, vdd, n, t_on, t_stop, periods=50):
    """The lock figures, from the loop's waveforms: see the module's docstring."""
    t = wave["time"]
    half = vdd / 2
    up = crossings(t, wave["v(xcore.up)"], half)
    dn = crossings(t, wave["v(xcore.dn)"], half)
    refd = crossings(t, wave["v(xcore.refd)"], half)
    win = crossings(t, wave["v(xcore.win)"], half)
    a1 = crossings(t, wave["v(xcore.a1)"], half)
    refi = crossings(t, wave["v(xcore.refi)"], half)
    tref = 1 / FREF
    start = t_stop - periods * tref
    # PFD error: DN rising (feedback) minus UP rising (reference) in each reference period
    errors, times = [], []
    for tu in up:
        near = dn[np.abs(dn - tu) < tref / 2]
        if near.size:
            errors.append(near[np.argmin(np.abs(near - tu))] - tu)
            times.append(tu)
    errors, times = np.array(errors), np.array(times)
    last = errors[times >= start]
    off = errors[(times >= t_on - 10 * tref) & (times < t_on)]
    windows = [np.count_nonzero((win >= r) & (win < r + tref)) for r in refd if start <= r < t_stop - tref]
    edges = a1[a1 >= start]
    f_mean = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 2 else 0.0
    f_target = n * FREF
    locked = (last.size >= periods - 2 and np.all(np.abs(last) <= 100e-12) and len(windows) >= periods - 2
              and all(w >= 1 for w in windows) and abs(f_mean / f_target - 1) <= 1e-3)
    power = -np.mean(wave["i(vdd)"][t >= start]) * vdd
    # the ring's own a1 edge, extrapolated from the four periods before each window, against the injected edge
    pre, shift = [], []
    period = 1 / f_target
    for r in refi[refi >= start]:
        before = a1[(a1 < r - period / 2) & (a1 > r - 6 * period)]
        after = a1[np.abs(a1 - r) < period / 2]
        if before.size >= 4 and after.size:
            slope = np.polyfit(np.arange(before.size), before, 1)
            own = np.polyval(slope, before.size)
            pre.append(own - r)
            shift.append(own - after[0])
    return {
        "locked": int(bool(locked)),
        "locked_off": int(bool(off.size >= 8 and np.all(np.abs(off) <= 100e-12))),
        "f_mean_mhz": f_mean / 1e6,
        "pfd_err_mean_ps": float(np.mean(last)) * 1e12 if last.size else float("nan"),
        "pfd_err_max_ps": float(np.max(np.abs(last))) * 1e12 if last.size else float("nan"),
        "win_per_period_min": min(windows) if windows else 0,
        "a1_pre_err_ps": float(np.mean(pre)) * 1e12 if pre else float("nan"),
        "a1_shift_ps": float(np.mean(shift)) * 1e12 if shift else float("nan"),
        "power_mw": power * 1e3,
    }, (times, errors)


def plot_lock(wave, pfd, t_on, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = wave["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(t, wave["v(xcore.vctrl)"], lw=0.8)
    axes[0].set_ylabel("VCTRL (V)")
    axes[1].plot(pfd[0] * 1e6, pfd[1] * 1e12, ".", ms=2)
    axes[1].set_ylabel("PFD error (ps)")
    axes[1].set_ylim(-500, 500)
    axes[2].plot(t, wave["v(xcore.win)"], lw=0.4)
    axes[2].set_ylabel("WIN (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(t_on * 1e6, color="grey", ls="--", lw=0.6)
        axis.grid(alpha=0.3)
    axes[0].set_title(title)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def loop(corner, n=N_DEFAULT):
    vdd = corner.vdd
    vc = {key: share * vdd for key, share in VC_SHARES.items()}
    f_target, tref = n * FREF, 1 / FREF
    # 1. the band for f_target and the VCTRL that gives it, from the ring alone
    band, vpreset, table = pick(corner, f_target, vc)
    print(f"band = {band}")
    print(f"vpreset = {vpreset:.4f}")
    print(f"f_band_mid_mhz = {table[band][vc['mid']] / 1e6:.3f}")
    vr0 = 0.74 * vdd
    # 2. probes of the whole core with PRESET holding VCTRL and the reference still (the design
    #    review's D12: start from the settled point). The first gives the ring's frequency in the
    #    core (bias cell, loads), which moves the preset by the band's measured gain; the second,
    #    at the corrected preset, where the divider's edges fall and the delays from REF to UP and
    #    from DIVRT to DN, so that the reference starts phase-aligned.
    first = loop_deck(corner, "loop_freq", band, vpreset, vr0, "0", t_rel=1, t_on=1, t_stop=30e-9, n=n, minutes=15)
    a1 = crossings(first["time"], first["v(xcore.a1)"], vdd / 2)
    if a1.size < 8:
        raise BenchError(f"probe: {a1.size} a1 edges in 30 ns; the ring does not run in the core")
    f_core = (a1.size - 5) / (a1[-1] - a1[4])
    curve = table[band]
    kvco = (curve[vc["hi"]] - curve[vc["lo"]]) / (vc["hi"] - vc["lo"])
    vpreset += (f_target - f_core) / kvco
    print(f"f_core_mhz = {f_core / 1e6:.3f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vpreset_core = {vpreset:.4f}")
    probe = loop_deck(corner, "loop_probe", band, vpreset, vr0, f"pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)",
                      t_rel=1, t_on=1, t_stop=60e-9, n=n, minutes=15)
    t, half = probe["time"], vdd / 2
    up = crossings(t, probe["v(xcore.up)"], half)
    divrt = crossings(t, probe["v(xcore.divrt)"], half)
    dn = crossings(t, probe["v(xcore.dn)"], half)
    if up.size < 1 or divrt.size < 2:
        raise BenchError(f"probe: {up.size} UP and {divrt.size} DIVRT edges in 60 ns; the core does not run")
    d_up = up[0] - 2.05e-9
    # DN rises after a DIVRT edge only where the PFD was reset before it (the REF edge at 2 ns resets it)
    after = [d - v for v in divrt for d in dn if 0 < d - v < 2e-9]
    if not after:
        raise BenchError("probe: DN did not follow DIVRT")
    d_dn = after[0]
    t_ref0 = divrt[0] + d_dn - d_up
    while t_ref0 < 1e-9:
        t_ref0 += n / f_target
    print(f"d_up_ps = {d_up * 1e12:.1f}")
    print(f"d_dn_ps = {d_dn * 1e12:.1f}")
    # 3. the loop: pump on after one reference period, realignment on after 0.3 us, then 1.1 us
    t_rel = t_ref0 + 1.5 * tref
    t_on = t_rel + 0.3e-6
    t_stop = t_on + 1.1e-6
    ref = f"pulse(0 {vdd} {t_ref0 - 50e-12:.4e} 100p 100p {tref / 2 - 100e-12:.4e} {tref:.4e})"
    wave = loop_deck(corner, "loop", band, vpreset, vr0, ref, t_rel, t_on, t_stop, n)
    figures, pfd = judge_loop(wave, vdd, n, t_on, t_stop)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot_lock(wave, pfd, t_on, corner.dir / "lock.png", f"PUKAR transistor loop, {corner.name}, N = {n}, band {band}")


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    try:
        corner = Corner(args.corner)
        if args.command == "fit":
            from model.fit import fit
            fit(corner, BenchError)
        else:
            loop(corner)
    except BenchError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
