"""The noise budget of the fit bench: PUKAR's integrated jitter with realignment on and off.

Called by the fit bench (model/fit.py) at each corner, at 27 C and at the corner's own temperature
(the locked limits' corner table) where that differs, with the blocks the bench has just measured
(the band in use for N = 8 and the VCTRL where it runs at 400 MHz, Icp, R1, C1, C2, t_d and the
pump's offset). Every deck runs at the corner's process and supply ($SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST: whatever rlg_core signoff gives, schematic or extracted).

1. The ring (Hajimiri's impulse sensitivity function). rlg_core fed by the bias cell as the fit
   bench's ring points are (RING_FIXTURE), band and VCTRL where it runs at 400 MHz, REF, WIN, RST, PD
   low (free running). ONE transient at 200 steps a cycle: the ring settles, then KICKS_A1 charge
   kicks of Q_A1 (a 10 ps current pulse; a1 holds q_max = C_a1 x swing, 230 fC at tt, so a kick
   is about 1 % of it) into the ring node a1, one every GAP_A1 periods at phases spread over one cycle, then
   KICKS_VR kicks of Q_VR into the ring's shared supply node vr (its current-fed supply: the vti
   source's noise reaches the ring there; the vrr follower rings for about 5 periods after such a
   kick, so these are read 9 periods after it). Each kick's phase shift is read from the zero crossings
   of a1 - a1b (a line through the crossings before the kick and one through those after it,
   compared at the kick) and gives g(x) = Gamma(x)/q_max = dphi/dq (rad/C) at its phase x
   (x = 0 at a1 - a1b rising). One node stands for all eight: the ring's four stages are the same
   cell with the same bank, latch and tap on every node, so each node's ISF is a1's shifted by a
   multiple of an eighth of the cycle (the complementary node by half), and its noise likewise;
   a1 also carries the reset device and the realignment switches (off), so it is the noisiest.
   Noise sources: at SNAPS points of one free-running cycle the eight ring nodes and vr are held
   by sources at their values in the transient (the cycle's bias points) and .noise gives the
   short-circuit noise current of each device into a1 (flicker and white apart, device by device)
   and into vr. Phase noise (Hajimiri, Lee, "A general theory of phase noise in electrical
   oscillators", white and flicker with the cyclostationary noise folded into Gamma):
       L_node(df) = [ <g^2 S_w> + sum_dev <g sqrt(S_fl,dev(df))>^2 ] / (8 pi^2 df^2)
   (<> the mean over the cycle's points), eight nodes and vr: L_ring = 8 L_a1 + L_vr. At vr only
   devices that put no noise into a ring node count (a stage's PMOS is counted at its ring node;
   found from .noise at every ring node at the first point). Gamma_rms and Gamma_dc are printed
   with q_max = C_a1 (a1's small-signal capacitance at the held points, mean) x a1's swing.
2. Edge paths, .noise at the edge's bias points: the reference buffer (REF to REFD inside rlg_core,
   the ring held by RST), the pfd (REFD to UP, FB to DN, loaded by the pump), the divider's retime
   (A3B to DIVRT, the retime buffer and flop only: the 2/3 cells' jitter is retimed away), and the
   output path (dcc and outbuf, A2 to CLK_ADC into 0.5 pF). A transient with a clean input edge
   gives, for every node that swings over SWING_MIN of VDD between the input's and the output's
   crossings, the time it crosses its own mid-swing and its slew SR there; with every node held
   at that instant, .noise gives its short-circuit noise current S_i (white S_w and flicker S_fl)
   and .ac its capacitance C. Its edge is moved by the charge of its noise over half its transition
   tau = swing/SR, against the charge C swing/2 that it moves (I = C SR):
       sigma_w^2 = S_w tau / (4 I^2),   S_t,fl(f) = S_fl(f) (tau / 2I)^2
   summed over the path's nodes. As phase noise of edges at rate f_e on a carrier f_c:
       L(f) = (2 pi f_c)^2 [ sigma_w^2 / f_e + S_t,fl(f) / 2 ]
   (f_c = f_e = fref at the PFD's input and for the reference buffer; f0 at the output pin).
3. The pump and R1: .noise of cp (the bias cell's IB2) with VCTRL held at its locked value, both
   switches on (the PFD's reset pulse, whose width t_on the pfd transient measures with REFD and FB
   together) and both off, and of lpf with VCTRL held (R1's noise through C1 is exactly a current
   at VCTRL). Referred to the PFD's input: S_theta = S_i,eff (2 pi / Icp)^2, with the pump's
   current gated by d = t_on fref: S_i,eff = d^2 S_on + d (1 - d) S_on,w + (1 - d) S_off.
4. The budget (model/rpll.py, the PUKAR architecture's "Model"): L_ring through H_beta/(1+G), the
   reference buffer through N (G + H_r)/(1+G), pump, R1, pfd and retime through N G/(1+G), the
   output path added at the output; each integrated over 10 kHz - 100 MHz,
   jitter = sqrt(2 int L df)/(2 pi f0). The periodic term (the design review, D3): a spur of
   S = 20 log10(beta f0 dt) dBc at +-fref, with dt the pump's measured offset (A3B after REFD at
   zero charge, through the divider's retime, the fit bench's pump_offset_ps at this temperature;
   untrimmed: ofscal is not built), adds sqrt(2) 10^(S/20)/(2 pi f0). beta is the fit bench's own,
   measured by its realignment part (model/realign.py) at the same temperature; the budget is also
   printed at every beta of BETAS, the range that the row realign_beta holds (0.6-0.9), for
   comparison (jitter_beta_ps; a low beta lets more ring noise through, a high one raises the spur).
   jitter_gain_db = 20 log10(jitter with realignment off (beta = 0, no periodic term) / jitter_ps).

Printed per temperature (each on its own line; jitter_ps and jitter_gain_db are judged): jitter_ps,
jitter_gain_db, jitter_off_ps, jitter_ring_ps, jitter_ref_ps, jitter_pump_ps, jitter_div_ps,
jitter_out_ps, jitter_periodic_ps, spur_pred_dbc, noise_beta, L_ring_1m_dbc (free running),
L_ring_white_1m_dbc, L_ring_flicker_corner_khz, isf_* figures, the edge paths' sigma, noise_cpu_min.
Any failed simulation, a kick whose shift can't be read, an ISF with fewer points than asked, or a
.noise with nan or no output raises the bench's failure: never a zero.
"""

import os
import re
import tomllib
from pathlib import Path

import numpy as np

from model.rpll import Rpll, jitter_from_L, periodic_jitter, spur_dbc

TWO_PI = 2.0 * np.pi
FREF = 50e6
N = 8
F0 = N * FREF
F_LO, F_HI = 10e3, 100e6          # the specification's band
BETAS = tuple(np.round(np.linspace(0.6, 0.9, 7), 3))   # the row realign_beta's range

