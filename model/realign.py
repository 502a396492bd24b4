"""The fit bench's realignment and lock-sense parts (model/fit.py calls them at -40, 27 and 125 C).

realignment  rlg_core at the band nearest 400 MHz (VC_MID, as the fit bench's own ring points find
    it), fed by the bias cell's IB1, with REF running: the realignment part that the ring bench
    (bench/ring.sp) held until it moved here, its fixture, runs and figures unchanged. REF is a 50 %
    clock at 8 settled ring periods (about 50 MHz), both edges driving the replica, WIN open around
    every injected edge, as with realignment on in the loop. Pins carry 10 fF (2-4 kit-cell inputs),
    A3B and REFD the core's own loads, 17.7 fF each (review F11; docs/notes/rlg_core-clkr.md), CLKR
    20 fF. Three runs of one deck:
      A  50 free periods, REF low, WIN low: the ring's own a1 edges (the 4th, te; the 48th, t48) and
         its settled period t0s (crossings 40 to 48; the period still lengthens by about 1 % over the
         first 40);
      B  one REF edge 1.5 periods before te, WIN low: REF to the injector's edge ji (dly);
      L  REF a clock of 8 t0s on a grid through the injected edge that lands on a1's 48th own edge,
         WIN around every injected edge; the measured windows start once the follower vrr has
         settled and 0.35 us have run: the steady one (s), then one REF edge 40 ps late (a), one 40 ps
         early (b), and one period with WIN held low (c), in successive periods.
    For each measured window: the free period tf (a1's crossings 5 and 2 periods before the injected
    edge, over three: these periods hold the previous REF falling edge, docs/notes/
    ref-path-disturbance.md, section 1, and pending ring_free_period), the error x (the injected
    edge less a1's own crossing projected from them) and the shift s of a1's phase over the window
    (a1's crossing 2 periods after it, less the one 2 before, less 4 tf). Then (realign_figures):
      beta = (s_a - s_b)/(x_a - x_b); e_n = x_s - s_s/beta (the injection-neutral error);
      offset_ps = offset_cross_ps - e_n, with offset_cross_ps = (ji - REFD) - (a1 - A3B) at the
        steady window: the injected edge against the ring's own a1 edge when A3B and REFD coincide;
      disturb_off_ps = s_c; disturb_on_ps = -beta e_n; refi_lag_ps = REFI after ji;
      refd_delay_ps = REF (half-way) to REFD; vrr_offset_mv (vrr less vr over the steady window's
        period), vrr_droop_mv (vrr's mean less its least there), vrr_settle_mv (vrr's mean there
        against the period 15 REF periods before).

lksense  the pfd and the pump (the pump part's fixture: bias cell's IB2, VCTRL at VC_MID) with
    lksense on UP, DN and REFD, as in the core (ip/pukar_core.spice). REFD and FB are ideal 50 MHz
    edges; each period holds one error e (positive: FB late), FB placed at REFD plus the pfd's own
    REFD-to-UP less FB-to-DN (the pump part's, at +-2 ns) plus e: the PFD's error as lksense and the
    model's lksense see it, DN rising less UP rising (which the deck also reads, for the record: the
    pfd's delays move a few ps with e), and LK, which
    lksense moves on REFD's falling edge, is read at the next REFD rising edge, as the controller
    reads it. The bound on
    each side is found by a search in LK_ROUNDS decks: each deck tries LK_TRIES errors spread evenly
    inside the bracket still open on each side (lk_next_tries; the first deck the bracket's ends
    too), and the bracket closes on the last
    error that kept LK high and the first that dropped it (lk_bracket); the bound is the bracket's
    middle, within half its width. LK's decision must be monotonic in |e| on each side, or the
    search raises.
"""

import numpy as np

LK_TRIES = 7                 # errors tried on each side in one deck
LK_ROUNDS = 3                # decks: the bracket shrinks by LK_TRIES + 1 each round
LK_START = (20e-12, 420e-12)  # the first bracket on each side (|e|): LK high at 20 ps, low at 420 ps
LK_SETTLE = 2                # periods at e = 0 before the tried ones (the flops' first states)


# ---------------------------------------------------------------- arithmetic (tests/test_realign.py)

