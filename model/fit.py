"""The fit bench: PUKAR's blocks measured at the corner, the oscillator fitted, and the loop's
realignment-off bandwidth and margin from the linear model (`python3 model/run.py fit`).

At the corner's process and supply (signoff's $SIGNOFF_HEADER; the cells from $SIGNOFF_NETLIST),
and at -40, 27 and 125 C (each deck sets its own .temp, and the bench checks in each log that
ngspice ran every analysis at that temperature), it measures:

  ring    rlg_core fed by the bias cell (IB1 into IB; the design review, F2), RST and PD low, REF and
          WIN low, pins loaded as in the loop bench's ring fixture. Each point is a transient
          started from a running ring (the loop bench's .ic at an a1 rising edge) and timed over
          two periods of a1 - a1b (rising zero crossings of the ring nodes, 40 ps steps): periods
          3-4 where vr starts from a point measured at the same control voltage, else 10-11 (vr
          settles in several ns). First band 16 at VC_MID (0.50 VDD), then bands 0 and 31 there
          and band 16 over the window; then the bands that 1/f, piecewise linear in the code,
          points to for 350, 400 and 450 MHz, until two neighbours bracket each target at VC_MID;
          both at the window's ends VC_LO, VC_HI (0.35, 0.65 VDD). The band in use for N = 7, 8,
          9 is the one whose curve holds N fref nearest VC_MID (model.rpll.pick_band, as the loop
          bench picks); it gets the curve's inner points (0.425, 0.575 VDD), and its gain
          Kvco is the slope of a quadratic through its five points where it reaches N fref.
  pump    pfd and cp, the pump fed by the bias cell's IB2, VCTRL held at VC_MID, REFD and FB ideal
          edges offset by +50, 0, -50 ps, +2 and -2 ns, one period each after a settling one; a
          charge meter integrates the pump's current each period. Icp is the mean of the up and
          down slopes dQ/de between the small and the large offsets; the offset is the e of zero
          charge, found and then centred on in a second run (positive: the loop locks with FB
          late; printed against A3B, through the divider's retime); delays REFD to UP, FB to DN.
  divider the divider at N = 8, clocked by an ideal A3B at 400 MHz, driving the pfd's FB: its
          retime delay, A3B rising to DIVRT rising (a flop's clock to output, taken for every N),
          and the period of DIVRT (must be N).
  filter  lpf (PRESET low) by .ac from VCTRL: R1, C1 and C2 fitted to its admittance
          Y = s C2 + s C1/(1 + s R1 C1) over 10 kHz - 50 MHz, at the corner's passive corner.
  realign the realignment with REF running at the band nearest 400 MHz at VC_MID (of the ring
          points above), the part that the ring bench held, its fixture, runs and figures
          unchanged (model/realign.py): beta, offset_ps and the figures beside them, each
          temperature on its own line (judged by the rows realign_beta and replica_offset).
  lksense pfd, cp and lksense with REFD and FB edges: the PFD error (FB late: +) at which LK's
          decision flips, on each side, found by a search in three decks (model/realign.py):
          lk_bound_late_ps, lk_bound_early_ps and lk_bound_ps (the narrower) at each temperature.

It fits the Verilog-A oscillator's law (model/va/rpll_osc.va),
    f = (I0 + g (V - VC_MID)) (1 + tc (T - 27 C)) / (C0 + band Cu),
to every ring point at the three temperatures. The law fixes only g/I0, Cu/C0, tc and I0/C0; its
scale is set by I0 = the current that rlg_core draws from VDD at VC_MID in the band nearest
400 MHz at 27 C.

With the linear model of the PUKAR architecture ("Model"; model/rpll.py), realignment off
(beta = 0), A(s) with e^{-s(T/2 + t_d)}, t_d = the divider's retime delay plus FB to DN, and the
measured Icp, R1, C1, C2 and Kvco at each temperature, it prints for every N and temperature
(each on its own line, judged by the rows bw_off and pm_off):
    bw_off_mhz   closed-loop -3 dB bandwidth
    pm_off_deg   phase margin
and as extra figures the fitted oscillator (osc_*; osc_t_* the same law with I0 and g fitted at
each temperature in place of tc, to show what a single tc misses), Kvco, Icp, the offset, R1, C1, C2, t_d, the
crossover and the loop gain Kvco Icp R1 / N, each line followed by its conditions. Any failed
simulation, unmet check or missing figure raises; a target that no band holds over the window
prints nan for its bandwidth and margin (the rows fail there).

Then the behavioural loop with the controller (model/behav/ctrl_loop.sp: rtl/pukar_ctrl.sv through
d_cosim, built by Verilator; the oscillator with the temperature as an input node and the law
    f = (I0 (1 + tc dT + tc2 dT^2) + g (1 + tg dT)(V - VC_MID)) / (C0 + band Cu),
fitted to the same ring points, osc_r_*), fed with this bench's Icp (and its slope over
temperature), R1, C1, C2, retime delay and pump offset at 27 C, and the measured beta and lksense
bound (the ramp: beta at the ramp's temperature, the quadratic through the three measured, and each
side's narrowest bound of the three; the 27 C cases those at 27 C). Eight runs from power-up
(ramp_cases below): the ramp at N = 7, 8 and 9 in both directions, -40 -> 125 C over 200 us once
locked at -40 C (heating) and 125 -> -40 C once locked at 125 C (cooling: drift tracking steps the
band the other way), each figure printed with its N and direction, judged by the rows ramp_lol and
ramp_slips in both directions and by ramp_band_steps and ramp_settle in the heating one (the cooling
ramp starts from a band searched at 125 C and need not step: ramp_cool_band_steps and
ramp_cool_settle_us, printed, no row)
    ramp_lol_flags   the controller's loss-of-lock flags (LOCKED falling, or STATUS.LOL)
    ramp_slips       cycle slips at the PFD (its edges paired in order; beyond +-T is a slip)
    ramp_band_steps  STEPS over the ramp
    ramp_settle_us   after each band step, until |PFD error| stays within 100 ps (the most;
                     nan if a step never did, or if no step was taken)
and the power-up and band-fail cases (rows model_powerup and model_bandfail: powerup_ok,
bandfail_ok, 1 when the controller's STATUS reads what the case must give), and ramp_cpu_min.

Between the two, the noise budget (model/noise.py) at 27 C and the corner's own temperature: the
ring's impulse sensitivity and .noise, the pump, R1, reference buffer, pfd, retime and output path,
through the realigned-PLL transfers with this bench's Icp, R1, C1, C2, Kvco, t_d, pump offset and
beta measured at the same temperature: jitter_ps (row jitter), jitter_gain_db (row realign_gain)
and each source's part.
"""

import itertools
import json
import os
import re

import numpy as np
from scipy.optimize import least_squares

from model.realign import (LK_ROUNDS, LK_SETTLE, LK_START, LK_TRIES, REALIGN_PRINTED, lk_bracket, lk_deck, lk_errors,
                           lk_next_tries, realign_deck, realign_figures)
from model.rpll import NoBandError, Rpll, pick_band

FREF = 50e6
TEMPS = (-40.0, 27.0, 125.0)
NS = (7, 8, 9)
WINDOW = (0.35, 0.65)                     # VC_LO, VC_HI as shares of VDD (bias cell)
MID = 0.50                                # VC_MID
CURVE = (0.35, 0.425, 0.50, 0.575, 0.65)  # a band's curve: shares of VDD over the window
SURVEY = (0, 16, 31)                      # bands measured at VC_MID first
NBANDS = 32
RING_STEP = 40e-12                        # ring transients: maximum step (about 60 a cycle)
RING_TAIL = 0.1e-9                        # a ring point's first run: this long after its guessed last crossing
SETTLE = (3, 5)                           # rising zero crossings of na1 - na1b that time a point:
SETTLE_LONG = (10, 12)                    # vr started near its own level, or not
PUMP_OFFSETS = (50e-12, 0.0, -50e-12, 2e-9, -2e-9)   # FB after REFD, one period each


# ---------------------------------------------------------------- arithmetic (tests/test_fit.py)

def osc_law(params, temp, band, v, vmid):
    """f of the Verilog-A oscillator: (I0 + g (V - VC_MID)) (1 + tc (T - 27)) / (C0 + band Cu)."""
    i0, g, c0, cu, tc = params
    return (i0 + g * (np.asarray(v) - vmid)) * (1.0 + tc * (np.asarray(temp) - 27.0)) / (c0 + np.asarray(band) * cu)


def fit_oscillator(temp, band, v, f, vmid, i0):
    """Least-squares fit of the oscillator's law to measured points (relative error in f).

    temp (C), band, v (V), f (Hz): arrays of equal length. i0 (A) sets the scale that the law
    leaves free. Returns (i0, g, c0, cu, tc) and the relative residuals f_law/f - 1.
    """
    temp, band, v, f = (np.asarray(x, dtype=float) for x in (temp, band, v, f))
    if len(f) < 5 or len(set(band)) < 2 or len(set(temp)) < 2 or len(set(v)) < 2:
        raise ValueError("the oscillator's fit needs points over two bands, two temperatures and two voltages")
    dv, dt = v - vmid, temp - 27.0
    # f = F (1 + k dv)(1 + tc dt)/(1 + u band) with F = I0/C0, k = g/I0, u = Cu/C0
    start = [np.log(np.max(f)), 0.2, 0.03, 0.0]

    def residual(p):
        lnf, k, u, tc = p
        law = lnf + np.log1p(k * dv) + np.log1p(tc * dt) - np.log1p(u * band)
        return law - np.log(f)

    done = least_squares(residual, start, x_scale=[1.0, 0.1, 0.01, 1e-3])
    if not done.success:
        raise ValueError(f"the oscillator's fit did not converge: {done.message}")
    lnf, k, u, tc = done.x
    c0 = i0 / np.exp(lnf)
    params = (i0, k * i0, c0, u * c0, tc)
    return params, osc_law(params, temp, band, v, vmid) / f - 1.0


