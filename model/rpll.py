"""Linear model of PUKAR's realigned PLL (RPLL), and the band pick from measured frequencies.

The equations are those of the PUKAR architecture, section "Model", after the reference paper
("A Multiple-Crystal Interface PLL With VCO Realignment to Reduce Phase Noise", section III):

    T       = 1/fref
    H_h     = (1 - e^{-j2pi f T}) / (j2pi f T)                      hold of one reference period
    H_beta  = 1 - beta*H_h / (1 - (1-beta) e^{-j2pi f T})           realignment, on the VCO's phase
    H_r     = beta*H_h / (1 - (1-beta) e^{-j2pi f T})               realignment, from the reference
    A(s)    = (Icp/2pi) * Z(s) * 2pi*Kvco/s * e^{-s(T/2 + t_d)}     pump, filter, VCO, sampling delay
    G       = H_beta * A / N
    theta_out = H_beta/(1+G) theta_vco + N (G + H_r)/(1+G) theta_ref + N G/(1+G) theta_in

Z(s) is the lpf cell: R1 in series with C1, in parallel with C2. Realignment off is beta = 0.
Phase noise is handled as L(f) in dBc/Hz (single sideband); theta_ref and theta_in are referred
to the reference (the PFD's input), the output to the ring. Jitter = sqrt(2 int L df)/(2 pi f0)
over 10 kHz-100 MHz, plus the periodic term of a spur pair of S dBc at +-fref:
sqrt(2)*10^(S/20)/(2 pi f0) (design review D3).

Defaults are the architecture's first cut (section "Blocks and ports", lpf and cp rows, and
"Budgets"): Icp 30 uA, R1 18 kOhm, C1 31 pF, C2 1.6 pF, Kvco 100 MHz/V, N 8, fref 50 MHz. t_d,
the delay besides T/2 (retime flop, PFD reset, pump switching), is a placeholder of 0.3 ns until
the pfdcp bench measures it.
"""
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

TWO_PI = 2.0 * np.pi