def realign_figures(m):
    """The realignment figures from the deck's measured times (s) and levels (V): a dict as the
    ring bench printed them (ps, mV; beta without unit). m holds tjs, tja, tjb, tjc (the injected
    edges of the steady, +40 ps, -40 ps and withheld windows), rl_X4, rl_Xb, rl_Xa for X in s, a,
    b, c (a1's crossings 5 and 2 periods before each and 2 after), rl_a3b, rl_refd, rl_refi, tks,
    rl_vrr, rl_vr, rl_vrrmin, rl_vrre."""
    x, s = {}, {}
    for k, tj in (("s", m["tjs"]), ("a", m["tja"]), ("b", m["tjb"]), ("c", m["tjc"])):
        tf = (m[f"rl_{k}b"] - m[f"rl_{k}4"]) / 3
        x[k] = tj - (m[f"rl_{k}b"] + 2 * tf)
        s[k] = (m[f"rl_{k}a"] - m[f"rl_{k}b"]) - 4 * tf
    if x["a"] == x["b"]:
        raise ValueError("the +40 ps and -40 ps windows gave the same error: beta undefined")
    beta = (s["a"] - s["b"]) / (x["a"] - x["b"])
    if beta == 0:
        raise ValueError("the windows moved a1 by the same amount: beta is zero, e_n undefined")
    en = x["s"] - s["s"] / beta
    own_lag = m["rl_sb"] - m["rl_a3b"]
    cross = 1e12 * ((m["tjs"] - m["rl_refd"]) - own_lag)
    return {"beta": beta, "offset_ps": cross - 1e12 * en, "offset_cross_ps": cross,
            "disturb_off_ps": 1e12 * s["c"], "disturb_on_ps": -1e12 * beta * en,
            "refi_lag_ps": 1e12 * (m["rl_refi"] - m["tjs"]), "refd_delay_ps": 1e12 * (m["rl_refd"] - m["tks"] - 50e-12),
            "x_ss_ps": 1e12 * x["s"], "shift_ss_ps": 1e12 * s["s"], "x_p40_ps": 1e12 * x["a"],
            "shift_p40_ps": 1e12 * s["a"], "x_m40_ps": 1e12 * x["b"], "shift_m40_ps": 1e12 * s["b"],
            "x_off_ps": 1e12 * x["c"], "en_ps": 1e12 * en,
            "vrr_offset_mv": 1e3 * (m["rl_vrr"] - m["rl_vr"]), "vrr_droop_mv": 1e3 * (m["rl_vrr"] - m["rl_vrrmin"]),
            "vrr_settle_mv": 1e3 * abs(m["rl_vrr"] - m["rl_vrre"])}


def lk_bracket(tried, high, bracket):
    """Close one side's bracket (lo, hi) of |e| (LK high at lo, low at hi) on the errors tried
    there (|e|) and LK's reading at each (True: high). Returns the new (lo, hi). Raises ValueError
    when LK is not monotonic in |e| (high above an error where it was low), or when a reading
    contradicts the bracket's ends."""
    lo, hi = bracket
    pts = sorted(zip(tried, high))
    for (e1, h1), (e2, h2) in zip(pts, pts[1:]):
        if h2 and not h1:
            raise ValueError(f"LK high at {e2 * 1e12:.1f} ps but low at {e1 * 1e12:.1f} ps: not monotonic")
    for e, h in pts:
        if (e <= lo and not h) or (e >= hi and h):
            raise ValueError(f"LK {'high' if h else 'low'} at {e * 1e12:.1f} ps, outside its bracket "
                             f"{lo * 1e12:.1f}-{hi * 1e12:.1f} ps")
        if lo < e < hi:
            if h:
                lo = max(lo, e)
            else:
                hi = min(hi, e)
    return lo, hi


def lk_next_tries(bracket, n=LK_TRIES, ends=False):
    """n errors (|e|) spread evenly inside the open bracket (lo, hi), its ends left out; with ends
    (the first round) the ends too, n + 2 in all, so that LK is seen high at lo and low at hi."""
    lo, hi = bracket
    inner = [lo + (hi - lo) * (k + 1) / (n + 1) for k in range(n)]
    return [lo] + inner + [hi] if ends else inner


def lk_errors(late, early):
    """The periods' errors (FB after REFD, s) of one deck: LK_SETTLE at zero, then each side's tries
    in turn, late (+) and early (-) alternating."""
    out = [0.0] * LK_SETTLE
    for a, b in zip(late, early):
        out += [a, -b]
    return out