def osc_law_ramp(params, temp, band, v, vmid):
    """f of the oscillator as the ramp runs it (model/va/rpll_osc.va, temperature as an input):
    (I0 (1 + tc dT + tc2 dT^2) + g (1 + tg dT)(V - VC_MID)) / (C0 + band Cu), dT = T - 27."""
    i0, g, c0, cu, tc, tc2, tg = params
    dt = np.asarray(temp) - 27.0
    return ((i0 * (1.0 + tc * dt + tc2 * dt ** 2) + g * (1.0 + tg * dt) * (np.asarray(v) - vmid))
            / (c0 + np.asarray(band) * cu))


def fit_oscillator_ramp(temp, band, v, f, vmid, i0):
    """Least-squares fit of the ramp's law (osc_law_ramp) to measured points, relative error in f:
    the first law with a temperature term of its own on g (tg) and a second-order one on I0 (tc2),
    so that three temperatures fix I0 and g at each (docs/notes/fit-measurement.md: the gain falls
    with temperature faster than the current). i0 (A) sets the scale. Returns (i0, g, c0, cu, tc,
    tc2, tg) and the relative residuals."""
    temp, band, v, f = (np.asarray(x, dtype=float) for x in (temp, band, v, f))
    if len(f) < 7 or len(set(band)) < 2 or len(set(temp)) < 3 or len(set(v)) < 2:
        raise ValueError("the ramp's law needs points over two bands, three temperatures and two voltages")
    dv, dt = v - vmid, temp - 27.0

    # f = F (1 + tc dt + tc2 dt^2 + k (1 + tg dt) dv)/(1 + u band), F = I0/C0, k = g/I0, u = Cu/C0
    def residual(p):
        lnf, k, u, tc, tc2, tg = p
        return lnf + np.log(np.maximum(1 + tc * dt + tc2 * dt ** 2 + k * (1 + tg * dt) * dv, 1e-9)) \
            - np.log1p(u * band) - np.log(f)

    start = [np.log(np.max(f)), 0.2, 0.03, 0.0, 0.0, 0.0]
    done = least_squares(residual, start, x_scale=[1.0, 0.1, 0.01, 1e-3, 1e-6, 1e-3])
    if not done.success:
        raise ValueError(f"the ramp's law did not converge: {done.message}")
    lnf, k, u, tc, tc2, tg = done.x
    c0 = i0 / np.exp(lnf)
    params = (i0, k * i0, c0, u * c0, tc, tc2, tg)
    return params, osc_law_ramp(params, temp, band, v, vmid) / f - 1.0


def fit_oscillator_by_temp(temp, band, v, f, vmid, i0):
    """The law with I0 and g fitted at each temperature in place of tc (C0 and Cu shared):
    f = (I0_T + g_T (V - VC_MID)) / (C0 + band Cu). i0 (A) is I0 at 27 C, the scale.
    Returns ({T: (I0_T, g_T)}, C0, Cu) and the relative residuals f_law/f - 1."""
    temp, band, v, f = (np.asarray(x, dtype=float) for x in (temp, band, v, f))
    temps = sorted(set(temp))
    if 27.0 not in temps or len(set(band)) < 2 or len(set(v)) < 2:
        raise ValueError("the oscillator's fit by temperature needs 27 C, two bands and two voltages")
    idx = np.array([temps.index(t) for t in temp])
    dv, nt = v - vmid, len(temps)

    def law(p):
        lnf, k, u = p[:nt], p[nt:2 * nt], p[-1]
        return lnf[idx] + np.log1p(k[idx] * dv) - np.log1p(u * band)

    start = [np.log(np.max(f))] * nt + [0.2] * nt + [0.03]
    done = least_squares(lambda p: law(p) - np.log(f), start, x_scale=[1.0] * nt + [0.1] * nt + [0.01])
    if not done.success:
        raise ValueError(f"the oscillator's fit by temperature did not converge: {done.message}")
    lnf, k, u = done.x[:nt], done.x[nt:2 * nt], done.x[-1]
    c0 = i0 / np.exp(lnf[temps.index(27.0)])
    by_temp = {t: (np.exp(lnf[j]) * c0, k[j] * np.exp(lnf[j]) * c0) for j, t in enumerate(temps)}
    return (by_temp, c0, u * c0), np.exp(law(done.x)) / f - 1.0


def curve_gain(points, f_target):
    """(V, Kvco) where a band's measured curve {V: f} reaches f_target: a quadratic through its
    points (least squares), its root nearest the points' middle that lies within them, and the
    slope there. Raises ValueError when the curve does not reach f_target between its ends."""
    v = np.array(sorted(points), dtype=float)
    f = np.array([points[x] for x in sorted(points)], dtype=float)
    if len(v) < 3:
        raise ValueError("a curve needs at least three points")
    c2, c1, c0 = np.polyfit(v, f, 2)
    roots = np.roots([c2, c1, c0 - f_target]) if abs(c2) > 0 else np.array([(f_target - c0) / c1])
    roots = [r.real for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12 and v[0] <= r.real <= v[-1]]
    if not roots:
        raise ValueError(f"the curve ({f.min() / 1e6:.1f}-{f.max() / 1e6:.1f} MHz) does not reach "
                         f"{f_target / 1e6:.1f} MHz")
    vt = min(roots, key=lambda r: abs(r - 0.5 * (v[0] + v[-1])))
    return float(vt), float(c1 + 2.0 * c2 * vt)


def band_guess(survey, f_target):
    """The band code where 1/f, piecewise linear in the code through the surveyed {band: f} at
    VC_MID, reaches 1/f_target (clipped to the bank)."""
    bands = np.array(sorted(survey), dtype=float)
    inv = np.array([1.0 / survey[b] for b in sorted(survey)])
    if np.any(np.diff(inv) <= 0):
        raise ValueError("the ring's frequency at VC_MID does not fall with the band code")
    return float(np.clip(np.interp(1.0 / f_target, inv, bands), 0, NBANDS - 1))


def bracket(mid, f_target):
    """The bands that hold f_target between them at VC_MID: (b, b + 1) with f(b) >= f_target >
    f(b + 1), both measured; (0,) or (31,) beyond the bank's ends; None if not yet known."""
    if 0 in mid and f_target >= mid[0]:
        return (0,)
    if NBANDS - 1 in mid and f_target <= mid[NBANDS - 1]:
        return (NBANDS - 1,)
    for b in range(NBANDS - 1):
        if b in mid and b + 1 in mid and mid[b] >= f_target > mid[b + 1]:
            return (b, b + 1)
    return None


def pump_figures(offsets, charges, centre=0.0):
    """Icp, mismatch and offset from the net charge of one period at each FB offset e (FB after
    REFD). offsets holds three small ones (within 0.1 ns of centre) and two large ones (beyond 1 ns).

    Returns icp (A), mismatch (Iup - Idn)/Icp, offset (s: the e of zero charge; positive: the loop
    locks with FB late), inside (whether the zero lies between the small offsets: if not, offset is
    the line through them, extrapolated) and sign (+1 if the charge for e > 0 is positive).
    """
    q = dict(zip(offsets, charges))
    small = sorted(e for e in q if abs(e - centre) < 1e-10)
    big = sorted(e for e in q if abs(e - centre) > 1e-9)
    if len(small) != 3 or len(big) != 2:
        raise ValueError("the pump needs three small and two large offsets")
    up = (q[big[1]] - q[small[2]]) / (big[1] - small[2])      # FB late: UP is the longer pulse
    dn = (q[small[0]] - q[big[0]]) / (small[0] - big[0])      # FB early: DN is the longer pulse
    sign = 1.0 if up + dn > 0 else -1.0
    up, dn = sign * up, sign * dn
    if up <= 0 or dn <= 0:
        raise ValueError(f"the pump's charge does not grow with the offset (up {up:.3g}, down {dn:.3g} A)")
    icp = 0.5 * (up + dn)
    e, qs = np.array(small), sign * np.array([q[x] for x in small])
    inside = bool(qs[0] <= 0 <= qs[2])
    if inside:
        k = 0 if qs[1] > 0 else 1                              # the segment where the charge crosses zero
        offset = e[k] - qs[k] * (e[k + 1] - e[k]) / (qs[k + 1] - qs[k])
    else:
        slope, cept = np.polyfit(e, qs, 1)
        if slope <= 0:
            raise ValueError("the pump's charge does not grow with the offset near the centre")
        offset = -cept / slope
    return {"icp": icp, "mismatch": (up - dn) / icp, "offset": float(offset), "inside": inside, "sign": sign}


def retime_delay(t_out, t_clock0, period):
    """Delay from the latest clock edge (t_clock0 + k period) at or before t_out to t_out."""
    return float(t_out - (t_clock0 + np.floor((t_out - t_clock0) / period) * period))