@dataclass(frozen=True)
class Rpll:
    icp: float = 30e-6      # A: pump current (cp), the same for every N (D8)
    r1: float = 18e3        # ohm: lpf zero resistor
    c1: float = 31e-12      # F: lpf zero capacitor
    c2: float = 1.6e-12     # F: lpf ripple capacitor
    kvco: float = 100e6     # Hz/V: ring gain at the band in use
    n: int = 8              # divide ratio (7, 8, 9)
    fref: float = 50e6      # Hz: reference
    beta: float = 0.0       # realigning factor; 0 is realignment off
    td: float = 0.3e-9      # s: delay besides T/2 (placeholder until measured)

    # ---- parts ---------------------------------------------------------------------------
    @property
    def T(self):
        return 1.0 / self.fref

    @property
    def f0(self):
        return self.n * self.fref

    def with_(self, **kw):
        """A copy with some parameters changed (e.g. beta=0 for realignment off)."""
        return replace(self, **kw)

    def Z(self, f):
        """Loop filter impedance: (R1 + 1/sC1) in parallel with 1/sC2."""
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        zs = self.r1 + 1.0 / (s * self.c1)
        return zs / (1.0 + s * self.c2 * zs)

    def H_h(self, f):
        x = 1j * TWO_PI * np.asarray(f, dtype=float) * self.T
        # (1 - e^{-x})/x, continued to 1 at f = 0
        with np.errstate(invalid="ignore", divide="ignore"):
            h = np.where(np.abs(x) > 0, -np.expm1(-x) / np.where(x == 0, 1, x), 1.0 + 0j)
        return h

    def _realign(self, f):
        z1 = np.exp(-1j * TWO_PI * np.asarray(f, dtype=float) * self.T)
        return self.beta * self.H_h(f) / (1.0 - (1.0 - self.beta) * z1)

    def H_beta(self, f):
        return 1.0 - self._realign(f)

    def H_r(self, f):
        return self._realign(f)

    def A(self, f):
        """Open-loop gain from the PFD's input phase (rad) to the ring's phase (rad)."""
        f = np.asarray(f, dtype=float)
        s = 1j * TWO_PI * f
        return (self.icp / TWO_PI) * self.Z(f) * (TWO_PI * self.kvco / s) \
            * np.exp(-s * (self.T / 2.0 + self.td))

    def G(self, f):
        """Loop gain, G = H_beta * A / N."""
        return self.H_beta(f) * self.A(f) / self.n

    # ---- phase transfers to the output (the ring) ---------------------------------------
    def T_vco(self, f):
        return self.H_beta(f) / (1.0 + self.G(f))

    def T_ref(self, f):
        g = self.G(f)
        return self.n * (g + self.H_r(f)) / (1.0 + g)

    def T_in(self, f):
        g = self.G(f)
        return self.n * g / (1.0 + g)

    # ---- loop figures -------------------------------------------------------------------
    def crossover(self, beta=0.0):
        """Unity-gain frequency of |G| (Hz); realignment off unless beta is given."""
        m = self.with_(beta=beta)
        fun = lambda lf: np.log(np.abs(m.G(10.0 ** lf)))
        lo, hi = 2.0, np.log10(m.fref / 2.0)
        if fun(lo) < 0 or fun(hi) > 0:
            raise ValueError("no unity-gain crossover between 100 Hz and fref/2")
        return 10.0 ** brentq(fun, lo, hi, xtol=1e-9)

    def phase_margin(self, beta=0.0):
        """180 deg + the phase of G at its crossover, unwrapped from 100 Hz (deg)."""
        m = self.with_(beta=beta)
        fc = m.crossover(beta)
        f = np.logspace(2, np.log10(fc), 4000)
        ph = np.unwrap(np.angle(m.G(f)))
        return 180.0 + np.degrees(ph[-1])

    def bandwidth(self, beta=0.0):
        """Closed-loop -3 dB bandwidth of |G/(1+G)| (the input's transfer over N), in Hz."""
        m = self.with_(beta=beta)
        f = np.logspace(2, np.log10(m.fref / 2.0), 6000)
        mag = np.abs(m.T_in(f) / m.n)
        below = np.nonzero(mag < 1.0 / np.sqrt(2.0))[0]
        if not len(below):
            raise ValueError("closed loop does not fall 3 dB below fref/2")
        i = below[0]
        if i == 0:
            raise ValueError("closed loop already 3 dB down at 100 Hz")
        fun = lambda lf: np.abs(m.T_in(10.0 ** lf) / m.n) - 1.0 / np.sqrt(2.0)
        return 10.0 ** brentq(fun, np.log10(f[i - 1]), np.log10(f[i]), xtol=1e-9)

    def loop_gain_spread(self):
        """Kvco*Icp*R1/N, the quantity the architecture holds within +-30 %."""
        return self.kvco * self.icp * self.r1 / self.n

    # ---- noise and jitter ---------------------------------------------------------------
    def output_noise(self, f, L_vco=None, L_ref=None, L_in=None):
        """Output L(f) in dBc/Hz from the free-running ring's L_vco and the reference's and
        the input's L (referred to the reference). Each is a number, an array over f or a
        callable of f, in dBc/Hz; None leaves that source out."""
        f = np.asarray(f, dtype=float)
        tot = np.zeros_like(f)
        for L, tf in ((L_vco, self.T_vco), (L_ref, self.T_ref), (L_in, self.T_in)):
            if L is None:
                continue
            Lv = L(f) if callable(L) else np.broadcast_to(np.asarray(L, dtype=float), f.shape)
            tot = tot + np.abs(tf(f)) ** 2 * 10.0 ** (Lv / 10.0)
        with np.errstate(divide="ignore"):
            return 10.0 * np.log10(tot)

    def jitter(self, L_vco=None, L_ref=None, L_in=None, spur_dbc=None,
               f_lo=10e3, f_hi=100e6, points=4000):
        """rms jitter (s) at the output: random part over f_lo..f_hi, rss the periodic term."""
        f = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
        L = self.output_noise(f, L_vco, L_ref, L_in)
        j = jitter_from_L(f, L, self.f0)
        if spur_dbc is not None:
            j = np.hypot(j, periodic_jitter(spur_dbc, self.f0))
        return j


def jitter_from_L(f, L_dbc, f0):
    """sqrt(2 int L df)/(2 pi f0), L in dBc/Hz on the grid f (Hz), trapezoidal in f."""
    f = np.asarray(f, dtype=float)
    p = 10.0 ** (np.asarray(L_dbc, dtype=float) / 10.0)
    area = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f))
    return np.sqrt(2.0 * area) / (TWO_PI * f0)


def periodic_jitter(spur_dbc, f0):
    """rms jitter (s) of a spur pair of spur_dbc each at +-fref: sqrt(2)*10^(S/20)/(2 pi f0)."""
    return np.sqrt(2.0) * 10.0 ** (spur_dbc / 20.0) / (TWO_PI * f0)


def spur_dbc(beta, f0, dt):
    """Reference spur from a static offset dt between the PFD's lock point and the injected
    edge: 20 log10(beta f0 dt) (architecture, "Budgets")."""
    return 20.0 * np.log10(beta * f0 * abs(dt))