# the impulse sensitivity transient
KICKS_A1 = 20                     # kicks into a1 (the method asks for 20-50 in one transient)
KICKS_VR = 4                      # kicks into vr (its ISF hardly moves over the cycle)
Q_A1 = 3e-15                      # C: a1 holds about 230 fC at tt (q_max = C_a1 x swing, printed)
Q_VR = 30e-15                     # C: vr carries 2 pF of decoupling: 30 fC is 15 mV there
KICK_W = 10e-12                   # s: kick width (2 ps edges)
GAP_A1, GAP_VR = 4, 14            # periods between kicks
SETTLE_A1, SETTLE_VR = 1.5, 9.0   # periods after a kick before its crossings are read (vr: the vrr follower rings for 5 periods)
LEAD = 14                         # periods before the first kick (vr settles; the cycle's points)
STEPS = 200                       # time steps a cycle (kit notes: 200 a cycle for jitter)
SNAPS = 8                         # the cycle's bias points for .noise
PHASE_GAP_MAX = 2.5 / KICKS_A1    # largest gap between a1 kicks' phases over the cycle
HARMONICS = 6                     # Fourier terms of g(x) fitted through the a1 kicks
NOISE_SWEEP = "dec 5 1k 10g"
SWING_MIN = 0.4                   # share of VDD a node must swing to count in an edge path
RETIME_SHORT = 1.75               # the retime's first transient: 1 ns + this many divider periods (DIVRT's second
                                  # rise came 0.26-1.52 periods in at every corner and temperature that runs it:
                                  # the fit bench's divider decks, CI run of 87cce7e)
RETIME_TAIL = 0.5e-9              # s: the transient past that edge that edge_path reads (its window: 0.2 ns)

# the cycle's symmetry: the eight ring nodes (rlg_core's names, as the fit bench's .ic)
RING_NODES = ("na1", "na1b", "na2", "na2b", "na3", "na3b", "na4", "na4b")


class NoiseError(ValueError):
    """A noise figure could not be made (the bench turns it into its failure)."""


# ---------------------------------------------------------------- arithmetic (tests/test_noise.py)

def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level (linear interpolation)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def edge_line(times, falling, index):
    """Least squares t = a + b m + c s through a window of zero crossings (m their running index,
    s = 1 for falling ones). Returns (a, b, c, rms residual)."""
    m, s, t = (np.asarray(x, dtype=float) for x in (index, falling, times))
    cols = [np.ones_like(m), m] + ([s] if 0 < s.sum() < len(s) else [])
    A = np.stack(cols, axis=1)
    p, *_ = np.linalg.lstsq(A, t, rcond=None)
    res = t - A @ p
    a, b = p[0], p[1]
    c = p[2] if len(p) > 2 else 0.0
    return a, b, c, float(np.sqrt(np.mean(res ** 2)))


def kick_shifts(rise, fall, kicks, settles, t_first, points=4):
    """Each kick's timing shift and phase from the zero crossings of a node pair.

    rise, fall: rising and falling crossing times; kicks: kick times (in order); settles: the time
    after each kick before its crossings count; t_first: where the free run before the first kick
    may be read. Returns [(x, dt, period, rms)] per kick: x the kick's phase (0 at a rising
    crossing), dt the shift of the crossings (positive: later). Raises NoiseError when a window
    holds fewer than `points` crossings."""
    t = np.concatenate([rise, fall])
    s = np.concatenate([np.zeros(len(rise)), np.ones(len(fall))])
    order = np.argsort(t)
    t, s = t[order], s[order]
    m = np.arange(len(t))
    out = []
    bounds = list(kicks) + [np.inf]
    for k, tk in enumerate(kicks):
        lo = t_first if k == 0 else kicks[k - 1] + settles[k - 1]
        before = (t > lo) & (t < tk)
        after = (t > tk + settles[k]) & (t < bounds[k + 1])
        if before.sum() < points or after.sum() < points:
            raise NoiseError(f"kick {k} at {tk * 1e9:.3f} ns: {before.sum()} crossings before it and "
                             f"{after.sum()} after it, {points} needed")
        ab, bb, cb, rb = edge_line(t[before], s[before], m[before])
        aa, ba, ca, ra = edge_line(t[after], s[after], m[after])
        first = m[t > tk][0]
        sf = s[t > tk][0]
        dt = (aa + ba * first + ca * sf) - (ab + bb * first + cb * sf)
        period = 2.0 * bb
        r0 = m[before & (s == 0)]
        if not len(r0):
            raise NoiseError(f"kick {k}: no rising crossing before it")
        t_rise = ab + bb * r0[-1]
        x = ((tk - t_rise) / period) % 1.0
        out.append((float(x), float(dt), float(period), max(rb, ra)))
    return out