def fit_filter(freq, y):
    """(R1, C1, C2) of Y = s C2 + s C1/(1 + s R1 C1), least squares in relative error."""
    freq, y = np.asarray(freq, dtype=float), np.asarray(y, dtype=complex)
    s = 2j * np.pi * freq
    ctot = float(np.imag(y[0]) / (2 * np.pi * freq[0]))
    c2 = float(np.imag(y[-1]) / (2 * np.pi * freq[-1]))
    r = 1.0 / max(np.real(y[-1]), 1e-12)
    start = np.log([r, max(ctot - c2, 1e-15), max(c2, 1e-16)])

    def residual(p):
        r1, c1, c2 = np.exp(p)
        e = (s * c2 + s * c1 / (1 + s * r1 * c1)) / y - 1.0
        return np.concatenate([e.real, e.imag])

    done = least_squares(residual, start)
    if not done.success:
        raise ValueError(f"the filter's fit did not converge: {done.message}")
    r1, c1, c2 = np.exp(done.x)
    return float(r1), float(c1), float(c2), float(np.max(np.abs(residual(done.x))))


def loop_figures(icp, r1, c1, c2, kvco, n, td):
    """Realignment-off figures of the architecture's linear model (beta = 0)."""
    m = Rpll(icp=icp, r1=r1, c1=c1, c2=c2, kvco=kvco, n=n, fref=FREF, beta=0.0, td=td)
    return {"bw": m.bandwidth(), "pm": m.phase_margin(), "fc": m.crossover(), "gain": m.loop_gain_spread()}


TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def check_temperature(log, temp):
    """Raise ValueError unless every analysis in an ngspice log ran at temp (C)."""
    seen = [float(x) for x in TEMP_LINE.findall(log)]
    if not seen:
        raise ValueError("ngspice reported no analysis temperature")
    if any(abs(x - temp) > 1e-6 for x in seen):
        raise ValueError(f"ngspice ran at {sorted(set(seen))} C, not {temp:g} C")