def ring_L(L1m=-92.0, corner=0.0):
    """A ring's free-running L(f) in dBc/Hz: L1m at 1 MHz, falling 20 dB/dec, 30 dB/dec below
    the flicker corner (Hz; 0 for none)."""
    def L(f):
        f = np.asarray(f, dtype=float)
        out = L1m - 20.0 * np.log10(f / 1e6)
        if corner > 0:
            out = out + np.where(f < corner, 10.0 * np.log10(corner / f), 0.0)
        return out
    return L


class NoBandError(ValueError):
    """No band's tuning range over the VCTRL window holds the target frequency."""


def _band_curve(points):
    v = np.array(sorted(points), dtype=float)
    fv = np.array([points[k] for k in sorted(points)], dtype=float)
    if len(v) < 2:
        raise ValueError("a band needs at least two VCTRL points")
    d = np.diff(fv)
    if not (np.all(d > 0) or np.all(d < 0)):
        raise ValueError("a band's frequency is not monotonic in VCTRL")
    return v, fv


def _f_at(v, fv, x):
    """Piecewise-linear f(VCTRL), the end segments continued past the measured points."""
    if x <= v[0]:
        return fv[0] + (x - v[0]) * (fv[1] - fv[0]) / (v[1] - v[0])
    if x >= v[-1]:
        return fv[-1] + (x - v[-1]) * (fv[-1] - fv[-2]) / (v[-1] - v[-2])
    return float(np.interp(x, v, fv))


def _v_at(v, fv, f, lo, hi):
    """The VCTRL in [lo, hi] where the piecewise-linear f(VCTRL) equals f."""
    grid = np.unique(np.concatenate(([lo, hi], v[(v > lo) & (v < hi)])))
    fg = np.array([_f_at(v, fv, x) for x in grid])
    for i in range(len(grid) - 1):
        a, b = fg[i], fg[i + 1]
        if min(a, b) <= f <= max(a, b):
            if a == b:
                return grid[i]
            return grid[i] + (f - a) * (grid[i + 1] - grid[i]) / (b - a)
    raise NoBandError("target outside the band")  # not reached when the caller checked


def pick_band(table, f_target, vc_window):
    """Pick the band whose tuning over the VCTRL window holds f_target nearest the centre.

    table: {band: {vctrl: f}} of measured frequencies (Hz); vc_window: (vlo, vhi) in V.
    Within a band f(VCTRL) is piecewise linear through the points, its end segments continued
    if the window reaches past them. Returns (band, vctrl) with f(band, vctrl) = f_target; on a
    tie the lower band code. Raises NoBandError when no band covers f_target over the window.
    """
    lo, hi = sorted(float(x) for x in vc_window)
    mid = 0.5 * (lo + hi)
    best, spans = None, []
    for band in sorted(table):
        v, fv = _band_curve(table[band])
        fa, fb = _f_at(v, fv, lo), _f_at(v, fv, hi)
        spans.append((band, min(fa, fb), max(fa, fb)))
        if min(fa, fb) <= f_target <= max(fa, fb):
            vt = _v_at(v, fv, f_target, lo, hi)
            key = (abs(vt - mid), band)
            if best is None or key < best[0]:
                best = (key, band, vt)
    if best is None:
        cov = ", ".join("%s: %.4g-%.4g MHz" % (b, a / 1e6, c / 1e6) for b, a, c in spans)
        raise NoBandError("no band covers %.6g MHz over VCTRL %.3g-%.3g V (%s)"
                          % (f_target / 1e6, lo, hi, cov))
    return best[1], float(best[2])


def summary(loop=None):
    """The realignment-off figures of a loop, and the budget's jitter cases, as a dict."""
    m = loop or Rpll()
    out = {
        "fc_off_mhz": m.crossover() / 1e6,
        "pm_off_deg": m.phase_margin(),
        "bw_off_mhz": m.bandwidth() / 1e6,
        "zero_mhz": 1.0 / (TWO_PI * m.r1 * m.c1) / 1e6,
        "pole_mhz": (m.c1 + m.c2) / (TWO_PI * m.r1 * m.c1 * m.c2) / 1e6,
    }
    return out


if __name__ == "__main__":
    m = Rpll()
    for k, v in summary(m).items():
        print("%s = %.4g" % (k, v))
    Lr, Lin = ring_L(-92.0), -150.0
    for b in (0.0, 0.6, 0.8):
        mb = m.with_(beta=b)
        print("jitter_ring_beta%s_ps = %.4g" % (("%g" % b).replace(".", "p"),
                                                mb.jitter(L_vco=Lr) * 1e12))
    print("jitter_in_beta0p6_ps = %.4g" % (m.with_(beta=0.6).jitter(L_in=Lin) * 1e12))
    print("periodic_m41dbc_ps = %.4g" % (periodic_jitter(-41.0, m.f0) * 1e12))
