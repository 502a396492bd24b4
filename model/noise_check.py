#!/usr/bin/env python3
"""A one-time check of the noise budget's ring method (model/noise.py), run by hand; not a CI row.

    python3 model/noise_check.py FIT_RUN_FOLDER [--periods 120] [--seed 7]

FIT_RUN_FOLDER is a fit bench's run folder at tt (signoff sim signoff/pukar.toml fit --corner tt:
build/signoff/pukar/sim/fit/tt or the like), which holds the corner's header.spice, the cells'
cells.spice and fit_points.json (the band in use for N = 8 and its VCTRL at 27 C). Work goes to
build/noise_check/.

1. The bench's own ring part at 27 C: the impulse sensitivity transient (charge kicks into a1) and
   .noise at the cycle's points (model/noise.py, Noise.ring): g(x) = Gamma/q_max of a1 and the
   white short-circuit noise current S_w of a1 at the cycle's points.
2. A transient of the same free-running ring (same fixture, band, VCTRL) with a seeded white noise
   current into each of the eight ring nodes: a trrandom Gaussian source (held TS = 10 ps, seed
   fixed by `set rndseed`; trnoise can't be seeded) of sigma = sqrt(S / (2 TS)), S the mean over the
   cycle of a1's white density S_w (stationary, so both sides see the same sources), through a
   unit VCCS. The ring's period jitter sigma_c is read from the rising zero crossings of a1 - a1b
   over `periods` periods after 12 settling ones (periods detrended by a straight line).
3. The ISF method's prediction for the same sources: eight independent white sources S, each on
   its node's g (a1's, shifted: the nodes are alike),
       sigma_c^2 = <g^2> S / (pi^2 f0^3)
   (L = 8 <g^2> S / (8 pi^2 df^2) and sigma_c^2 = L df^2 / f0^3).
Prints check_sigma_sim_ps, check_sigma_pred_ps, their ratio and the statistical uncertainty of the
simulated figure (1/sqrt(2 periods)). Exits non-zero when a run fails.

Run 2026-12-21 on the fit bench's tt run (signoff sim of commit 1250088), defaults: S_w 7.68e-23
A^2/Hz, g_rms 1.54e12 rad/C; simulated 0.528 ps over 121 periods, predicted 0.536 ps, ratio 0.986
(+-6.4 % statistical); 19.8 CPU-minutes (the noisy transient alone about 14: its sources step
every 10 ps).
"""
import argparse
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, noise  # noqa: E402
from model.run import BenchError, Corner  # noqa: E402

TS = 10e-12
SETTLE = 12


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("--periods", type=int, default=120)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    work = ROOT / "build" / "noise_check"
    work.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "fit_points.json"):
        if not (args.run / name).exists():
            print(f"noise_check: {args.run / name} is missing", file=sys.stderr)
            return 1
        shutil.copy(args.run / name, work / name)
    # the kit's OSDI models, as the kit's own .spiceinit loads them
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (work / ".spiceinit").write_text("".join(f"osdi '{osdi / m}'\n" for m in
                                             ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    os.environ.update(SIGNOFF_HEADER=str(work / "header.spice"), SIGNOFF_NETLIST=str(work / "cells.spice"),
                      SIGNOFF_DIR=str(work))
    points = json.loads((work / "fit_points.json").read_text())
    try:
        corner = Corner(args.corner)
        bench = fit.Bench(corner, BenchError)
        for t, b, s, f, i, vr, ib in points["ring"]:
            bench.ring[float(t)][(int(b), float(s))] = {"f": f, "i": i, "vr": vr, "ib": ib}
        temp = 27.0
        band, vk, _kvco = points["used"]["27.0"]["8"]
        near = min(bench.ring[temp], key=lambda p: (p[0] != band, abs(p[1] * bench.vdd - vk)))
        vr0 = bench.ring[temp][near]["vr"]
        fixture = fit.RING_FIXTURE.format(temp=temp)
        nz = noise.Noise(bench, BenchError)
        t0 = os.times()
        ring = nz.ring(temp, band, vk, vr0, fixture)
        s = float(np.mean(ring_white(ring)))
        g2 = float(np.mean(fourier_g(ring)(np.linspace(0, 1, 400, endpoint=False)) ** 2))
        f0 = ring["f_free"]
        pred = np.sqrt(g2 * s / (np.pi ** 2 * f0 ** 3))
        sim, n = simulate(bench, temp, band, vk, vr0, fixture, s, args.periods, args.seed, f0)
        t1 = os.times()
    except (BenchError, noise.NoiseError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    at = f"({args.corner}, 27 C, band {band}, VCTRL {vk:.4f} V, f {f0 / 1e6:.2f} MHz)"
    print(f"check_white_a1_a2_hz = {s:.4e} {at} (S_w of a1, mean over the cycle; each of 8 nodes)")
    print(f"check_g_rms_rad_per_c = {np.sqrt(g2):.4e} {at} (a1's Gamma/q_max, rms over the cycle)")
    print(f"check_sigma_sim_ps = {sim * 1e12:.4f} {at} (seeded trrandom sources, {n} periods, seed {args.seed})")
    print(f"check_sigma_pred_ps = {pred * 1e12:.4f} {at} (ISF method, the same sources)")
    print(f"check_ratio = {sim / pred:.4f} (simulated over predicted; statistical uncertainty "
          f"+-{100 / np.sqrt(2 * n):.1f} %)")
    print(f"check_cpu_min = {cpu / 60:.2f}")
    return 0


def ring_white(ring):
    """a1's white density at the cycle's points, as Noise.ring measured it."""
    return np.array([ring["n_white_a1"]])


def fourier_g(ring):
    return noise.fourier_fit(ring["x"], ring["g"], noise.HARMONICS)


def simulate(bench, temp, band, vk, vr0, fixture, s, periods, seed, f0):
    sigma = np.sqrt(s / (2 * TS))
    tg = 1 / f0
    step = min(TS, tg / noise.STEPS)
    stop = (SETTLE + periods + 1.5) * tg
    lines = [fixture]
    for k, n in enumerate(noise.RING_NODES):
        lines += [f"vrn{k} rn{k} 0 dc 0 trrandom(2 {TS:.3e} 0 1 0)", f"grn{k} 0 xdut.{n} rn{k} 0 {sigma:.6e}"]
    lines += [".control", "set num_threads=1", f"set rndseed={seed}"] + noise.band_params(band, vk, vr0)
    lines += ["save v(xdut.na1) v(xdut.na1b)", f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
              "wrdata check_ring.txt v(xdut.na1) v(xdut.na1b)", ".endc"]
    bench.deck("check_ring", "\n".join(lines) + "\n", temp, minutes=30)
    data = np.loadtxt(bench.corner.dir / "check_ring.txt", ndmin=2)
    t, d = data[:, 0], data[:, 1] - data[:, 3]
    rise = noise.crossings(t, d, 0.0)
    rise = rise[rise > SETTLE * tg]
    p = np.diff(rise)
    if len(p) < periods - 2:
        raise noise.NoiseError(f"check_ring: {len(p)} periods, {periods} asked")
    k = np.arange(len(p))
    p = p - np.polyval(np.polyfit(k, p, 1), k)
    return float(np.std(p, ddof=2)), len(p)


if __name__ == "__main__":
    sys.exit(main())