# ---------------------------------------------------------------- decks

REALIGN_DECK = """
.temp {temp}
* KLU and the operating-point aids of the ring bench, where this part was (bench/ring.sp): a node
* between a bank capacitor and its open switch is held by leakage alone at ss, -40 C; 1 TOhm from
* every node and spice3 gmin stepping in 100 steps find every point
.option klu
.option rshunt=1e12 gminsteps=100
.param vc={vc:.6f} b4={b4} b3={b3} b2={b2} b1={b1} b0={b0} vr0={vr0:.4f}
.param tref=1 twon=1 twoff=2 wlev=0
* REF running (run L): rlev = 1, first rising edge at tref, period tper; WIN around every injected
* edge from twon, width wwid; edge ka shifted +40 ps, kb -40 ps, no window at kc
.param rlev=0 tper=20n wwid=500p tka=1 tkb=1 tkc=1
vdd vdd 0 {{vdd}}
vvc vctrl 0 {{vc}}
vb4 b4 0 {{b4*vdd}}
vb3 b3 0 {{b3*vdd}}
vb2 b2 0 {{b2*vdd}}
vb1 b1 0 {{b1*vdd}}
vb0 b0 0 {{b0*vdd}}
* REF: one rising edge at tref (100 ps), held high after it (rlev = 0), or a clock (rlev = 1)
* whose rising edges at tka and tkb are moved by +40 and -40 ps (vsa, vsb: a ramp added in series)
vref ref1 0 pwl(0 0 {{tref}} 0 {{tref+100p}} {{(1-rlev)*vdd}})
vrck ref2 ref1 pulse(0 {{rlev*vdd}} {{tref}} 100p 100p {{tper/2-100p}} {{tper}})
vsa ref3 ref2 pwl(0 0 {{tka}} 0 {{tka+40p}} {{-0.4*rlev*vdd}} {{tka+100p}} {{-0.4*rlev*vdd}} {{tka+140p}} 0)
vsb ref ref3 pwl(0 0 {{tkb-40p}} 0 {{tkb}} {{0.4*rlev*vdd}} {{tkb+60p}} {{0.4*rlev*vdd}} {{tkb+100p}} 0)
* WIN: high from twon to twoff (50 ps edges) when wlev = 1; with REF running, a pulse every
* period, taken away at tkc (vwc)
vwin win1 0 pwl(0 0 {{twon}} 0 {{twon+50p}} {{wlev*vdd}} {{twoff}} {{wlev*vdd}} {{twoff+50p}} 0)
vwck win2 win1 pulse(0 {{rlev*vdd}} {{twon}} 50p 50p {{wwid}} {{tper}})
vwc win win2 pwl(0 0 {{tkc}} 0 {{tkc+50p}} {{-rlev*vdd}} {{tkc+wwid+50p}} {{-rlev*vdd}} {{tkc+wwid+100p}} 0)
* the bias cell on its own supply; IB1 into rlg_core's IB through vib; its other outputs sink into
* 0.6 V, as into their consumers' diodes
vddb vddb 0 {{vdd}}
xbias 0 ib1 ib2 ib3 ib4 ib5 vclo vcmid vchi vddb 0 bias
vib ib1 ib 0
vi2 ib2 0 0.6
vi3 ib3 0 0.6
vi4 ib4 0 0.6
vi5 ib5 0 0.6
xdut ref vctrl win b4 b3 b2 b1 b0 ib 0 0 a1 a1b a2 a2b a3b a4 refd refi clkr vdd 0 rlg_core
ca1 a1 0 10f
ca1b a1b 0 10f
ca2 a2 0 10f
ca2b a2b 0 10f
ca3b a3b 0 17.7f
ca4 a4 0 10f
crefd refd 0 17.7f
crefi refi 0 10f
cclkr clkr 0 20f
* each run starts from a running ring: ring nodes as at an a1 rising edge, vr and vrr at the band's
* measured vr, the reference buffer's logic nodes as REF low holds them
.ic v(xdut.na1)=0 v(xdut.na1b)={{vr0}} v(xdut.na2)={{vr0}} v(xdut.na2b)=0 v(xdut.na3)=0 v(xdut.na3b)={{vr0}} v(xdut.na4)={{vr0/2}} v(xdut.na4b)={{vr0/2}} v(xdut.vr)={{vr0}} v(xdut.vrr)={{vr0}}
+ v(xdut.rn)={{vdd}} v(xdut.rp)=0 v(xdut.rn2)={{vdd}} v(clkr)=0

.control
set num_threads=1
setplot const
let t0 = {t0:.6e}
* names kept in the const plot across runs (destroy all drops the others)
let te = 0
let t48 = 0
let t0s = 0
let trefb = 0
let rbtj = 0
let dly = 0
* run A: no REF edge, WIN low, 50 periods (48 timed; t0 is the fit bench's own point at this band
* and VC_MID, the last 2 a margin for this fixture's loads); the deck's own parse
let tsta = 1.2e-9 + 50.5*t0
tran 20p $&tsta 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
meas tran ra_te when d=0 rise=4
meas tran ra_t40 when d=0 rise=40
meas tran ra_t48 when d=0 rise=48
let te = ra_te
let t48 = ra_t48
let t0s = (ra_t48 - ra_t40)/8
destroy all
* run B: one REF edge 1.5 periods before te, WIN low; it ends 1.5 periods after te, past the one
* crossing of ji - jib that it measures
let trefb = te - 3*t0/2
alterparam tref = $&trefb
reset
let tstb = te + 1.5*t0
tran 20p $&tstb 0 20p
let dj = v(xdut.ji) - v(xdut.jib)
meas tran rb_tj when dj=0 rise=1
let rbtj = rb_tj
let dly = rb_tj - trefb
destroy all
* run L: REF a clock of 8 settled periods through the edge that lands on a1's 48th own edge (the
* first after 2 ns), WIN around every injected edge; the measured windows ks, ka, kb, kc start
* 0.35 us in, one period apart
let tper = 8*t0s
let trefl = t48 - dly - floor((t48 - dly - 2e-9)/tper)*tper
let twonl = trefl + dly - 250e-12
let ks = ceil((0.35e-6 - trefl)/tper)
let tks = trefl + ks*tper
let tka = trefl + (ks + 1)*tper
let tkb = trefl + (ks + 2)*tper
let tkc = twonl + (ks + 3)*tper
let tkcr = trefl + (ks + 3)*tper
let tstl = tkcr + dly + 3.5*t0
alterparam rlev = 1
alterparam tper = $&tper
alterparam tref = $&trefl
alterparam twon = $&twonl
alterparam tka = $&tka
alterparam tkb = $&tkb
alterparam tkc = $&tkc
reset
tran 20p $&tstl 0 20p
let d = v(xdut.na1) - v(xdut.na1b)
let dj = v(xdut.ji) - v(xdut.jib)
let dt3 = v(a3b) - 0.5*{vdd:.6f}
let drd = v(refd) - 0.5*{vdd:.6f}
let dri = v(refi) - 0.5*{vdd:.6f}
meas tran rl_tjs when dj=0 rise=1 td=$&tks
meas tran rl_tja when dj=0 rise=1 td=$&tka
meas tran rl_tjb when dj=0 rise=1 td=$&tkb
meas tran rl_tjc when dj=0 rise=1 td=$&tkcr
let tjs = rl_tjs
let tja = rl_tja
let tjb = rl_tjb
let tjc = rl_tjc
{windows}
* the steady window's lock point: A3B before a1's own edge, REFD and REFI after the REF edge
let u1 = rl_sb - 0.6*t0
meas tran rl_a3b when dt3=0 rise=1 td=$&u1
meas tran rl_refd when drd=0 rise=1 td=$&tks
meas tran rl_refi when dri=0 rise=1 td=$&tks
let u1 = tks + tper
meas tran rl_vrr avg v(xdut.vrr) from=$&tks to=$&u1
meas tran rl_vr avg v(xdut.vr) from=$&tks to=$&u1
meas tran rl_vrrmin min v(xdut.vrr) from=$&tks to=$&u1
let u2 = tks - 15*tper
let u3 = u2 + tper
meas tran rl_vrre avg v(xdut.vrr) from=$&u2 to=$&u3
print {printed}
.endc
"""