def fourier_fit(x, y, harmonics):
    """Least-squares periodic fit y(x) = c0 + sum a_h cos(2 pi h x) + b_h sin(2 pi h x); returns a
    callable. Needs more points than 2 harmonics + 1."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) <= 2 * harmonics + 1:
        raise NoiseError(f"{len(x)} points cannot fit {harmonics} harmonics")

    def basis(z):
        z = np.asarray(z, dtype=float)
        cols = [np.ones_like(z)]
        for h in range(1, harmonics + 1):
            cols += [np.cos(TWO_PI * h * z), np.sin(TWO_PI * h * z)]
        return np.stack(cols, axis=-1)

    coef, *_ = np.linalg.lstsq(basis(x), y, rcond=None)
    return lambda z: basis(z) @ coef


def phase_gap(x):
    """The largest gap between phases x (in cycles) around the cycle."""
    z = np.sort(np.asarray(x, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate([z, [z[0] + 1.0]]))))


def isf_L(f, g, white, flicker):
    """Hajimiri's phase noise L(f) (linear, single sideband, per Hz) of one node.

    g: g(x_j) = Gamma/q_max (rad/C) at the cycle's points; white: S_w(x_j) (A^2/Hz, one-sided);
    flicker: {device: array [points, len(f)]} of S_fl at f. Returns an array over f."""
    g = np.asarray(g, dtype=float)
    f = np.asarray(f, dtype=float)
    w = np.mean(g ** 2 * np.asarray(white, dtype=float))
    fl = np.zeros_like(f)
    for s in flicker.values():
        fl = fl + np.mean(g[:, None] * np.sqrt(np.maximum(np.asarray(s, dtype=float), 0.0)), axis=0) ** 2
    return (w + fl) / (8.0 * np.pi ** 2 * f ** 2)


def edge_L(f, sigma_w2, st_fl, f_carrier, f_edges):
    """Phase noise (linear, per Hz) of edges at rate f_edges with white timing variance sigma_w2
    (s^2 an edge) and slow timing noise st_fl(f) (s^2/Hz, one-sided), on a carrier f_carrier."""
    return (TWO_PI * f_carrier) ** 2 * (sigma_w2 / f_edges + 0.5 * np.asarray(st_fl, dtype=float))


def gated_current(f, s_on, s_off, duty, s_on_white):
    """The pump's output current noise with its sources switched to VCTRL a share `duty` of the
    time: slow (flicker) parts scale with duty^2, white ones with duty."""
    return duty ** 2 * np.asarray(s_on) + duty * (1.0 - duty) * s_on_white + (1.0 - duty) * np.asarray(s_off)


def lin_db(x):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(x)


def budget(loop, f, L_ring, L_ref, L_in, L_out, spur=None):
    """rms jitter (s) of each source through the realigned-PLL transfers of `loop` (an Rpll)
    over the grid f (10 kHz - 100 MHz), and their rss with the periodic term of a spur of `spur`
    dBc (None: none). L_* are linear arrays over f (L_in: a dict of parts referred to the PFD's
    input). Returns a dict of seconds."""
    def rms(L):
        return jitter_from_L(f, lin_db(np.maximum(L, 1e-300)), loop.f0)
    tv = np.abs(loop.T_vco(f)) ** 2
    tr = np.abs(loop.T_ref(f)) ** 2
    ti = np.abs(loop.T_in(f)) ** 2
    out = {"ring": rms(tv * L_ring), "ref": rms(tr * L_ref), "out": rms(L_out)}
    for name, L in L_in.items():
        out[name] = rms(ti * L)
    out["periodic"] = periodic_jitter(spur, loop.f0) if spur is not None else 0.0
    out["total"] = float(np.sqrt(sum(v ** 2 for v in out.values())))
    return out


# ---------------------------------------------------------------- reading ngspice's files

def read_raw(path):
    """An ASCII rawfile of ngspice: {name: array} (columns of equal name are summed in power only
    where the caller asks; here the last one wins except for names ending in _flicker, kept as a
    list) plus the plot's vector types in '_types'."""
    text = Path(path).read_text().split("\n")
    nvar = npts = None
    names, types = [], []
    k = 0
    while k < len(text):
        line = text[k]
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(nvar):
                parts = text[k + 1 + j].split()
                name = parts[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                types.append(parts[2] if len(parts) > 2 else "")
            k += nvar
        elif line.startswith("Values:"):
            break
        k += 1
    if nvar is None or npts is None or not names:
        raise NoiseError(f"{path}: not an ngspice rawfile")
    vals = []
    for line in text[k + 1:]:
        line = line.strip()
        if not line:
            continue
        parts = line.split()
        vals.append(float(parts[-1].split(",")[0]))
    if len(vals) != nvar * npts:
        raise NoiseError(f"{path}: {len(vals)} values, not {nvar} x {npts}")
    data = np.array(vals).reshape(npts, nvar)
    out = {"_types": dict(zip(names, types)), "_cols": []}
    for j, name in enumerate(names):
        out["_cols"].append((name, data[:, j]))
        out[name] = data[:, j]
    return out


def device_noise(raw):
    """Per-device output noise of a .noise run with its summary (ngspice's onoise_DEV vectors):
    {device: (total power, flicker power)} arrays over frequency, power in V^2/Hz (= A^2/Hz through
    the bench's unit CCVS)."""
    cols = [(n, v) for n, v in raw["_cols"] if n.startswith("onoise_") and n != "onoise_spectrum"]
    names = {n for n, _ in cols}
    # a name that another name extends by "_..." is a device's total; the extensions are its parts
    kids = {n for n in names if any(n[:i] in names for i in range(len(n)) if n[i] == "_")}
    devices = sorted(names - kids)
    # a device's total is its own column; its flicker, the sum of its *_flicker columns
    out = {}
    for d in devices:
        total = raw[d] ** 2
        fl = sum((v ** 2 for n, v in cols if n.startswith(d + "_") and n.endswith("_flicker")), np.zeros_like(total))
        out[d[len("onoise_"):]] = (total, np.minimum(fl, total))
    return out


def loglog(f_new, f, s):
    """Interpolate a positive spectrum s(f) on log-log axes (floor at 1e-60)."""
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(s, 1e-60))))


def white_level(f, s):
    """The white level of a spectrum: its least value over 100 MHz - 3 GHz."""
    sel = (f >= 1e8) & (f <= 3e9)
    if not sel.any():
        raise NoiseError("the noise sweep does not reach 100 MHz - 3 GHz")
    return float(np.min(s[sel]))


def check_spectrum(name, f, s):
    if len(f) < 10 or not np.all(np.isfinite(s)) or np.all(s == 0):
        raise NoiseError(f"{name}: .noise gave no usable output ({len(f)} points)")


# ---------------------------------------------------------------- decks

def ring_temps(corner_name):
    """27 C and the corner's own temperature (the locked limits' corner table), once each."""
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "pukar.limits.toml").read_text())
    own = [c.get("temp") for c in limits["corner"] if c["name"] == corner_name]
    temps = [27.0]
    if own and own[0] is not None and float(own[0]) != 27.0:
        temps.append(float(own[0]))
    return temps


def band_params(band, vc, vr0):
    bits = [(band >> b) & 1 for b in (4, 3, 2, 1, 0)]
    return [f"alterparam b{4 - i} = {bit}" for i, bit in enumerate(bits)] + \
        [f"alterparam vc = {vc:.6f}", f"alterparam vr0 = {vr0:.4f}", "reset"]