def printed(log, name):
    """The value of a `print name` line of an ngspice log (the last one; a plot's prefix, const. or
    tran1., as ngspice prints vectors of several plots, is passed over)."""
    found = re.findall(rf"(?m)^(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise ValueError(f"{name} was not printed")
    return float(found[-1])


# ---------------------------------------------------------------- decks

def bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# rlg_core from the bias cell, as in the core: IB1 into IB through a 0 V meter, the other outputs
# into diodes as their consumers sink them; rlg_core on its own supply source, so that i(vddr) is
# its current alone. Pins loaded as in the loop bench's ring fixture.
RING_PARAMS = ".param vc=0.6 b4=0 b3=0 b2=0 b1=0 b0=0 vr0=0.9"
RING_FIXTURE = """
.temp {temp}
""" + RING_PARAMS + """
vdd vdd 0 {{vdd}}
vddr vddr 0 {{vdd}}
vlo lo 0 0
vvc vctrl 0 {{vc}}
vb4 b4 0 {{b4*vdd}}
vb3 b3 0 {{b3*vdd}}
vb2 b2 0 {{b2*vdd}}
vb1 b1 0 {{b1*vdd}}
vb0 b0 0 {{b0*vdd}}
xbias lo ibo ib2 ib3 ib4 ib5 vclo vcmid vchi vdd 0 bias
vib ibo ib 0
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xdut lo vctrl lo b4 b3 b2 b1 b0 ib lo lo a1 a1b a2 a2b a3b a4 refd refi clkr vddr 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 15f
ca4 a4 0 10f
crefd refd 0 10f
crefi refi 0 10f
cclkr clkr 0 20f
.ic v(xdut.na1)=0 v(xdut.na1b)={{vr0}} v(xdut.na2)={{vr0}} v(xdut.na2b)=0 v(xdut.na3)=0 v(xdut.na3b)={{vr0}}
+ v(xdut.na4)={{vr0/2}} v(xdut.na4b)={{vr0/2}} v(xdut.vr)={{vr0}}
"""


# The pump's fixture: pfd and cp fed by the bias cell's IB2 (its other outputs into diodes, as their
# consumers sink them), PUMP enabled, GEAR low, VCTRL held at VC_MID, REFD and FB from the sources given.
# The pump deck below adds its charge meter; model/realign.py's lksense deck adds lksense.
PUMP_FIXTURE = """
.temp {temp}
.option chgtol=1e-15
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
vc vc 0 {{0.5*vdd}}
vref refd 0 {refd}
vfb fb 0 {fb}
xpfd refd fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en gear vc ib vdd 0 cp
"""


class Bench:
    """The fit bench at one corner: its decks and what they measured."""

    def __init__(self, corner, failure):
        self.corner, self.failure, self.vdd = corner, failure, corner.vdd
        self.ring = {t: {} for t in TEMPS}        # temp: {(band, share): point dict}
        self.cpu = {}                             # part (a deck name's first word): ngspice CPU seconds

    def deck(self, name, body, temp, minutes=10):
        t0 = os.times()
        log = self.corner.deck(name, body, minutes=minutes)
        t1 = os.times()
        part = name.split("_")[0]
        self.cpu[part] = self.cpu.get(part, 0.0) + (t1.children_user - t0.children_user) + \
            (t1.children_system - t0.children_system)
        try:
            check_temperature(log, temp)
        except ValueError as error:
            raise self.failure(f"{name}: {error}") from None
        return log

    # ---- ring
    def ring_points(self, temp, points, name):
        """Measure [(band, share)] at temp; each point's frequency, currents and vr are kept. Each
        point's transient first runs only as long as its guessed frequency takes to the last timed
        crossing (and RING_TAIL more); a point that the ring has not reached its crossings by then
        is run again in a second deck, from the same start, for as long as the guess allows at 15 %
        slower (the transient up to the shorter end is the same one)."""
        points = [p for p in dict.fromkeys(points) if p not in self.ring[temp]]
        if not points:
            return
        plan = {p: self.ring_guess(temp, *p) for p in points}
        short = self.ring_run(temp, points, plan, name, long=False)
        missed = [p for p in points if p not in short]
        done = dict(short)
        if missed:
            done.update(self.ring_run(temp, missed, plan, f"{name}_long", long=True))
        bad = [f"band {band} at {share:g} VDD" for band, share in points if (band, share) not in done]
        if bad:
            raise self.failure(f"{name}: the ring gave no two timed periods at {', '.join(bad)} "
                               f"({temp:g} C; see {name}.log)")
        for p in points:
            self.ring[temp][p] = done[p]

    def ring_run(self, temp, points, plan, name, long):
        """One deck of ring points (plan: each point's (guess, vr0, rises)); returns {point: figures}
        for those whose crossings were all in.

        Points that start from the same vr (the .ic) run one after another on one parse: the first
        sets its band and VCTRL by alterparam and reset (the re-parse that the .ic needs; the deck's
        first point by its .param line, on the deck's own parse), the next ones by alter on the band
        and VCTRL sources, the band bits at the supply's own value. Each transient starts from the
        .ic and the operating point found from it, as after a re-parse: every ring figure at tt
        equals the one-parse-a-point deck's (docs/notes/fit-bench-cost.md)."""
        groups = list(dict.fromkeys(f"{plan[p][1]:.4f}" for p in points))
        order = sorted(range(len(points)), key=lambda k: groups.index(f"{plan[points[k]][1]:.4f}"))
        # the deck's own parse serves the first point: its values in the .param line, as alterparam
        # and reset would put them there
        band, share = points[order[0]]
        first = {f"b{4 - i}": bit for i, bit in enumerate(bits(band))}
        first.update(vc=f"{share * self.vdd:.6f}", vr0=groups[0])
        params = ".param " + " ".join(f"{key}={first[key]}" for key in ("vc", "b4", "b3", "b2", "b1", "b0", "vr0"))
        lines = [RING_FIXTURE.format(temp=temp).replace(RING_PARAMS, params), ".control", "set num_threads=1"]
        parsed = groups[0]                         # the vr0 of the parse in use
        for k in order:
            band, share = points[k]
            guess, vr0, (ra, rb) = plan[(band, share)]
            stop = 0.5e-9 + (rb - 0.7) / (0.85 * guess) if long else RING_TAIL + (rb - 0.7) / guess
            if k != order[0] and f"{vr0:.4f}" != parsed:
                lines += [f"alterparam b{4 - i} = {bit}" for i, bit in enumerate(bits(band))]
                lines += [f"alterparam vc = {share * self.vdd:.6f}", f"alterparam vr0 = {vr0:.4f}", "reset"]
                parsed = f"{vr0:.4f}"
            elif k != order[0]:
                lines += [f"alter vb{4 - i} dc = {'@vdd[dc]' if bit else 0}" for i, bit in enumerate(bits(band))]
                lines += [f"alter vvc dc = {share * self.vdd:.6f}"]
            lines += [f"tran {RING_STEP:.3g} {stop:.4e} 0 {RING_STEP:.3g}",
                      # the rising crossings of na1 - na1b, counted (a meas that fails writes an error)
                      "let up = (v(xdut.na1) - v(xdut.na1b)) gt 0", "let nu = length(up)",
                      f"let nr_{k} = mean((up[1,nu-1] - up[0,nu-2]) gt 0) * (nu - 1)", f"print nr_{k}",
                      f"if nr_{k} > {rb - 0.5}",
                      "let d = v(xdut.na1) - v(xdut.na1b)",
                      f"let ta_{k} = -1", f"let tb_{k} = -1",
                      f"meas tran ta_{k} when d=0 rise={ra}", f"meas tran tb_{k} when d=0 rise={rb}",
                      f"if tb_{k} > ta_{k}", f"if ta_{k} > 0",
                      f"meas tran vr_{k} avg v(xdut.vr) from=ta_{k} to=tb_{k}",
                      f"meas tran ir_{k} avg i(vddr) from=ta_{k} to=tb_{k}",
                      f"meas tran ib_{k} avg i(vib) from=ta_{k} to=tb_{k}",
                      f"print vr_{k} ir_{k} ib_{k}", "end", "end",
                      f"print ta_{k} tb_{k}", "end", "destroy all"]
        lines += [".endc"]
        log = self.deck(name, "\n".join(lines), temp)
        out = {}
        for k, (band, share) in enumerate(points):
            if printed(log, f"nr_{k}") < plan[(band, share)][2][1] - 0.5:
                continue
            (ra, rb) = plan[(band, share)][2]
            ta, tb = printed(log, f"ta_{k}"), printed(log, f"tb_{k}")
            if 0 < ta < tb:
                out[(band, share)] = {"f": (rb - ra) / (tb - ta), "vr": printed(log, f"vr_{k}"),
                                      "i": -printed(log, f"ir_{k}"), "ib": printed(log, f"ib_{k}")}
        return out

    def ring_guess(self, temp, band, share):
        """(f, vr0, rises) for a point: a frequency that it will not run below by more than 15 %
        (for the run's length), a start for vr, and the rising edges that time it. vr settles in
        several ns (a 19 mV start error moves the third and fourth periods by 0.26 %, tt), and it
        moves with VCTRL but hardly with the band: a point with a measured point at its own
        control voltage starts from that one's vr and is timed over periods 3-4; any other is
        timed over periods 10-11."""
        done = self.ring[temp]
        if not done:
            return 250e6, 0.74 * self.vdd, SETTLE_LONG
        near = min(done, key=lambda p: (abs(p[0] - band), abs(p[1] - share)))
        f = done[near]["f"] / (1 + 0.05 * max(0, band - near[0])) * (1 - 0.5 * max(0.0, near[1] - share))
        same = [p for p in done if p[1] == share]
        if same:
            return f, done[min(same, key=lambda p: abs(p[0] - band))]["vr"], SETTLE
        return f, done[near]["vr"], SETTLE_LONG

    def mid(self, temp):
        return {b: p["f"] for (b, s), p in self.ring[temp].items() if s == MID}

    def ring_at(self, temp, ns=NS):
        """The bands in use at temp for the division ratios ns (the fit bench: 7, 8 and 9; the spur
        bench its own N only): {n: (band, vctrl, kvco)}, or {n: why there is none}."""
        tag = temp_name(temp)
        # one band at VC_MID first (its length from no guess), then the bank's ends and that band's
        # whole curve: its vr starts the other bands' points
        self.ring_points(temp, [(SURVEY[1], MID)], f"ring_{tag}_first")
        self.ring_points(temp, [(b, MID) for b in SURVEY] + [(SURVEY[1], s) for s in CURVE], f"ring_{tag}_survey")
        for step in range(4):
            mid = self.mid(temp)
            want = []
            for n in ns:
                if bracket(mid, n * FREF) is None:
                    g = int(np.floor(band_guess(mid, n * FREF)))
                    want += [(b, MID) for b in (g, g + 1) if b < NBANDS]
            if not want:
                break
            self.ring_points(temp, want, f"ring_{tag}_mid{step}")
        mid = self.mid(temp)
        pairs = {n: bracket(mid, n * FREF) for n in ns}
        for n, pair in pairs.items():
            if pair is None:
                raise ValueError(f"no two bands bracket {n * FREF / 1e6:g} MHz at VC_MID")
        self.ring_points(temp, [(b, s) for pair in pairs.values() for b in pair for s in WINDOW], f"ring_{tag}_ends")
        picked = {}
        for n, pair in pairs.items():
            table = {b: {s * self.vdd: self.ring[temp][(b, s)]["f"] for s in (WINDOW[0], MID, WINDOW[1])} for b in pair}
            try:
                picked[n] = pick_band(table, n * FREF, (WINDOW[0] * self.vdd, WINDOW[1] * self.vdd))[0]
            except NoBandError as error:
                picked[n] = str(error)
        self.ring_points(temp, [(b, s) for b in picked.values() if not isinstance(b, str) for s in CURVE],
                         f"ring_{tag}_curves")
        used = {}
        for n, band in picked.items():
            if isinstance(band, str):
                used[n] = band
                continue
            curve = {s * self.vdd: self.ring[temp][(band, s)]["f"] for s in CURVE}
            try:
                vk, kvco = curve_gain(curve, n * FREF)
                used[n] = (band, vk, kvco)
            except ValueError as error:
                used[n] = f"band {band}: {error}"
        return used

    # ---- realignment (model/realign.py): the band nearest 400 MHz at VC_MID, REF running
    def realign(self, temp):
        mid = self.mid(temp)
        band = min(mid, key=lambda b: abs(mid[b] - 400e6))
        point = self.ring[temp][(band, MID)]
        name = f"realign_{temp_name(temp)}"
        log = self.deck(name, realign_deck(temp, self.vdd, band, point["vr"], 1.0 / point["f"]), temp, minutes=20)
        m = {k: printed(log, k) for k in REALIGN_PRINTED}
        # run B's injected edge must follow its REF edge (the ring bench failed beta and offset_ps there)
        if not m["rbtj"] > m["trefb"]:
            raise self.failure(f"{name}: no injected edge after run B's REF edge")
        try:
            out = realign_figures(m)
        except ValueError as error:
            raise self.failure(f"{name}: {error}") from None
        out.update(band=band, f_mid=point["f"], t0s=m["t0s"], tper=m["tper"], tks=m["tks"])
        return out

    # ---- lksense's bound (model/realign.py): LK's decision against the PFD's input error
    def lk_bound(self, temp, pump):
        """Each side's (LK high at, LK low at, bound, DN less UP seen less the error placed: mean and
        largest) in seconds of error (late: FB late), the error being FB after REFD less the pfd's
        REFD-to-UP less FB-to-DN from the pump part at temp (pump: its figures), and that skew."""
        skew = pump["t_up"] - pump["t_dn"]
        brackets, dev = {"late": LK_START, "early": LK_START}, {}
        tag = temp_name(temp)
        for k in range(LK_ROUNDS):
            tries = {side: lk_next_tries(brackets[side], LK_TRIES, ends=(k == 0)) for side in brackets}
            errors = lk_errors(tries["late"], tries["early"])
            log = self.deck(f"lksense_{tag}_{k}", lk_deck(temp, self.vdd, errors, skew), temp)
            lk = [printed(log, f"lk_{j}") > 0.5 * self.vdd for j in range(len(errors))]
            seen = [printed(log, f"td_{j}") - printed(log, f"tu_{j}") for j in range(len(errors))]
            if not lk[LK_SETTLE - 1]:
                raise self.failure(f"lksense_{tag}_{k}: LK low with no error (the last settling period)")
            for side, sign in (("late", 1.0), ("early", -1.0)):
                pick = [j for j, e in enumerate(errors) if e != 0.0 and np.sign(e) == sign]
                if any(np.sign(seen[j]) != sign for j in pick):
                    raise self.failure(f"lksense_{tag}_{k}: an error planned {side} was seen on the other side")
                # DN less UP as the deck saw it, against the error placed (the pfd's delays move a
                # few ps with the error; the crossings are read to about a ps): for the record
                dev[side] = [sign * seen[j] - abs(errors[j]) for j in pick]
                try:
                    brackets[side] = lk_bracket([abs(errors[j]) for j in pick], [lk[j] for j in pick], brackets[side])
                except ValueError as error:
                    raise self.failure(f"lksense_{tag}_{k} ({side}): {error}") from None
        return {side: (lo, hi, 0.5 * (lo + hi), float(np.mean(dev[side])), float(np.max(np.abs(dev[side]))))
                for side, (lo, hi) in brackets.items()} | {"skew": skew}

    # ---- pump
    def pump(self, temp):
        """The pump's figures; a second run centres the small offsets on the zero-charge point
        when the first finds it outside them (the pfd's reference path holds a flop that FB's
        does not: the divider's retime stands for it)."""
        out = self.pump_run(temp, 0.0, f"pump_{temp_name(temp)}")
        if not out["inside"]:
            centre = round(out["offset"], 12)
            out = self.pump_run(temp, centre, f"pump_{temp_name(temp)}_centred")
            if not out["inside"]:
                raise self.failure(f"pump at {temp:g} C: the zero-charge point ({out['offset'] * 1e12:.1f} ps) "
                                   f"is not within 50 ps of {centre * 1e12:.1f} ps")
        return out

    def pump_run(self, temp, centre, name):
        vdd, tref = self.vdd, 1.0 / FREF
        offsets = [centre + e for e in PUMP_OFFSETS]
        t0 = 3e-9                                   # the settling period's edges
        refs = [t0 + k * tref for k in range(len(PUMP_OFFSETS) + 1)]
        fbs = [refs[0]] + [r + e for r, e in zip(refs[1:], offsets)]
        edge, high_ref, high_fb = 50e-12, tref / 2, 2.5e-9

        def pwl(starts, high):
            pts = ["0 0"]
            for t in starts:
                a = t - edge / 2
                pts += [f"{a:.5e} 0", f"{a + edge:.5e} {vdd}", f"{a + edge + high:.5e} {vdd}", f"{a + 2 * edge + high:.5e} 0"]
            return "pwl(" + " ".join(pts) + ")"

        body = PUMP_FIXTURE.format(temp=temp, refd=pwl(refs, high_ref), fb=pwl(fbs, high_fb)) + f"""* charge meter: FQ copies the current of VC into CQ (the simulator's own integral)
fq 0 qint vc 1
cq qint 0 1
rq qint 0 1m
* the PFD's flops start reset and the meter at zero: the operating point can leave a flop set (the
* pfd's m = 4 flops did at tt: DN on, 32 uA through VC into RQ's 1 mOhm, a meter 3e-8 high whose
* leak then read -0.64 pC a period and whose tolerance hid the fC; docs/notes/pfdcp-three-sigma.md)
.ic v(qint)=0 v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.refq)=0
.control
set num_threads=1
tran 1n {refs[-1] + tref / 2:.5e}
"""
        lines = []
        for k, r in enumerate(refs[1:]):
            lines += [f"meas tran qa{k} find v(qint) at={r - tref / 2:.5e}", f"meas tran qb{k} find v(qint) at={r + tref / 2:.5e}",
                      f"let q{k} = qb{k} - qa{k}", f"print q{k}"]
        big = 1 + PUMP_OFFSETS.index(2e-9)          # REF first, FB about 2 ns later: UP then DN rise cleanly
        r, rf = refs[big], refs[big] + offsets[big - 1]
        lines += [f"meas tran tup when v(up)={vdd / 2} rise=1 td={r - 1e-9:.5e}",
                  f"meas tran tdn when v(dn)={vdd / 2} rise=1 td={r - 1e-9:.5e}",
                  f"meas tran ibp avg i(vib) from={r - 5e-9:.5e} to={r - 1e-9:.5e}",
                  f"let t_up = tup - {r:.5e}", f"let t_dn = tdn - {rf:.5e}", "print t_up t_dn ibp", ".endc"]
        log = self.deck(name, body + "\n".join(lines), temp)
        charges = [printed(log, f"q{k}") for k in range(len(PUMP_OFFSETS))]
        out = pump_figures(offsets, charges, centre)
        out.update(t_up=printed(log, "t_up"), t_dn=printed(log, "t_dn"), ib=printed(log, "ibp"))
        if not (0 < out["t_up"] < 2e-9 and 0 < out["t_dn"] < 2e-9):
            raise self.failure(f"pump at {temp:g} C: REF to UP {out['t_up']:.3g} s, FB to DN {out['t_dn']:.3g} s")
        return out

    # ---- divider
    def divider(self, temp, n=8):
        """The divider's retime delay (A3B rising, half-way, to DIVRT rising) at N = n; it divides by n."""
        vdd, period = self.vdd, 1.0 / (n * FREF)
        name = f"divider_{temp_name(temp)}"
        body = f"""
.temp {temp}
vdd vdd 0 {{vdd}}
vlo lo 0 0
va3b a3b 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
vn1 nsel1 0 {((n - 7) >> 1) * vdd}
vn0 nsel0 0 {((n - 7) & 1) * vdd}
xdiv a3b nsel1 nsel0 eoc divrt vdd 0 divider
* loads as in the core: EOC into wingen's flop (about 10 fF), DIVRT into the pfd's FB
ceoc eoc 0 10f
xpfd lo divrt up upb dn dnb vdd 0 pfd
.control
set num_threads=1
* no operating point (uic): the divider's dynamic nodes float at DC, where it fails now and then;
* from all nodes at 0 V the divider settles into its count within its first cycle
tran 5p {1e-9 + 3.3 * n * period:.5e} 0 20p uic
let t1 = -1
let t2 = -1
meas tran t1 when v(divrt)={vdd / 2} rise=2
meas tran t2 when v(divrt)={vdd / 2} rise=3
print t1 t2
.endc
"""
        log = self.deck(name, body, temp)
        t1, t2 = printed(log, "t1"), printed(log, "t2")
        if not (0 < t1 < t2) or abs((t2 - t1) / (n * period) - 1) > 1e-3:
            raise self.failure(f"{name}: DIVRT rose at {t1:.4g} and {t2:.4g} s, not N = {n} A3B periods apart")
        clock = 1e-9 + 25e-12                        # A3B's first rising edge, half-way up
        return retime_delay(t2, clock, period)

    # ---- filter
    def filter(self, temp):
        name = f"lpf_{temp_name(temp)}"
        body = f"""
.temp {temp}
vdd vdd 0 {{vdd}}
vpre preset 0 0
vgear gear 0 0
vset vcset 0 {{0.5*vdd}}
vt vctrl 0 dc {{0.5*vdd}} ac 1
xlpf vctrl preset gear vcset vdd 0 lpf
.control
set num_threads=1
ac dec 10 10k 50meg
let yr = -real(i(vt))
let yi = -imag(i(vt))
wrdata {name}.txt yr yi
.endc
"""
        self.deck(name, body, temp)
        data = np.loadtxt(self.corner.dir / f"{name}.txt", ndmin=2)
        if data.shape[0] < 20:
            raise self.failure(f"{name}: {data.shape[0]} frequencies, not a whole sweep")
        freq, y = data[:, 0], data[:, 1] + 1j * data[:, -1]
        try:
            r1, c1, c2, err = fit_filter(freq, y)
        except ValueError as error:
            raise self.failure(f"{name}: {error}") from None
        if err > 0.02:
            raise self.failure(f"{name}: R1 + C1 in parallel with C2 fits the filter only within {100 * err:.1f} %")
        return {"r1": r1, "c1": c1, "c2": c2, "err": err}


def print_realign(realign, lk):
    """Print the realignment's figures and lksense's bound, each temperature on its own line."""
    # the realignment (rows realign_beta and replica_offset judge beta and offset_ps at each temperature)
    for temp in TEMPS:
        r = realign[temp]
        at = f"({temp:g} C, band {r['band']}, VC_MID, REF {1e-6 / r['tper']:.3f} MHz)"
        for name in ("beta", "offset_ps", "offset_cross_ps", "disturb_off_ps", "disturb_on_ps", "refi_lag_ps",
                     "refd_delay_ps", "x_ss_ps", "shift_ss_ps", "x_p40_ps", "shift_p40_ps", "x_m40_ps", "shift_m40_ps",
                     "x_off_ps", "en_ps", "vrr_offset_mv", "vrr_droop_mv", "vrr_settle_mv"):
            print(f"{name} = {r[name]:.4f} {at}")
        print(f"meas_start_us = {1e6 * r['tks']:.4f} {at} (the steady window's REF edge)")
        print(f"f_settled_mhz = {1e-6 / r['t0s']:.3f} {at} (run A's settled period)")
        print(f"f400_settle_pct = {100 * (r['f_mid'] * r['t0s'] - 1):.3f} {at} (the fit fixture's point against it)")
    # lksense's bound: LK's decision flips between the bracket's ends (FB after REFD: late)
    for temp in TEMPS:
        b = lk[temp]
        at = f"({temp:g} C)"
        for side in ("late", "early"):
            lo, hi, mid_, dmean, dmax = b[side]
            print(f"lk_bound_{side}_ps = {mid_ * 1e12:.2f} {at} (LK high at {'+' if side == 'late' else '-'}"
                  f"{lo * 1e12:.2f} ps, low at {'+' if side == 'late' else '-'}{hi * 1e12:.2f} ps; DN less UP seen "
                  f"{dmean * 1e12:+.2f} ps from the error placed, at most {dmax * 1e12:.2f})")
        print(f"lk_skew_ps = {b['skew'] * 1e12:.2f} {at} (REFD to UP less FB to DN, the pump part's: FB is placed this "
              "much after REFD for no error)")
        print(f"lk_bound_ps = {min(b['late'][2], b['early'][2]) * 1e12:.2f} {at} (the narrower side)")


def print_cpu(bench, parts):
    """Each part's ngspice CPU minutes: parts {deck name's first word: what its decks are}."""
    for part, what in parts.items():
        print(f"cpu_{part}_min = {bench.cpu.get(part, 0.0) / 60:.2f} ({what})")


def fit(corner, failure=RuntimeError):
    """The bench: measure, fit, print the figures (see the module's docstring)."""
    t_start = os.times()
    bench = Bench(corner, failure)
    vdd, vmid = corner.vdd, MID * corner.vdd
    used, pump, divider, lpf, realign, lk = {}, {}, {}, {}, {}, {}
    for temp in TEMPS:
        for part, store, measure in (("ring", used, bench.ring_at), ("realign", realign, bench.realign),
                                     ("pump", pump, bench.pump), ("divider", divider, bench.divider),
                                     ("filter", lpf, bench.filter), ("lksense", lk, lambda t: bench.lk_bound(t, pump[t]))):
            try:
                store[temp] = measure(temp)
            except ValueError as error:
                raise failure(f"{part} at {temp:g} C: {error} (logs in {corner.dir})") from None

    # what was measured, for the record (and for reruns of the model alone: model/ramp.py --points)
    (corner.dir / "fit_points.json").write_text(json.dumps({
        "corner": corner.name, "vdd": vdd,
        "ring": [[t, b, s, p["f"], p["i"], p["vr"], p["ib"]] for t in TEMPS for (b, s), p in bench.ring[t].items()],
        "used": {str(t): {str(n): u for n, u in used[t].items()} for t in TEMPS},
        "pump": {str(t): pump[t] for t in TEMPS}, "divider": {str(t): divider[t] for t in TEMPS},
        "filter": {str(t): lpf[t] for t in TEMPS}, "realign": {str(t): realign[t] for t in TEMPS},
        "lksense": {str(t): lk[t] for t in TEMPS}}, indent=1, default=lambda o: o.item() if hasattr(o, "item") else str(o)))

    # the oscillator's law over every ring point; its scale from rlg_core's current at 27 C
    pts = [(t, b, s * vdd, p["f"], p["i"]) for t in TEMPS for (b, s), p in bench.ring[t].items()]
    ref = min((p for p in pts if p[0] == 27.0 and abs(p[2] - vmid) < 1e-9), key=lambda p: abs(p[3] - 400e6))
    temp, band, v, f, _ = (np.array(x) for x in zip(*pts))
    try:
        params, err = fit_oscillator(temp, band, v, f, vmid, ref[4])
    except ValueError as error:
        raise failure(f"oscillator fit: {error}") from None
    i0, g, c0, cu, tc = params
    print(f"osc_i0_ua = {i0 * 1e6:.4f} (rlg_core's supply current at VC_MID, band {ref[1]}, 27 C: the law's scale)")
    print(f"osc_g_ua_v = {g * 1e6:.4f}")
    print(f"osc_c0_ff = {c0 * 1e15:.4f}")
    print(f"osc_cu_ff = {cu * 1e15:.4f}")
    print(f"osc_tc_ppm_k = {tc * 1e6:.2f}")
    print(f"osc_fit_rms_pct = {100 * np.sqrt(np.mean(err ** 2)):.3f} (over {len(err)} ring points)")
    print(f"osc_fit_max_pct = {100 * np.max(np.abs(err)):.3f}")
    # the same points with I0 and g at each temperature (how far a single tc falls short)
    try:
        (by_temp, c0t, cut), errt = fit_oscillator_by_temp(temp, band, v, f, vmid, ref[4])
    except ValueError as error:
        raise failure(f"oscillator fit: {error}") from None
    for t in TEMPS:
        print(f"osc_t_i0_ua = {by_temp[t][0] * 1e6:.4f} ({t:g} C; I0 and g at each temperature, C0 and Cu shared)")
        print(f"osc_t_g_ua_v = {by_temp[t][1] * 1e6:.4f} ({t:g} C)")
    print(f"osc_t_c0_ff = {c0t * 1e15:.4f}")
    print(f"osc_t_cu_ff = {cut * 1e15:.4f}")
    print(f"osc_t_fit_rms_pct = {100 * np.sqrt(np.mean(errt ** 2)):.3f}")
    print(f"osc_t_fit_max_pct = {100 * np.max(np.abs(errt)):.3f}")
    # the ramp's law: g with a temperature term of its own, I0 with a second-order one
    try:
        law, errr = fit_oscillator_ramp(temp, band, v, f, vmid, ref[4])
    except ValueError as error:
        raise failure(f"oscillator fit: {error}") from None
    print(f"osc_r_tc_ppm_k = {law[4] * 1e6:.2f} (the ramp's law: I0 (1 + tc dT + tc2 dT^2) + g (1 + tg dT) dV)")
    print(f"osc_r_tc2_ppb_k2 = {law[5] * 1e9:.3f}")
    print(f"osc_r_tg_ppm_k = {law[6] * 1e6:.2f}")
    print(f"osc_r_fit_rms_pct = {100 * np.sqrt(np.mean(errr ** 2)):.3f} (over {len(errr)} ring points)")
    print(f"osc_r_fit_max_pct = {100 * np.max(np.abs(errr)):.3f}")

    for temp in TEMPS:
        at = f"({temp:g} C)"
        p, l, td = pump[temp], lpf[temp], divider[temp] + pump[temp]["t_dn"]
        mid = bench.mid(temp)
        near = min(mid, key=lambda b: abs(mid[b] - 400e6))
        print(f"ib_ring_ua = {bench.ring[temp][(near, MID)]['ib'] * 1e6:.3f} {at} (bias cell IB1 into rlg_core, band {near}, VC_MID)")
        print(f"ib_pump_ua = {p['ib'] * 1e6:.3f} {at} (bias cell IB2 into cp)")
        print(f"icp_ua = {p['icp'] * 1e6:.3f} {at}")
        print(f"icp_mismatch_pct = {100 * p['mismatch']:.3f} {at} ((Iup - Idn)/Icp)")
        print(f"pump_offset_ps = {(p['offset'] - divider[temp]) * 1e12:.2f} {at} "
              "(A3B after REFD at zero charge, through the divider's retime)")
        print(f"t_ref_up_ps = {p['t_up'] * 1e12:.1f} {at} (REFD to UP)")
        print(f"t_retime_ps = {divider[temp] * 1e12:.1f} {at} (A3B to DIVRT, N 8)")
        print(f"t_fb_dn_ps = {p['t_dn'] * 1e12:.1f} {at} (FB to DN)")
        print(f"td_ps = {td * 1e12:.1f} {at} (t_d: A3B to DN)")
        print(f"r1_kohm = {l['r1'] / 1e3:.4f} {at}")
        print(f"c1_pf = {l['c1'] * 1e12:.4f} {at}")
        print(f"c2_pf = {l['c2'] * 1e12:.4f} {at}")
        print(f"icp_r1_v = {p['icp'] * l['r1']:.4f} {at}")
        for n in NS:
            where = f"(N {n}, {temp:g} C"
            if isinstance(used[temp][n], str):
                for name in ("bw_off_mhz", "pm_off_deg"):
                    print(f"{name} = nan {where}: {used[temp][n]})")
                continue
            b, vk, kvco = used[temp][n]
            where += f", band {b}, VCTRL {vk:.4f} V)"
            print(f"kvco_mhz_v = {kvco / 1e6:.3f} {where}")
            print(f"kvco_fit_mhz_v = {g / (c0 + b * cu) * (1 + tc * (temp - 27)) / 1e6:.3f} {where} (fitted law)")
            print(f"kvco_t_fit_mhz_v = {by_temp[temp][1] / (c0t + b * cut) / 1e6:.3f} {where} (law fitted by temperature)")
            try:
                lf = loop_figures(p["icp"], l["r1"], l["c1"], l["c2"], kvco, n, td)
            except ValueError as error:
                for name in ("bw_off_mhz", "pm_off_deg"):
                    print(f"{name} = nan {where}: {error}")
                continue
            print(f"loop_gain_mhz = {lf['gain'] / 1e6:.4f} {where} (Kvco Icp R1 / N)")
            print(f"fc_off_mhz = {lf['fc'] / 1e6:.4f} {where}")
            print(f"bw_off_mhz = {lf['bw'] / 1e6:.4f} {where}")
            print(f"pm_off_deg = {lf['pm']:.3f} {where}")
    print_realign(realign, lk)
    t_end = os.times()
    cpu = (t_end.children_user - t_start.children_user) + (t_end.children_system - t_start.children_system)
    print(f"cpu_min = {cpu / 60:.2f} (ngspice, the measurements and fits above)")
    print_cpu(bench, {"ring": "ring points at -40, 27, 125 C", "realign": "the realignment, -40, 27, 125 C",
                      "pump": "pfd and cp, -40, 27, 125 C", "divider": "the divider's retime, -40, 27, 125 C",
                      "lpf": "the filter's .ac, -40, 27, 125 C", "lksense": "lksense's bound, -40, 27, 125 C"})

    # the noise budget (model/noise.py): jitter_ps, jitter_gain_db and each source's part
    from model.noise import run as noise_budget
    noise_budget(bench, failure, used, pump, divider, lpf, RING_FIXTURE, {t: realign[t]["beta"] for t in TEMPS},
                 plot=corner.dir / "phase_noise.png")

    icps = np.array([pump[t]["icp"] for t in TEMPS])
    ticp = np.polyfit(np.array(TEMPS) - 27.0, icps, 1)[0] / pump[27.0]["icp"]
    ramp_cases(corner, failure, vdd, law, pump[27.0]["icp"], ticp, lpf[27.0], divider[27.0],
               pump[27.0]["offset"] - divider[27.0], {t: realign[t]["beta"] for t in TEMPS},
               {t: (lk[t]["late"][2], lk[t]["early"][2]) for t in TEMPS})


# ---------------------------------------------------------------- the loop with its controller
# The behavioural loop with the controller through d_cosim (model/behav/ctrl_loop.sp), fed from
# this bench's own measurements at the corner: the ring's law with its temperature terms (the
# temperature is the oscillator's input node), Icp at the three temperatures, R1, C1, C2 and the
# retime delay at 27 C, the pump's offset at 27 C as the static offset of the injected edge.
# Eight runs, one after another, each from power-up (POR) through the controller's own sequence:
#   ramp      N = 7, 8, 9 (the wrapper writes CTRL's NSEL at start-up), in each direction of RAMPS:
#             at the start temperature until RAMP_T0 (power-up, search, acquisition, lock), then to
#             the other end over 200 us, then RAMP_HOLD there. Heating steps the band faster (VC_HI),
#             cooling slower (VC_LO). Judged over the ramp and the hold: the controller's
#             loss-of-lock flags (LOCKED falling; STATUS.LOL), cycle slips (the PFD's edges) and the
#             slip flags it was given, its band steps (STEPS), and after each band step the time until
#             the PFD error stays within +-100 ps (the specification, use case 2).
#   powerup   at 27 C: STATUS must read LOCKED and RLG and no flag, RLG_EN on, and the PFD error
#             within +-100 ps over the last 50 periods.
#   bandfail  at 27 C with the reference raised until 8 fref lies BANDFAIL_OVER above band 0 at
#             VC_MID (the fitted law): STATUS must read BANDFAIL, not LOCKED, with the pump off,
#             PRESET high, no ALIGN and band 0.
RAMPS = {"heat": (-40.0, 125.0), "cool": (125.0, -40.0)}   # direction: (start, end) C
RAMP_LEN = 200e-6
RAMP_T0 = 10e-6          # the model locks from power-up in about 6.1 us (tt, -40 and 27 C)
RAMP_HOLD = 10e-6
POWERUP_STOP = 10e-6
BANDFAIL_STOP = 5e-6       # the search fails at 3.4 us (tt)
BANDFAIL_OVER = 1.10
RAMP_GATE_STEP = 10e-12   # maximum step while the ring is gated (the realignment) or reset
RAMP_COARSE_STEP = 100e-12  # maximum step elsewhere (the oscillator turns in a frame at 8 fref)
RAMP_EDGE_STEP = 1e-12    # a3b's logic edge (the divider's clock, FB) this long after its crossing; REF's path matches
SETTLE_BOUND = 100e-12
LOCK_JUDGED = 50         # periods of PFD error judged at the end of the power-up case
RAMP_MINUTES = {"ramp": 15, "powerup": 5, "bandfail": 5}   # time-outs: over twice each case's run on a
                                                          # machine 1.4x slower (note fit-bench-cost); each
                                                          # N's ramp has the ramp's


def beta_law(betas):
    """(beta at 27 C, tb1, tb2) of beta(T) = beta27 (1 + tb1 dT + tb2 dT^2), dT = T - 27: the
    quadratic through beta measured at -40, 27 and 125 C (betas: {T: beta})."""
    if sorted(betas) != sorted(TEMPS):
        raise ValueError(f"beta is needed at {', '.join(f'{t:g}' for t in TEMPS)} C")
    b27 = float(betas[27.0])
    if not 0 < b27 < 1:
        raise ValueError(f"beta at 27 C is {b27:.4f}, outside 0-1")
    (d1, y1), (d2, y2) = [(t - 27.0, betas[t] / b27 - 1.0) for t in TEMPS if t != 27.0]
    tb1, tb2 = np.linalg.solve([[d1, d1 * d1], [d2, d2 * d2]], [y1, y2])
    return b27, float(tb1), float(tb2)


def lk_thresholds(bounds, temps):
    """(late, early) thresholds for the model's lksense: each side's narrowest bound over temps
    (bounds: {T: (late, early)}), the side on which LK falls soonest."""
    return min(bounds[t][0] for t in temps), min(bounds[t][1] for t in temps)


def ramp_deck_params(vdd, law, icp, ticp, lpf, t_retime, t_ofs, beta, t_lk, n=8):
    """The deck's .params from this bench's measurements: beta (beta at 27 C, tb1, tb2), t_lk
    (late, early), n the division ratio (CTRL's NSEL = n - 7)."""
    i0, g, c0, cu, tc, tc2, tg = law
    return {"vdd": vdd, "i0": i0, "gvc": g, "c0": c0, "cu": cu, "tc": tc, "tc2": tc2, "tg": tg,
            "icp": icp, "ticp": ticp, "r1": lpf["r1"], "c1": lpf["c1"], "c2": lpf["c2"],
            "t_rt": t_retime, "t_ofs": t_ofs, "beta": beta[0], "tb1": beta[1], "tb2": beta[2],
            "t_lk_late": t_lk[0], "t_lk_early": t_lk[1], "nsel": n - 7, "t_step": RAMP_GATE_STEP,
            "t_coarse": RAMP_COARSE_STEP, "t_edge_step": RAMP_EDGE_STEP}


def judge_ramp(ev, t0, t1, period):
    """Figures of the ramp case between t0 (the ramp's start) and t1 (the run's end)."""
    from model.behav import (BAND_BITS, STATUS_BITS, STEPS_BITS, ST_LOL, ST_LOCKED, ST_RLG, bus_at,
                             bus_changes, cycle_slips, falls, pfd_errors, rises, settle_times)
    out = {}
    status0 = bus_at(ev, STATUS_BITS, t0)
    out["locked_at_start"] = int(status0 >= 0 and (status0 & ST_LOCKED) and (status0 & ST_RLG)
                                 and bus_at(ev, ["locked"], t0) == 1)
    lf = falls(ev, "locked")
    status1 = bus_at(ev, STATUS_BITS, t1 - 2 * period)
    lol_falls = int(np.sum((lf > t0) & (lf <= t1)))
    out["lol_flags"] = max(lol_falls, int(status1 < 0 or bool(status1 & ST_LOL)))
    tr, err = pfd_errors(ev, period)
    out["slips"] = cycle_slips(rises(ev, "refp"), rises(ev, "divrt"), period, t0, t1)
    out["slip_flags"] = int(sum(np.sum((rises(ev, n) > t0) & (rises(ev, n) <= t1)) for n in ("slip_up", "slip_dn")))
    steps0, steps1 = bus_at(ev, STEPS_BITS, t0), bus_at(ev, STEPS_BITS, t1 - 2 * period)
    out["band_steps"] = steps1 - steps0 if min(steps0, steps1) >= 0 else np.nan
    changes = bus_changes(ev, BAND_BITS, t0, t1)
    out["band_changes"] = changes
    out["band_start"], out["band_end"] = bus_at(ev, BAND_BITS, t0), bus_at(ev, BAND_BITS, t1)
    settle = settle_times([t for t, _ in changes], t1, tr, err, SETTLE_BOUND)
    out["settle"] = settle
    out["settle_max"] = (max(s for s, _ in settle) if settle and not any(np.isnan(s) for s, _ in settle) else np.nan)
    # LK: the longest run of periods with LK low (sampled at REFD), and the error with RLG_EN on
    sel = (tr > t0) & (tr < t1)
    lk = np.array([bus_at(ev, ["lk"], t) for t in tr[sel]])
    runs, run = [0], 0
    for x in lk:
        run = run + 1 if x == 0 else 0
        runs.append(run)
    out["lk_low_max"] = max(runs)
    rlg = np.array([bus_at(ev, ["rlgen"], t) for t in tr[sel]])
    e_on = err[sel][rlg == 1]
    out["err_rlg_max"] = float(np.nanmax(np.abs(e_on))) if len(e_on) else np.nan
    out["tr"], out["err"] = tr, err
    return out


def judge_powerup(ev, t_end, period):
    from model.behav import STATUS_BITS, ST_LOCKED, ST_RLG, bus_at, pfd_errors, rises
    status = bus_at(ev, STATUS_BITS, t_end - 2 * period)
    rl = rises(ev, "rlgen")
    tr, err = pfd_errors(ev, period)
    last = err[(tr > t_end - LOCK_JUDGED * period) & (tr < t_end)]
    err_max = float(np.max(np.abs(last))) if len(last) and not np.isnan(last).any() else np.nan
    ok = (status == (ST_LOCKED | ST_RLG) and bus_at(ev, ["rlgen"], t_end) == 1 and bus_at(ev, ["locked"], t_end) == 1
          and err_max <= SETTLE_BOUND)
    return {"status": status, "lock_us": float(rl[0] * 1e6) if len(rl) else np.nan, "err_max": err_max,
            "ok": int(bool(ok))}


def judge_bandfail(ev, t_end, period):
    from model.behav import BAND_BITS, STATUS_BITS, ST_BANDFAIL, ST_LOCKED, ST_RLG, bus_at, rises
    status = bus_at(ev, STATUS_BITS, t_end - 2 * period)
    band = bus_at(ev, BAND_BITS, t_end)
    aligns = len(rises(ev, "align"))
    ok = (status >= 0 and bool(status & ST_BANDFAIL) and not status & (ST_LOCKED | ST_RLG) and band == 0
          and bus_at(ev, ["cpen"], t_end) == 0 and bus_at(ev, ["preset"], t_end) == 1 and aligns == 0)
    return {"status": status, "band": band, "aligns": aligns, "ok": int(bool(ok))}


def plot_ramp(path, analog, ramp, t0, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model.behav import BAND_BITS  # noqa: F401
    fig, ax = plt.subplots(4, 1, sharex=True, figsize=(8, 8))
    t = analog[:, 0] * 1e6
    ax[0].plot(t, analog[:, 2], lw=1)
    ax[0].set_ylabel("temperature (C)")
    bt = [0.0] + [c[0] * 1e6 for c in ramp["band_changes"]] + [t[-1]]
    bv = [ramp["band_start"]] + [c[1] for c in ramp["band_changes"]]
    ax[1].step(bt[:-1] + [bt[-1]], bv + [bv[-1]], where="post", lw=1)
    ax[1].set_ylabel("band")
    ax[2].plot(t, analog[:, 1], lw=0.8)
    ax[2].set_ylabel("VCTRL (V)")
    ax[3].plot(ramp["tr"] * 1e6, ramp["err"] * 1e12, ".", ms=1.5)
    ax[3].set_yscale("symlog", linthresh=100)
    ax[3].axhspan(-100, 100, color="g", alpha=0.1)
    ax[3].set_ylabel("PFD error (ps)\nlinear within +-100")
    ax[3].set_xlabel("time (us)")
    for a in ax:
        a.axvline(t0 * 1e6, color="k", ls="--", lw=0.8)
        for c in ramp["band_changes"]:
            a.axvline(c[0] * 1e6, color="r", ls=":", lw=0.6)
        a.grid(alpha=0.3)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def ramp_cases(corner, failure, vdd, law, icp, ticp, lpf, t_retime, t_ofs, betas, bounds):
    """Build the controller and the oscillator, run the cases (the ramp at N = 7, 8, 9), print their
    figures. betas {T: beta} and bounds {T: (late, early)}: this bench's realignment and lksense at
    -40, 27 and 125 C. The ramp runs beta at the ramp's temperature (the quadratic through the three,
    beta_law) and each side's narrowest lksense bound of the three; the 27 C cases those at 27 C."""
    from model.behav import RunError, build_ctrl, compile_va, run_ctrl_case
    build = str(corner.dir)
    t_start = os.times()
    try:
        beta = beta_law(betas)
    except ValueError as error:
        raise failure(f"the loop with its controller: {error}") from None
    lk_ramp, lk_27 = lk_thresholds(bounds, TEMPS), lk_thresholds(bounds, (27.0,))
    period = 1.0 / FREF
    i0, g, c0, cu, tc, tc2, tg = law
    f_band0 = i0 / c0                            # band 0 at VC_MID, 27 C
    fref_fail = BANDFAIL_OVER * f_band0 / 8
    span = dict(t_r0=RAMP_T0, t_r1=RAMP_T0 + RAMP_LEN, t_stop=RAMP_T0 + RAMP_LEN + RAMP_HOLD)
    cases = {f"ramp_{d}_n{n}": dict(ramp_deck_params(vdd, law, icp, ticp, lpf, t_retime, t_ofs, beta, lk_ramp, n),
                                    temp0=t_a, temp1=t_b, **span)
             for (d, (t_a, t_b)), n in itertools.product(RAMPS.items(), NS)}
    base27 = ramp_deck_params(vdd, law, icp, ticp, lpf, t_retime, t_ofs, beta, lk_27)
    cases["powerup"] = dict(base27, temp0=27.0, temp1=27.0, t_stop=POWERUP_STOP)
    cases["bandfail"] = dict(base27, temp0=27.0, temp1=27.0, fref=fref_fail, t_stop=BANDFAIL_STOP)
    cpu, runs = 0.0, {}
    try:
        compile_va(build)
        build_ctrl(build)
        for name, prm in cases.items():
            ev, analog, _log, c = run_ctrl_case(build, name, prm, minutes=RAMP_MINUTES[name.split("_")[0]])
            cpu += c
            runs[name] = (ev, analog)
            print(f"ramp_case_cpu_min = {c / 60:.2f} ({name}, {prm['t_stop'] * 1e6:g} us)")
    except RunError as error:
        raise failure(f"the loop with its controller: {error}") from None
    t_end = os.times()
    cpu_all = (t_end.children_user - t_start.children_user) + (t_end.children_system - t_start.children_system)

    law_at = f"(law: I0 {i0 * 1e6:.2f} uA, g {g * 1e6:.2f} uA/V, C0 {c0 * 1e15:.2f} fF, Cu {cu * 1e15:.3f} fF, " \
             f"tc {tc * 1e6:.1f} ppm/K, tc2 {tc2 * 1e9:.2f} ppb/K2, tg {tg * 1e6:.1f} ppm/K; Icp {icp * 1e6:.2f} uA, " \
             f"{ticp * 1e6:.0f} ppm/K; beta {beta[0]:.4f} at 27 C, tb1 {beta[1] * 1e6:.1f} ppm/K, tb2 {beta[2] * 1e9:.2f} ppb/K2)"
    print(f"ramp_beta_law {law_at}")
    for t in TEMPS:
        dt = t - 27.0
        print(f"ramp_beta = {beta[0] * (1 + beta[1] * dt + beta[2] * dt * dt):.4f} ({t:g} C: the ramp's beta there; "
              f"measured {betas[t]:.4f})")
    print(f"ramp_lk_late_ps = {lk_ramp[0] * 1e12:.2f} (the ramp's lksense, FB late: the narrowest of -40, 27, 125 C)")
    print(f"ramp_lk_early_ps = {lk_ramp[1] * 1e12:.2f} (the ramp's lksense, FB early: the narrowest of -40, 27, 125 C)")
    print(f"case_lk_late_ps = {lk_27[0] * 1e12:.2f} (power-up and band-fail cases, 27 C)")
    print(f"case_lk_early_ps = {lk_27[1] * 1e12:.2f} (power-up and band-fail cases, 27 C)")
    for (d, (t_a, t_b)), n in itertools.product(RAMPS.items(), NS):
        ev, analog = runs[f"ramp_{d}_n{n}"]
        t0, t1 = RAMP_T0, span["t_stop"]
        r = judge_ramp(ev, t0, t1, period)
        at = f"({t_a:g} -> {t_b:g} C in 200 us from {t0 * 1e6:g} us, then {RAMP_HOLD * 1e6:g} us at {t_b:g} C; N {n}, {d}ing)"
        print(f"ramp_locked_at_start = {r['locked_at_start']} (STATUS LOCKED and RLG at the ramp's start, {t_a:g} C; N {n}, {d}ing)")
        pre = "ramp" if d == "heat" else "ramp_cool"
        if not r["locked_at_start"]:
            for name in ("ramp_lol_flags", "ramp_slips", f"{pre}_band_steps", f"{pre}_settle_us"):
                print(f"{name} = nan {at}: the loop was not locked when the ramp began")
        else:
            print(f"ramp_lol_flags = {r['lol_flags']} {at}")
            print(f"ramp_slips = {r['slips']} {at} (cycle slips at the PFD)")
            print(f"ramp_slip_flags = {r['slip_flags']} {at} (lksense's SLIP_UP and SLIP_DN)")
            # ramp_band_steps (at least one) and ramp_settle_us (nan without a step) judge the
            # heating ramp, from -40 C, where every corner steps; the cooling ramp starts from a band
            # searched at 125 C and need not step at every N, so its two print under their own names
            print(f"{pre}_band_steps = {r['band_steps']} {at} (STEPS; band {r['band_start']} -> {r['band_end']})")
            for (t, b), (s_, _n) in zip(r["band_changes"], r["settle"]):
                print(f"ramp_step_settle_us = {s_ * 1e6:.3f} (band {b} at {t * 1e6:.2f} us; N {n}, {d}ing)")
            print(f"{pre}_settle_us = {r['settle_max'] * 1e6:.3f} {at} (after each band step, until |PFD error| "
                  f"stays below 100 ps; the most)")
            print(f"ramp_lk_low_max = {r['lk_low_max']} (periods: the longest run of LK low; N {n}, {d}ing)")
            print(f"ramp_err_rlg_max_ps = {r['err_rlg_max'] * 1e12:.1f} (|PFD error|, the most while RLG_EN is on; N {n}, {d}ing)")
        print(f"ramp_vctrl_min_v = {np.min(analog[analog[:, 0] > t0, 1]):.4f} (N {n}, {d}ing)")
        print(f"ramp_vctrl_max_v = {np.max(analog[analog[:, 0] > t0, 1]):.4f} (N {n}, {d}ing)")
        plot_ramp(corner.dir / f"ramp_{d}_n{n}.png", analog, r, t0,
                  f"PUKAR behavioural loop with its controller, {corner.name}, N = {n}: {t_a:g} -> {t_b:g} C in 200 us")

    ev, _ = runs["powerup"]
    p = judge_powerup(ev, cases["powerup"]["t_stop"], period)
    print(f"powerup_status = {p['status']} (STATUS at {POWERUP_STOP * 1e6:g} us, 27 C; 65 = LOCKED and RLG)")
    print(f"powerup_lock_us = {p['lock_us']:.3f} (RLG_EN on, from power-on)")
    print(f"powerup_err_max_ps = {p['err_max'] * 1e12:.1f} (|PFD error| over the last {LOCK_JUDGED} periods)")
    print(f"powerup_ok = {p['ok']} (STATUS reads LOCKED and RLG and no flag; RLG_EN on; the PFD error within +-100 ps)")
    ev, _ = runs["bandfail"]
    b = judge_bandfail(ev, cases["bandfail"]["t_stop"], 1.0 / fref_fail)
    print(f"bandfail_fref_mhz = {fref_fail / 1e6:.3f} (8 fref {100 * (BANDFAIL_OVER - 1):.0f} % above band 0 at VC_MID, 27 C, by the law)")
    print(f"bandfail_status = {b['status']} (STATUS at {BANDFAIL_STOP * 1e6:g} us; 4 = BANDFAIL alone)")
    print(f"bandfail_ok = {b['ok']} (BANDFAIL set, not locked, band {b['band']}, pump off, PRESET high, "
          f"{b['aligns']} ALIGN pulses)")
    print(f"ramp_cpu_min = {cpu_all / 60:.2f} (the {len(cases)} runs {cpu / 60:.2f}, with the controller's and the oscillator's builds)")