# a1's own crossings 5 and 2 periods before each measured injected edge, and 2 after
WINDOW_MEAS = """let u1 = tj{k} - 5.5*t0
let u2 = tj{k} - 2.5*t0
let u3 = tj{k} + 1.5*t0
meas tran rl_{k}4 when d=0 rise=1 td=$&u1
meas tran rl_{k}b when d=0 rise=1 td=$&u2
meas tran rl_{k}a when d=0 rise=1 td=$&u3"""

REALIGN_PRINTED = ("te", "t48", "t0s", "trefb", "rbtj", "dly", "tper", "tks", "tjs", "tja", "tjb", "tjc",
                   "rl_s4", "rl_sb", "rl_sa", "rl_a4", "rl_ab", "rl_aa", "rl_b4", "rl_bb", "rl_ba",
                   "rl_c4", "rl_cb", "rl_ca", "rl_a3b", "rl_refd", "rl_refi", "rl_vrr", "rl_vr", "rl_vrrmin", "rl_vrre")


def realign_deck(temp, vdd, band, vr0, t0):
    """The realignment deck's body at temp: band at VC_MID, vr0 the band's vr there, t0 its period."""
    bits = {f"b{4 - i}": (band >> (4 - i)) & 1 for i in range(5)}
    windows = "\n".join(WINDOW_MEAS.format(k=k) for k in "sabc")
    return REALIGN_DECK.format(temp=temp, vdd=vdd, vc=0.5 * vdd, vr0=vr0, t0=t0, windows=windows,
                               printed=" ".join(REALIGN_PRINTED), **bits)