def pulse_train(times, charge, width=KICK_W, edge=2e-12):
    """PWL of trapezoid current pulses of `charge` each, starting at `times`."""
    amp = charge / (width - edge)
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.6e} 0", f"{t + edge:.6e} {amp:.6e}", f"{t + width - edge:.6e} {amp:.6e}", f"{t + width:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


class Noise:
    """The noise budget at one corner, for the fit bench's Bench (its decks and measurements)."""

    def __init__(self, bench, failure):
        self.bench, self.failure = bench, failure
        self.corner, self.vdd = bench.corner, bench.vdd

    def deck(self, name, body, temp, minutes=15):
        return self.bench.deck(name, body, temp, minutes=minutes)

    # ---- 1. the ring
    def ring(self, temp, band, vk, vr0, fixture):
        """The ISF transient and the cycle's .noise: returns a dict of the ring's figures and
        L_ring(f) as a callable (linear)."""
        tag = temp_tag(temp)
        tg = 1.0 / F0
        step = tg / STEPS
        t0 = LEAD * tg
        xs = [k / KICKS_A1 for k in range(KICKS_A1)]       # in order: every gap is GAP_A1 periods or more
        ka = [t0 + (k * GAP_A1 + x) * tg for k, x in enumerate(xs)]
        t1 = t0 + (KICKS_A1 + 1) * GAP_A1 * tg                # one slot free after the last a1 kick
        kv = [t1 + (j * GAP_VR + j / KICKS_VR) * tg for j in range(KICKS_VR)]
        stop = t1 + KICKS_VR * GAP_VR * tg + 0.5 * tg
        saves = " ".join(f"v(xdut.{n})" for n in RING_NODES) + " v(xdut.vr) v(a2) v(a3b)"
        body = fixture + f"""
ika1 0 xdut.na1 {pulse_train(ka, Q_A1)}
ikvr 0 xdut.vr {pulse_train(kv, Q_VR)}
.control
set num_threads=1
{chr(10).join(band_params(band, vk, vr0))}
save {saves}
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata isf_{tag}.txt {saves}
.endc
"""
        self.deck(f"isf_{tag}", body, temp, minutes=30)
        data = np.loadtxt(self.corner.dir / f"isf_{tag}.txt", ndmin=2)
        names = saves.split()
        if data.shape[0] < 1000 or data.shape[1] != 2 * len(names):
            raise NoiseError(f"isf_{tag}.txt: {data.shape} values, not a whole run")
        t = data[:, 0]
        v = {n: data[:, 2 * k + 1] for k, n in enumerate(names)}
        d = v["v(xdut.na1)"] - v["v(xdut.na1b)"]
        rise, fall = crossings(t, d, 0.0), crossings(t, d, 0.0, rising=False)
        kicks = ka + kv
        settles = [SETTLE_A1 * tg] * KICKS_A1 + [SETTLE_VR * tg] * KICKS_VR
        shifts = kick_shifts(rise, fall, kicks, settles, t_first=(LEAD - 5) * tg)
        free = (rise > (LEAD - 5) * tg) & (rise < t0)
        period = float(np.mean(np.diff(rise[free]))) if free.sum() > 2 else np.nan
        if not np.isfinite(period):
            raise NoiseError("the ring gave too few free periods before the first kick")
        resid = max(s[3] for s in shifts)
        xa = np.array([s[0] for s in shifts[:KICKS_A1]])
        ga = np.array([-TWO_PI * s[1] / s[2] / Q_A1 for s in shifts[:KICKS_A1]])
        xv = np.array([s[0] for s in shifts[KICKS_A1:]])
        gv = np.array([-TWO_PI * s[1] / s[2] / Q_VR for s in shifts[KICKS_A1:]])
        if len(xa) != KICKS_A1 or len(xv) != KICKS_VR or not (np.all(np.isfinite(ga)) and np.all(np.isfinite(gv))):
            raise NoiseError(f"the ISF has {len(xa)} a1 and {len(xv)} vr points, {KICKS_A1} and {KICKS_VR} asked")
        if phase_gap(xa) > PHASE_GAP_MAX:
            raise NoiseError(f"the a1 kicks leave {phase_gap(xa):.3f} of the cycle without a point "
                             f"(at most {PHASE_GAP_MAX:.3f}): the ISF has fewer points than asked over the cycle")
        g_a1 = fourier_fit(xa, ga, HARMONICS)
        g_vr = fourier_fit(xv, gv, 1)
        # the cycle's bias points: SNAPS phases after a rising crossing in the free run
        r0 = rise[(rise > (LEAD - 5) * tg) & (rise < (LEAD - 3) * tg)]
        if not len(r0):
            raise NoiseError("no rising crossing to anchor the cycle's points")
        xsnap = np.arange(SNAPS) / SNAPS
        tsnap = r0[0] + xsnap * period
        hold = {n: np.interp(tsnap, t, v[f"v(xdut.{n})"]) for n in RING_NODES + ("vr",)}
        swing = float(np.max(v["v(xdut.na1)"][t > t0 - 2 * tg]) - np.min(v["v(xdut.na1)"][t > t0 - 2 * tg]))
        # the A2 and A3B taps' slew (output path and divider inputs), at their mid-swing
        taps = {}
        for n in ("v(a2)", "v(a3b)"):
            w = (t > (LEAD - 5) * tg) & (t < t0)
            tc = crossings(t[w], v[n][w], self.vdd / 2)
            if not len(tc):
                raise NoiseError(f"{n} does not switch in the free run")
            dv = np.gradient(v[n][w], t[w])
            taps[n] = float(np.interp(tc[0], t[w], dv))
        nz = self.ring_noise(temp, band, vk, vr0, fixture, hold)
        fgrid, a1, vr, cap = nz
        g_pts = g_a1(xsnap)
        gv_pts = g_vr(xsnap)

        def L_ring(f):
            f = np.asarray(f, dtype=float)
            la1 = isf_L(f, g_pts, a1["white"], {k: np.array([loglog(f, fgrid, s) for s in v_]) for k, v_ in a1["flicker"].items()})
            lvr = isf_L(f, gv_pts, vr["white"], {k: np.array([loglog(f, fgrid, s) for s in v_]) for k, v_ in vr["flicker"].items()})
            return 8.0 * la1 + lvr, 8.0 * la1, lvr

        grid = np.linspace(0, 1, 400, endpoint=False)
        qmax = cap * swing
        res = {
            "period": period, "f_free": 1.0 / period, "resid": resid, "swing": swing, "c_a1": cap, "qmax": qmax,
            "g_rms": float(np.sqrt(np.mean(g_a1(grid) ** 2))), "g_dc": float(np.mean(g_a1(grid))),
            "g_vr": float(np.mean(g_vr(grid))), "x": xa, "g": ga, "xv": xv, "gv": gv,
            "L": L_ring, "sr_a2": taps["v(a2)"], "sr_a3b": taps["v(a3b)"],
            "n_white_a1": float(np.mean(a1["white"])), "n_white_vr": float(np.mean(vr["white"])),
            "fit_rms": float(np.sqrt(np.mean((g_a1(xa) - ga) ** 2)) / np.sqrt(np.mean(ga ** 2))),
        }
        return res

    def ring_noise(self, temp, band, vk, vr0, fixture, hold):
        """.noise at the cycle's points: a1's and vr's short-circuit noise, device by device."""
        tag = temp_tag(temp)
        nodes = RING_NODES + ("vr",)
        lines = [fixture, "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
        for n in nodes:
            lines += [f"vh_{n} xdut.{n} 0 dc {hold[n][0]:.6f}", f"ho_{n} o_{n} 0 vh_{n} 1"]
        ctl = [".control", "set num_threads=1", "set filetype=ascii"] + band_params(band, vk, vr0)
        runs = 0
        # every ring node at the first point (which devices reach a ring node), then a1 and vr at each,
        # point by point: one hold and one capacitance reading (ac) a point
        jobs = [(0, n) for n in RING_NODES + ("vr",)] + [(j, n) for j in range(1, SNAPS) for n in ("na1", "vr")]
        last = None
        for j, n in jobs:
            if j != last:
                ctl += [f"alter vh_{m} dc = {hold[m][j]:.6f}" for m in nodes]
                ctl += ["alter @vh_na1[acmag] = 1", "ac lin 1 1e9 1e9",
                        f"let cap_{j} = abs(imag(i(vh_na1)))/(2*pi*1e9)", f"print cap_{j}", "alter @vh_na1[acmag] = 0"]
                last = j
            runs += 1
            ctl += [f"noise v(o_{n}) vnin {NOISE_SWEEP} 1", f"setplot noise{2 * runs - 1}",
                    f"write rn_{tag}_{j}_{n}.raw", "setplot const"]
        ctl += [".endc"]
        body = "\n".join(lines + ctl) + "\n"
        log = self.deck(f"ringnoise_{tag}", body, temp, minutes=15)
        caps = {int(j): float(x) for j, x in re.findall(r"^cap_(\d+)\s*=\s*(\S+)", log, re.M)}
        caps = [caps[j] for j in sorted(caps)]
        if len(caps) != SNAPS or not all(np.isfinite(caps)) or min(caps) <= 0:
            raise NoiseError(f"ringnoise_{tag}: a1's capacitance read at {len(caps)} of {SNAPS} points")
        spectra = {}
        for j, n in jobs:
            raw = read_raw(self.corner.dir / f"rn_{tag}_{j}_{n}.raw")
            f = raw["frequency"]
            check_spectrum(f"rn_{tag}_{j}_{n}", f, raw.get("onoise_spectrum", np.array([])))
            spectra[(j, n)] = (f, device_noise(raw), raw["onoise_spectrum"] ** 2)
        fgrid = spectra[(0, "na1")][0]
        # devices that put noise into a ring node: counted there, not at vr
        ring_devs = set()
        for n in RING_NODES:
            for dev, (tot, _fl) in spectra[(0, n)][1].items():
                vr_tot = spectra[(0, "vr")][1].get(dev, (np.zeros_like(tot),))[0]
                if np.sum(tot) > 0.1 * np.sum(vr_tot) and np.sum(tot) > 0:
                    ring_devs.add(dev)

        def node(n, exclude=()):
            white, flicker = [], {}
            for j in range(SNAPS):
                f, devs, total = spectra[(j, n)]
                keep = {d: v for d, v in devs.items() if d not in exclude}
                tot_w = 0.0
                for d, (tot, fl) in keep.items():
                    tot_w += white_level(f, tot - fl)
                    flicker.setdefault(d, [np.zeros_like(f) for _ in range(SNAPS)])[j] = fl
                white.append(tot_w)
            # devices with no flicker anywhere drop out
            flicker = {d: s for d, s in flicker.items() if any(np.any(x > 0) for x in s)}
            return {"white": np.array(white), "flicker": flicker}

        a1 = node("na1")
        vr = node("vr", exclude=ring_devs)
        if not np.all(np.isfinite(a1["white"])) or not np.all(a1["white"] > 0):
            raise NoiseError(f"ringnoise_{tag}: a1's white noise is not positive at every point")
        return fgrid, a1, vr, float(np.mean(caps))

    # ---- 2. edge paths
    def edge_tran(self, name, temp, fixed, drive, tran):
        """The transient of an edge path: every node voltage but the devices' own inner nodes
        (a 2 ps transient without an operating point lists them first), as an ASCII rawfile."""
        body = fixed + drive + f"""
.control
set num_threads=1
set filetype=ascii
tran 1p 2p 0 1p uic
write {name}_op.raw
.endc
"""
        self.deck(f"{name}_op", body, temp)
        op = read_raw(self.corner.dir / f"{name}_op.raw")
        nodes = [n for n, ty in op["_types"].items() if ty == "voltage" and "#" not in n
                 and not re.search(r"\.\d+$", n)]
        save = " ".join(f"v({n})" for n in nodes)
        body = fixed + drive + f"""
.control
set num_threads=1
set filetype=ascii
save {save}
{tran}
write {name}_tran.raw
.endc
"""
        self.deck(f"{name}_tran", body, temp)
        return read_raw(self.corner.dir / f"{name}_tran.raw")

    def edge_path(self, name, temp, fixed, drive, tran, t_in, t_out, keep, hold_top, sources, raw=None):
        """Timing noise of one edge path (see the module's docstring, 2): returns (sigma_w2,
        f grid, S_t,fl(f), the nodes counted, the transient) with t_in(raw) and t_out(raw, t_in)
        giving the input's and the output's crossing times. keep(node) says which nodes may count;
        hold_top the top-level nodes to hold besides the cells' inner ones (names with a dot);
        raw, the transient if it has been run already."""
        if raw is None:
            raw = self.edge_tran(name, temp, fixed, drive, tran)
        t = raw["time"]
        ta = t_in(raw)
        tb = t_out(raw, ta)
        if not (np.isfinite(ta) and np.isfinite(tb) and tb > ta):
            raise NoiseError(f"{name}: no input edge followed by an output edge")
        # a kit device's own inner nodes (a cap_cmim's series terminal, "X.1") are neither held nor
        # counted: held apart from their node, the device's tiny series resistance would put its
        # whole short-circuit noise between the two holds
        volts = [n for n, ty in raw["_types"].items() if ty == "voltage" and "#" not in n
                 and not re.search(r"\.\d+$", n)]
        held = [n for n in volts if ("." in n or n in hold_top) and n not in sources]
        win = (t > ta - 0.2e-9) & (t < tb + 0.2e-9)
        picked = []
        for n in volts:
            if not keep(n):
                continue
            v = raw[n][win]
            lo, hi = float(np.min(v)), float(np.max(v))
            if hi - lo < SWING_MIN * self.vdd:
                continue
            mid = 0.5 * (lo + hi)
            tc = np.concatenate([crossings(t[win], v, mid), crossings(t[win], v, mid, rising=False)])
            tc = tc[(tc >= ta) & (tc <= tb + 1e-12)]
            if not len(tc):
                continue
            tk = float(np.min(tc))
            sr = abs(float(np.interp(tk, t, np.gradient(raw[n], t))))
            picked.append((n, tk, sr, hi - lo))
        if not picked:
            raise NoiseError(f"{name}: no node of the path switches between its input and output edges")
        lines = [fixed, "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
        hname = {n: f"vh{k}" for k, n in enumerate(held)}
        for n in held:
            lines.append(f"{hname[n]} {n} 0 dc 0")
        ctl = [".control", "set num_threads=1", "set filetype=ascii"]
        for k, (n, tk, sr, sw) in enumerate(picked):
            if n not in hname:
                raise NoiseError(f"{name}: node {n} switches but cannot be held")
            lines.append(f"ho{k} o{k} 0 {hname[n]} 1")
            ctl += [f"alter {hname[m]} dc = {float(np.interp(tk, t, raw[m])):.6f}" for m in held]
            ctl += [f"alter @{hname[n]}[acmag] = 1", "ac lin 1 1e9 1e9",
                    f"let c{k} = abs(imag(i({hname[n]})))/(2*pi*1e9)", f"print c{k}", f"alter @{hname[n]}[acmag] = 0",
                    f"noise v(o{k}) vnin {NOISE_SWEEP}", f"setplot noise{2 * k + 1}",
                    f"wrdata {name}_n{k}.txt onoise_spectrum", "setplot const"]
        ctl += [".endc"]
        log = self.deck(f"{name}_noise", "\n".join(lines + ctl) + "\n", temp)
        sigma_w2, fgrid, st_fl, counted = 0.0, None, None, []
        for k, (n, tk, sr, sw) in enumerate(picked):
            c = re.findall(rf"^c{k}\s*=\s*(\S+)", log, re.M)
            data = np.loadtxt(self.corner.dir / f"{name}_n{k}.txt", ndmin=2)
            if not c or data.shape[0] < 10:
                raise NoiseError(f"{name}: node {n} gave no capacitance or no noise")
            cap = float(c[-1])
            f, s = data[:, 0], data[:, 1] ** 2
            check_spectrum(f"{name} node {n}", f, s)
            if not (cap > 0 and sr > 0):
                raise NoiseError(f"{name}: node {n} has C {cap:.3g} F, slew {sr:.3g} V/s")
            sw_level = white_level(f, s)
            fl = np.maximum(s - sw_level, 0.0)
            current = cap * sr
            tau = sw / sr
            sigma_w2 += sw_level * tau / (4.0 * current ** 2)
            fgrid = f if fgrid is None else fgrid
            st_fl = (0 if st_fl is None else st_fl) + fl * (tau / (2.0 * current)) ** 2
            counted.append((n, cap, sr, np.sqrt(sw_level * tau / (4.0 * current ** 2))))
        return sigma_w2, fgrid, st_fl, counted, raw

    # ---- 3. the pump and R1
    def pump(self, temp, vk):
        tag = temp_tag(temp)
        vdd = self.vdd
        body = f"""
.temp {temp}
vdd vdd 0 {{vdd}}
vlo lo 0 0
xbias lo ib1 ibo ib3 ib4 ib5 vclo vcmid vchi vdd 0 bias
vib ibo ib 0
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
ven en 0 {{vdd}}
vgear gear 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xcp up upb dn dnb en gear vc ib vdd 0 cp
vhc vc 0 {vk:.6f}
hoc oc 0 vhc 1
vpre preset 0 0
vset vcset 0 {vk:.6f}
xlpf vl preset gear vcset vdd 0 lpf
vhl vl 0 {vk:.6f}
hol ol 0 vhl 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
.control
set num_threads=1
noise v(oc) vnin {NOISE_SWEEP}
setplot noise1
wrdata pump_on_{tag}.txt onoise_spectrum
setplot const
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
noise v(oc) vnin {NOISE_SWEEP}
setplot noise3
wrdata pump_off_{tag}.txt onoise_spectrum
setplot const
noise v(ol) vnin {NOISE_SWEEP}
setplot noise5
wrdata lpf_noise_{tag}.txt onoise_spectrum
.endc
"""
        self.deck(f"pumpnoise_{tag}", body, temp)
        out = {}
        for part in ("pump_on", "pump_off", "lpf_noise"):
            data = np.loadtxt(self.corner.dir / f"{part}_{tag}.txt", ndmin=2)
            f, s = data[:, 0], data[:, 1] ** 2
            check_spectrum(f"{part}_{tag}", f, s)
            out[part] = (f, s)
        return out

    # ---- the fixtures of the edge paths
    def refbuf(self, temp, band, vk):
        tag = temp_tag(temp)
        vdd = self.vdd
        bits = [(band >> b) & 1 for b in (4, 3, 2, 1, 0)]
        fixed = f"""
.temp {temp}
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vvc vctrl 0 {vk:.6f}
""" + "".join(f"vb{4 - i} b{4 - i} 0 {bit * vdd}\n" for i, bit in enumerate(bits)) + """
xbias lo ibo ib2 ib3 ib4 ib5 vclo vcmid vchi vdd 0 bias
vib ibo ib 0
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xdut ref vctrl lo b4 b3 b2 b1 b0 ib hi lo a1 a1b a2 a2b a3b a4 refd refi clkr vddr 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 15f
ca4 a4 0 10f
crefd refd 0 10f
crefi refi 0 10f
cclkr clkr 0 20f
"""
        # REF as the loop bench's reference: 100 ps edges
        drive = f"vref ref 0 pwl(0 0 1n 0 1.1n {vdd})\n"
        mid = vdd / 2
        return self.edge_path(
            f"refbuf_{tag}", temp, fixed, drive, "tran 5p 3n 0 5p",
            t_in=lambda r: first(crossings(r["time"], r["ref"], mid)),
            t_out=lambda r, ta: first_after(crossings(r["time"], r["refd"], mid), ta),
            keep=lambda n: n.startswith("xdut.") or n in ("refd", "refi"),
            hold_top=("ref", "refd", "refi", "a1", "a1b", "a2", "a2b", "a3b", "a4"),
            sources=("vdd", "vddr", "lo", "hi", "vctrl", "b4", "b3", "b2", "b1", "b0"))

    def pfd(self, temp):
        """REFD to UP and FB to DN (one transient: REFD at 2 ns, FB at 4 ns; then both at 12 ns for
        the reset pulse's width)."""
        tag = temp_tag(temp)
        vdd = self.vdd
        fixed = f"""
.temp {temp}
vdd vdd 0 {vdd}
vlo lo 0 0
xbias lo ib1 ibo ib3 ib4 ib5 vclo vcmid vchi vdd 0 bias
vib ibo ib 0
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
ven en 0 {vdd}
vgear gear 0 0
vc vc 0 {0.5 * vdd}
xpfd refd fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en gear vc ib vdd 0 cp
"""

        def edges(ts):
            pts = ["0 0"]
            for a in ts:
                pts += [f"{a - 25e-12:.5e} 0", f"{a + 25e-12:.5e} {vdd}", f"{a + 5e-9:.5e} {vdd}", f"{a + 5.05e-9:.5e} 0"]
            return "pwl(" + " ".join(pts) + ")"

        drive = f"vref refd 0 {edges([2e-9, 12e-9])}\nvfb fb 0 {edges([4e-9, 12e-9])}\n"
        mid = vdd / 2
        sources = ("vdd", "lo", "en", "gear", "vc")
        hold_top = ("refd", "fb", "up", "upb", "dn", "dnb")
        tran = "tran 5p 15n 0 5p"
        raw = self.edge_tran(f"pfd_{tag}", temp, fixed, drive, tran)
        # the cells on each path (the reference's buffer, flop and the up flop; the down flop), not
        # the self-reset delay, the reset NAND or the dummy load, which switch in the same time
        on_up = lambda n: n.startswith(("xpfd.xbr.", "xpfd.xfr.", "xpfd.xfu.")) or \
            n in ("xpfd.refb", "xpfd.refq", "xpfd.upq", "xpfd.u1", "up")
        on_dn = lambda n: n.startswith("xpfd.xfd.") or n in ("xpfd.dnq", "dnb", "dn")
        up = self.edge_path(
            f"pfdup_{tag}", temp, fixed, drive, tran,
            t_in=lambda r: first_after(crossings(r["time"], r["refd"], mid), 1e-9),
            t_out=lambda r, ta: first_after(crossings(r["time"], r["up"], mid), ta),
            keep=on_up, hold_top=hold_top, sources=sources, raw=raw)
        dn = self.edge_path(
            f"pfddn_{tag}", temp, fixed, drive, tran,
            t_in=lambda r: first_after(crossings(r["time"], r["fb"], mid), 3e-9),
            t_out=lambda r, ta: first_after(crossings(r["time"], r["dn"], mid), ta),
            keep=on_dn, hold_top=hold_top, sources=sources, raw=raw)
        raw = up[4]
        t = raw["time"]
        widths = []
        for n in ("up", "dn"):
            r = first_after(crossings(t, raw[n], mid), 11.5e-9)
            f = first_after(crossings(t, raw[n], mid, rising=False), r)
            widths.append(f - r)
        if not all(np.isfinite(widths)) or min(widths) <= 0 or max(widths) > 5e-9:
            raise NoiseError(f"pfd at {temp:g} C: the reset pulse with REFD and FB together reads {widths} s")
        return up, dn, float(np.mean(widths))

    def retime(self, temp, sr_a3b):
        tag = temp_tag(temp)
        vdd = self.vdd
        period = 1.0 / F0
        edge = 0.8 * vdd / max(sr_a3b, 1e9)          # A3B's 10-90 % time at the tap's measured slew
        fixed = f"""
.temp {temp}
vdd vdd 0 {vdd}
vlo lo 0 0
vn1 nsel1 0 0
vn0 nsel0 0 {vdd}
xdiv a3b nsel1 nsel0 eoc divrt vdd 0 divider
ceoc eoc 0 10f
xpfd lo divrt up upb dn dnb vdd 0 pfd
"""
        drive = f"va3b a3b 0 pulse(0 {vdd} 1n {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})\n"
        mid = vdd / 2
        tran = f"tran 5p {1e-9 + 3.3 * N * period:.5e} 0 10p uic"
        short = f"tran 5p {1e-9 + RETIME_SHORT * N * period:.5e} 0 10p uic"

        def t_out(r, _ta):
            tt = crossings(r["time"], r["divrt"], mid)
            return tt[1] if len(tt) > 1 else np.nan

        def t_in(r):
            tt = crossings(r["time"], r["divrt"], mid)
            if len(tt) < 2:
                return np.nan
            ck = crossings(r["time"], r["a3b"], mid)
            ck = ck[ck < tt[1]]
            return ck[-1] if len(ck) else np.nan

        keep = lambda n: n.startswith(("xdiv.xbr.", "xdiv.xfr.")) or n in ("xdiv.ckr", "divrt")
        # the short transient first; one whose second DIVRT edge is not in by RETIME_TAIL before its
        # end runs again to the full length (a transient's points up to its end do not depend on
        # where it ends: the figures are the full run's)
        raw = self.edge_tran(f"retime_{tag}", temp, fixed, drive, short)
        tb = t_out(raw, None)
        if not (np.isfinite(tb) and tb + RETIME_TAIL < raw["time"][-1]):
            raw = self.edge_tran(f"retime_{tag}_long", temp, fixed, drive, tran)
        return self.edge_path(f"retime_{tag}", temp, fixed, drive, tran, t_in=t_in, t_out=t_out, keep=keep,
                              hold_top=("a3b", "eoc", "divrt", "up", "upb", "dn", "dnb"),
                              sources=("vdd", "lo", "nsel1", "nsel0"), raw=raw)

    def outpath(self, temp, sr_a2):
        tag = temp_tag(temp)
        vdd = self.vdd
        period = 1.0 / F0
        edge = 0.8 * vdd / max(sr_a2, 1e9)
        fixed = f"""
.temp {temp}
vdd vdd 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}
xbias lo ib1 ib2 ibo ib4 ib5 vclo vcmid vchi vdd 0 bias
vib ibo ib 0
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xdcc a2 a2b en ib clk_adc dco vdd 0 dcc
xob dco clk_adc vdd 0 outbuf
cadc clk_adc 0 0.5p
* the corrector's loop from the dcc bench's settled values at tt
.ic v(xdcc.f)={vdd / 2} v(xdcc.vc)=0.64 v(xdcc.o1)={vdd / 2} v(xdcc.d1)={vdd / 2}
"""
        drive = (f"va2 a2 0 pulse(0 {vdd} 1n {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})\n"
                 f"va2b a2b 0 pulse({vdd} 0 1n {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})\n")
        mid = vdd / 2
        return self.edge_path(
            f"outpath_{tag}", temp, fixed, drive, f"tran 5p {1e-9 + 6.2 * period:.5e} 0 5p",
            t_in=lambda r: first_after(crossings(r["time"], r["a2"], mid), 1e-9 + 5 * period),
            t_out=lambda r, ta: first_after(crossings(r["time"], r["clk_adc"], mid), ta),
            keep=lambda n: n.startswith(("xdcc.", "xob.")) or n in ("dco", "clk_adc"),
            hold_top=("a2", "a2b", "dco", "clk_adc"), sources=("vdd", "lo", "en"))


def temp_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def first(x):
    return float(x[0]) if len(x) else np.nan


def first_after(x, t):
    x = np.asarray(x)
    x = x[x > t]
    return float(x[0]) if len(x) else np.nan


# ---------------------------------------------------------------- the budget at one corner

def run(bench, failure, used, pump, divider, lpf, fixture, betas, plot=None):
    """The noise budget at the corner's temperatures; prints its figures. used, pump, divider, lpf:
    the fit bench's measurements by temperature (the band in use for N = 8 as (band, VCTRL, Kvco));
    betas: the realigning factor measured at each temperature."""
    t_start = os.times()
    noise = Noise(bench, failure)
    corner = bench.corner
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), 600)
    for temp in ring_temps(corner.name):
        at = f"({temp:g} C, N {N})"
        try:
            u = used[temp][N]
            if isinstance(u, str):
                raise NoiseError(f"no band in use at 400 MHz: {u}")
            band, vk, kvco = u
            near = min(bench.ring[temp], key=lambda p: (p[0] != band, abs(p[1] * bench.vdd - vk)))
            vr0 = bench.ring[temp][near]["vr"]
            ring = noise.ring(temp, band, vk, vr0, fixture.format(temp=temp))
            pn = noise.pump(temp, vk)
            ref = noise.refbuf(temp, band, vk)
            up, dn, t_on = noise.pfd(temp)
            rt = noise.retime(temp, ring["sr_a3b"])
            op = noise.outpath(temp, ring["sr_a2"])
        except NoiseError as error:
            raise failure(f"noise at {temp:g} C: {error} (logs in {corner.dir})") from None
        p, l = pump[temp], lpf[temp]
        icp = p["icp"]
        td = divider[temp] + p["t_dn"]
        dt = p["offset"] - divider[temp]
        duty = t_on * FREF
        L_ring, L_nodes, L_vr = ring["L"](f)

        def spec(path_out, carrier):
            sw2, fg, st, _c, _r = path_out
            return edge_L(f, sw2, loglog(f, fg, st + 1e-60), carrier, carrier)

        L_ref = spec(ref, FREF)
        L_pfd = spec(up, FREF) + spec(dn, FREF)
        L_rt = spec(rt, FREF)
        L_out = spec(op, F0)
        fo, son = pn["pump_on"]
        _, soff = pn["pump_off"]
        fl_, slpf = pn["lpf_noise"]
        s_pump = gated_current(fo, son, soff, duty, white_level(fo, son))
        k_in = (TWO_PI / icp) ** 2 / 2.0
        L_pump = loglog(f, fo, s_pump) * k_in
        L_r1 = loglog(f, fl_, slpf) * k_in
        L_in = {"pump": L_pump + L_r1, "div": L_pfd + L_rt}
        base = Rpll(icp=icp, r1=l["r1"], c1=l["c1"], c2=l["c2"], kvco=kvco, n=N, fref=FREF, beta=0.0, td=td)
        cases = []
        for beta in BETAS:
            s = float(spur_dbc(beta, F0, dt)) if abs(dt) > 0 else None
            cases.append((beta, s, budget(base.with_(beta=float(beta)), f, L_ring, L_ref, L_in, L_out, s)))
        beta = float(betas[temp])
        if not 0 < beta < 1:
            raise failure(f"noise at {temp:g} C: the measured beta {beta:.4f} lies outside 0-1")
        s = float(spur_dbc(beta, F0, dt)) if abs(dt) > 0 else None
        on = budget(base.with_(beta=beta), f, L_ring, L_ref, L_in, L_out, s)
        off = budget(base, f, L_ring, L_ref, L_in, L_out, None)
        ps = lambda x: x * 1e12
        l1m = float(np.interp(6.0, np.log10(f), lin_db(L_ring)))
        lw = isf_L(np.array([1e6]), ring_g_points(ring), [ring["n_white_a1"]] * SNAPS, {})[0] * 8
        print(f"jitter_ps = {ps(on['total']):.4f} {at} (realignment on, beta {beta:.4f} measured at {temp:g} C, "
              f"10 kHz-100 MHz with the periodic term)")
        print(f"jitter_gain_db = {20 * np.log10(off['total'] / on['total']):.3f} {at} (realignment off over on)")
        print(f"jitter_off_ps = {ps(off['total']):.4f} {at} (beta 0, no periodic term)")
        for name, key in (("ring", "ring"), ("ref", "ref"), ("pump", "pump"), ("div", "div"), ("out", "out"),
                          ("periodic", "periodic")):
            print(f"jitter_{name}_ps = {ps(on[key]):.4f} {at} (realignment on, beta {beta:.4f})")
        for name in ("ring", "ref", "pump", "div", "out"):
            print(f"jitter_{name}_off_ps = {ps(off[name]):.4f} {at} (realignment off)")
        for b, s_, c in cases:
            print(f"jitter_beta_ps = {ps(c['total']):.4f} {at} (beta {b:g}: ring {ps(c['ring']):.3f}, periodic {ps(c['periodic']):.3f}; "
                  "for comparison, not judged)")
        worst = max(cases, key=lambda c: c[2]["total"])
        print(f"jitter_beta_worst_ps = {ps(worst[2]['total']):.4f} {at} (the worst over the row realign_beta's range "
              f"{BETAS[0]}-{BETAS[-1]}: beta {worst[0]:g}; not judged)")
        print(f"noise_beta = {beta:.4f} {at} (measured by this bench's realignment part at {temp:g} C)")
        print(f"spur_pred_dbc = {s if s is not None else float('nan'):.2f} {at} (20 log10(beta f0 dt), dt = the pump's offset "
              f"{dt * 1e12:.2f} ps, untrimmed)")
        print(f"L_ring_1m_dbc = {l1m:.2f} {at} (free-running ring, 1 MHz: {8}-node ISF and vr)")
        print(f"L_ring_nodes_1m_dbc = {float(np.interp(6.0, np.log10(f), lin_db(L_nodes))):.2f} {at} (the eight ring nodes)")
        print(f"L_ring_vr_1m_dbc = {float(np.interp(6.0, np.log10(f), lin_db(L_vr))):.2f} {at} (vr: the vti's noise)")
        print(f"L_ring_white_1m_dbc = {float(lin_db(lw)):.2f} {at} (the eight nodes' white noise alone)")
        # the 1/f^3 corner: where the whole exceeds twice its white-noise part
        lw_f = isf_L(f, ring_g_points(ring), [ring["n_white_a1"]] * SNAPS, {}) * 8
        over = np.nonzero(L_ring > 2 * lw_f)[0]
        print(f"L_ring_flicker_corner_khz = {f[over[-1]] / 1e3 if len(over) else float('nan'):.1f} {at} "
              "(highest offset where L_ring is twice its nodes' white part; nan: nowhere in the band)")
        print(f"L_ref_floor_dbc = {float(lin_db(L_ref[-1])):.2f} {at} (reference buffer, at the PFD, 100 MHz)")
        print(f"L_in_1m_dbc = {float(np.interp(6.0, np.log10(f), lin_db(L_in['pump'] + L_in['div']))):.2f} {at} (pump, R1, pfd, retime at the PFD's input)")
        print(f"isf_kicks = {len(ring['x'])} {at} (a1; {len(ring['xv'])} into vr; {Q_A1 * 1e15:g} and {Q_VR * 1e15:g} fC)")
        print(f"isf_gamma_rms = {ring['g_rms'] * ring['qmax']:.4f} {at} (q_max {ring['qmax'] * 1e15:.1f} fC = C_a1 "
              f"{ring['c_a1'] * 1e15:.1f} fF x swing {ring['swing']:.3f} V)")
        print(f"isf_gamma_dc = {ring['g_dc'] * ring['qmax']:.4f} {at}")
        print(f"isf_fit_rel_rms = {ring['fit_rms']:.4f} {at} (kicks against the {HARMONICS}-harmonic fit)")
        print(f"isf_g_vr_rad_per_fc = {ring['g_vr'] * 1e-15:.4e} {at} (phase a fC into vr)")
        print(f"isf_read_rms_ps = {ring['resid'] * 1e12:.4f} {at} (crossing fits' residual, the worst window)")
        print(f"isf_f_free_mhz = {ring['f_free'] / 1e6:.3f} {at} (band {band}, VCTRL {vk:.4f} V)")
        print(f"pump_duty_pct = {100 * duty:.3f} {at} (reset pulse {t_on * 1e12:.1f} ps with REFD and FB together)")
        for label, path in (("ref", ref), ("pfd_up", up), ("pfd_dn", dn), ("retime", rt), ("out", op)):
            print(f"edge_{label}_sigma_fs = {np.sqrt(path[0]) * 1e15:.2f} {at} ({len(path[3])} nodes)")
        if plot is not None and temp == 27.0:
            plot_noise(plot, f, base, beta, L_ring, L_ref, L_in, L_out,
                       f"PUKAR phase noise by source, {corner.name}, 27 C, N = 8 (fit bench); beta {beta:.3f} on (measured)")
    t_end = os.times()
    cpu = (t_end.children_user - t_start.children_user) + (t_end.children_system - t_start.children_system)
    print(f"noise_cpu_min = {cpu / 60:.2f} (ngspice, the ISF transients and .noise runs)")
    temps = ", ".join(f"{t:g}" for t in ring_temps(corner.name)) + " C"
    for part, what in (("isf", "the ISF transients"), ("ringnoise", "the ring's .noise"), ("pumpnoise", "the pump's and R1's .noise"),
                       ("refbuf", "the reference buffer's edge"), ("pfd", "the pfd's transient"), ("pfdup", "REFD to UP"),
                       ("pfddn", "FB to DN"), ("retime", "the retime's edge"), ("outpath", "the output path's edge")):
        print(f"cpu_{part}_min = {bench.cpu.get(part, 0.0) / 60:.2f} ({what}, {temps})")


def ring_g_points(ring):
    """g at the cycle's points (rebuilt from the kicks' Fourier fit)."""
    fit = fourier_fit(ring["x"], ring["g"], HARMONICS)
    return fit(np.arange(SNAPS) / SNAPS)


def plot_noise(path, f, base, beta, L_ring, L_ref, L_in, L_out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for ax, b, name in ((axes[0], beta, f"realignment on (beta {beta:g})"), (axes[1], 0.0, "realignment off")):
        m = base.with_(beta=float(b))
        parts = {"ring": np.abs(m.T_vco(f)) ** 2 * L_ring, "reference buffer": np.abs(m.T_ref(f)) ** 2 * L_ref,
                 "pump and R1": np.abs(m.T_in(f)) ** 2 * L_in["pump"],
                 "pfd and retime": np.abs(m.T_in(f)) ** 2 * L_in["div"], "dcc and outbuf": L_out}
        total = sum(parts.values())
        for label, L in parts.items():
            ax.semilogx(f, lin_db(L), lw=1, label=label)
        ax.semilogx(f, lin_db(total), "k", lw=1.6, label="total")
        ax.semilogx(f, lin_db(L_ring), "k:", lw=0.8, label="ring, free running")
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("offset (Hz)")
        ax.grid(alpha=0.3, which="both")
        ax.set_ylim(-190, -60)
    axes[0].set_ylabel("L (dBc/Hz) at 400 MHz")
    axes[1].legend(fontsize=7, loc="lower left")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