# lksense on the pump fixture's UP, DN and REFD (model/fit.py, PUMP_FIXTURE), LK and the slip flags loaded
LK_DECK = """xlk up dn refd lk slip_up slip_dn vdd 0 lksense
* LK into the controller's flop, the slip flags likewise (about 2 kit-cell inputs each)
clk lk 0 5f
csu slip_up 0 5f
csd slip_dn 0 5f
* the PFD's flops start reset (as in the pump's deck: the operating point can leave one set)
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.refq)=0
.control
set num_threads=1
* 1 ns steps between the edges (the sources' corners are breakpoints; 50 ps steps throughout gave the
* same brackets at tt -40, 27 and 125 C but one, a step of 0.78 ps apart, at 1.7 times the CPU)
tran 1n {stop:.5e}
{reads}
.endc
"""

LK_EDGE = 50e-12


def lk_deck(temp, vdd, errors, skew, fref=50e6, first=3e-9):
    """The lksense deck's body: one REFD edge a period from first, FB at REFD + skew + errors[k]
    (skew: REFD to UP less FB to DN, the pfd's own, so that errors[k] is about the error DN less UP
    that lksense sees); LK read (lk_k) at the REFD rising edge after each period's falling one, and
    UP's and DN's rising crossings (tu_k, td_k), from which the error is taken as measured. REFD is
    a 50 % clock, FB high for 2.5 ns a period (the divider's retimed pulse is a ring period or more)."""
    tref = 1.0 / fref
    refs = [first + k * tref for k in range(len(errors))]

    def pwl(starts, high):
        pts = ["0 0"]
        for t in starts:
            a = t - LK_EDGE / 2
            pts += [f"{a:.6e} 0", f"{a + LK_EDGE:.6e} {{vdd}}", f"{a + LK_EDGE + high:.6e} {{vdd}}",
                    f"{a + 2 * LK_EDGE + high:.6e} 0"]
        return "pwl(" + " ".join(pts) + ")"

    refd = pwl(refs + [refs[-1] + tref], tref / 2 - LK_EDGE)
    fb = pwl([r + skew + e for r, e in zip(refs, errors)], 2.5e-9)
    reads = "\n".join(f"meas tran lk_{k} find v(lk) at={r + tref - 0.2e-9:.6e}\n"
                      f"meas tran tu_{k} when v(up)={vdd / 2:.4f} rise=1 td={r - 1e-9:.6e}\n"
                      f"meas tran td_{k} when v(dn)={vdd / 2:.4f} rise=1 td={r - 1e-9:.6e}" for k, r in enumerate(refs))
    from model.fit import PUMP_FIXTURE
    return (PUMP_FIXTURE.format(temp=temp, refd=refd, fb=fb)
            + LK_DECK.format(stop=refs[-1] + tref + 0.5e-9, reads=reads))
