#!/usr/bin/env python3
"""PUKAR's command benches, as signoff runs them (signoff/pukar.toml).

    run.py loop [--corner NAME] [--kit NAME] [--n 7|8|9]

loop: at the corner that signoff sets ($SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR), runs the whole transistor core (ip/pukar_core.spice) as the controller starts it
(the design review, F5), in one continuous transient of at most 2.7 us (F8, F19): the ring held by RST
at the operating point, then released; the band searched on the core itself with VCTRL held at
VC_MID by PRESET through vcbuf (five probes, binary, the nearer of the pair that brackets the target); ALIGN for two
reference periods (phalign stops the ring at its end of count and restarts it from the reference);
VCTRL released from VC_MID with the pump on in its acquisition gear (GEAR: 9 x Icp, R1/3) and the
reference at a phase the bench does not choose; realignment off until the PFD error has stayed
within +-100 ps for 32 periods; then a +40 ps reference step (REF's edges 40 ps later from the next
one on) and 20 periods with realignment off; then RLG_EN on at CLKR's falling edge and GEAR low at
the rising edge half a period later, as the controller moves them (RLG_EN is its one falling-edge
output: the design review, F16); 3 periods, then the 50 recorded periods: 10 that no step disturbs,
a +40 ps step and 20 periods, a -40 ps step and 20 periods (the design review, D12). `locked` judges
the PFD error on the record's first 10 periods and the windows and the frequency on all 50
(judge_loop). It prints, as `name = number`: the search's steps, locked, locked_off,
judged_periods, the PFD error, the ring's pre-realignment error at a1 (review D1), the window's lead
on a1 in the core (F6), power; then the step agreement (model/step.py): the blocks that the model
takes, measured here, its fits from the core's own waveform, the three steps' errors and the worst,
step_error_pct (the specification's use case 3).
Exits non-zero when a simulation fails.

fit (model/fit.py): ring, pump, filter and delays at -40, 27, 125 C; the oscillator's fit; bw_off, pm_off.

spur (model/spur.py): the loop's deck from the settled point, the reference spur at CLK_ADC over 100
settled reference periods (review D12; $PUKAR_SPUR_PERIODS records fewer while designing).
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

LIMITS = ROOT / "signoff" / "pukar.limits.toml"
FREF = 50e6
N_DEFAULT = 8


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
    parser.add_argument("command", choices=["loop", "fit", "spur"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--kit", default=None)
    parser.add_argument("--n", type=int, choices=[7, 8, 9], default=int(os.environ.get("PUKAR_N", N_DEFAULT)),
                        help="the division ratio (default: $PUKAR_N, else 8; make loop N=7 sets it)")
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


def band_levels(band, vdd, prefix="vb"):
    """The band code's bits as levels of the sources (or deck fields) PREFIX4..PREFIX0."""
    return {f"{prefix}{4 - i}": bit * vdd for i, bit in enumerate(bits(band))}


class Pipe:
    """One ngspice run in pipe mode, advanced a piece at a time: the deck is loaded once, the transient
    stops at each time the bench asks for (`stop when`), sources are altered there as the controller
    would move its outputs, and the run resumes. One continuous transient: no piece is simulated twice.
    After each piece the saved vectors are written to a file, which the bench reads."""

    def __init__(self, corner, name, body, saves, t_stop, step, max_step, minutes):
        self.corner, self.name, self.saves = corner, name, saves
        self.path = corner.dir / f"{name}.sp"
        self.path.write_text(f"* PUKAR {name} at {corner.name}\n.include \"{corner.header}\"\n"
                             f".include \"{corner.netlist}\"\n{body}\n.end\n")
        self.log_path = corner.dir / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.scanned = 0   # bytes of the log already scanned for errors
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=corner.dir, stdin=subprocess.PIPE, stdout=self.log,
                                     stderr=subprocess.STDOUT, text=True)
        self.deadline = time.monotonic() + minutes * 60
        self.minutes = minutes
        self.tran = f"tran {step} {t_stop} 0 {max_step}"
        self.pieces = 0
        self.started = False
        self.now = 0.0
        self.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"source {self.path.name}",
                  "option numdgt=12", "save " + " ".join(saves))

    def send(self, *lines):
        try:
            self.proc.stdin.write("\n".join(lines) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice ended early; see {self.log_path}") from None

    def alter(self, **values):
        """Set DC sources (by instance name) to new values before the next piece."""
        self.send(*[f"alter {source} dc={value:.6g}" for source, value in values.items()])

    def run_to(self, t, read=None):
        """Advance the transient to time t; return the waveforms from 0 to t: all the saved vectors, or
        only those in `read` (a piece that reads two vectors writes and parses no others: each piece's
        file holds the whole run from 0, so its size grows with the run)."""
        self.pieces += 1
        out = f"{self.name}_{self.pieces}.txt"
        self.send("delete all", f"stop when time > {t:.6e}", "resume" if self.started else self.tran,
                  f"wrdata {out}.part " + " ".join(read or self.saves), f"shell mv {out}.part {out}")
        self.started = True
        done = self.corner.dir / out
        while not done.exists():
            self.check()
            if self.proc.poll() is not None:
                raise BenchError(f"{self.name}: ngspice ended before {t * 1e9:.1f} ns; see {self.log_path}")
            if time.monotonic() > self.deadline:
                self.close()
                raise BenchError(f"{self.name}: ngspice ran over {self.minutes} minutes (at {t * 1e9:.1f} ns)")
            time.sleep(0.5)
        self.check()
        wave = read_wrdata(done)
        done.replace(self.corner.dir / f"{self.name}.txt")   # the newest piece's file is kept, the others not
        self.now = wave["time"][-1]
        return wave

    def check(self):
        """Raise on any error line that ngspice has written since the last check (whole lines only)."""
        self.log.flush()
        with open(self.log_path, "rb") as log:
            log.seek(self.scanned)
            text = log.read()
        whole = text.rfind(b"\n") + 1
        self.scanned += whole
        bad = [line for line in text[:whole].decode(errors="replace").split("\n") if ERROR.search(line)]
        if bad:
            self.close()
            raise BenchError(f"{self.name}: ngspice failed ({bad[0].strip()}); see {self.log_path}")

    def close(self):
        if self.proc.poll() is None:
            try:
                self.send("quit")
                self.proc.stdin.close()
                self.proc.wait(timeout=30)
            except (BenchError, subprocess.TimeoutExpired, OSError):
                self.proc.kill()
        self.log.close()


# ---------------------------------------------------------------- the transistor loop

# The whole core at the corner, started as the controller starts it (the design review, F5): the
# operating point is taken with the ring held by RST and VCTRL tied to VC_MID by PRESET through vcbuf;
# the controller's outputs are DC sources that the bench alters between pieces of one transient.
LOOP_DECK = """
.include "{root}/ip/pukar_core.spice"
vdd vdd 0 {vdd}
* the reference runs from the start, at a phase that nothing in the bench chooses from the ring
vref ref 0 pulse(0 {vdd} {t_ref0} 100p 100p {t_half} {tref})
vnsel1 nsel1 0 {nsel1}
vnsel0 nsel0 0 {nsel0}
vb4 b4 0 {b4}
vb3 b3 0 {b3}
vb2 b2 0 {b2}
vb1 b1 0 {b1}
vb0 b0 0 {b0}
vrlg rlg_en 0 0
vpre preset 0 {vdd}
vcpen cpen 0 0
vgear gear 0 0
vpd pd 0 0
vrst rst 0 {vdd}
valign align 0 0
vgate gate 0 0
voen oen 0 {vdd}
* the ADC's sampling input
cadc clk_adc 0 0.5p
* clk_ref (CLKR) into the controller: its clock input, 20 fF until the controller's flow is built; the
* bench's controller sources move on its rising edges
cclkr clkr 0 20f
xcore ref nsel1 nsel0 b4 b3 b2 b1 b0 rlg_en preset cpen gear pd rst align gate oen clk_adc clkr lk slip_up slip_dn vc_hi vc_lo
+ c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 pukar_core
* 10 GOhm from every node to ground: the lean flip-flops' dynamic nodes float at DC, and without it the
* operating point of the whole core fails gmin and source stepping (docs/notes/loop-operating-point.md);
* 0.1 nA a volt is far below every device's leakage and moves VCTRL by under 0.1 ps a period
.option rshunt=1e10
"""

# The divider's state at the operating point (docs/notes/loop-op-ss-hot.md). Its C2MOS flops are
# dynamic, and while RST holds the ring its clock a3b stands high (a1 low, a2 high, a3 low). At 125 C
# the held nodes' leakage outweighs the shunt, and each 2/3 cell's slave leaks toward its own inverse
# (the cell toggles), so the stopped divider's DC state is mid-rail (Q1..Q3 0.96-1.10 V, QN 0.51-0.57 V
# at ss_hot); in the whole core ngspice's gmin and source stepping then fail. The divider alone at the
# same corner, clock and NSEL finds that state (its ports are gates at DC), and the loop deck's op holds
# the divider's own nodes there (.ic: the transient's operating point only), so the op is the one the
# whole core has, found in seconds; nothing is held once the transient starts. The retime flop (the
# kit's buffer and static flop, DIVRT) is left free: like the other static flops its state at power-up
# is the op's, and held at the divider alone's state it fought the pfd (sf: source stepping, 71 CPU-s).
DIVIDER_REST = """
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vnsel1 nsel1 0 {nsel1}
vnsel0 nsel0 0 {nsel0}
xdiv clk nsel1 nsel0 eoc divrt vdd 0 divider
.option rshunt=1e10
.control
set num_threads=1
set numdgt=12
op
print all
.endc
"""


def divider_rest(corner, vdd, nsel1, nsel0):
    """The `.ic` line of the divider's nodes (as xcore's) at its DC state with the clock held high."""
    log = corner.deck("divider_rest", DIVIDER_REST.format(vdd=vdd, nsel1=nsel1, nsel0=nsel0), minutes=5)
    nodes = [(name, value) for name, value in re.findall(r"^(xdiv\.[\w.]+|eoc) = (\S+)$", log, re.M)
             if not name.startswith(("xdiv.xbr.", "xdiv.xfr.", "xdiv.ckr"))]
    if len(nodes) < 20:
        raise BenchError(f"divider_rest: {len(nodes)} divider nodes read; see {corner.dir / 'divider_rest.log'}")
    return card(".ic", [f"v(xcore.{name})={value}" for name, value in nodes])


def card(keyword, pairs):
    """A SPICE card (.ic, .nodeset) of node=value pairs, six to a line."""
    return f"{keyword} " + "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)) + "\n"

# The whole core's transient operating point, with the divider's nodes held (.ic above), is found by
# gmin or source stepping from ngspice's own first guess. At sf on the bank of issue 32 that failed
# (gmin and source stepping, then "timestep too small"; docs/notes/loop-op-sf.md), while the same
# core's plain operating point (.ic has no hold there) converged at once. So the deck's operating point
# is tried first as the bench runs it; only if it fails, the plain operating point's node voltages are
# given as .nodeset (a first guess, released within the operating point's own iterations) beside the
# held divider, and the bench's transient starts from there. Where the first try converges the deck is
# not changed. NAME_op_nodeset_nodes (loop_op_nodeset_nodes) prints how many nodes the guess gave (0: none needed).
OP_TRY = """
.control
set num_threads=1
tran 10p 10p 0 10p
.endc
"""
OP_FREE = """
.control
set num_threads=1
set numdgt=12
op
print all
.endc
"""


def op_start(corner, name, body, minutes=10):
    """BODY as the bench will run it, with a .nodeset from the core's plain operating point added only
    where the transient's operating point fails without it (see above)."""
    try:
        corner.deck(f"{name}_op", body + OP_TRY, minutes=minutes)
        print(f"{name}_op_nodeset_nodes = 0")
        return body
    except BenchError:
        print(f"{name}: the transient's operating point failed as the deck stands ({corner.dir / (name + '_op.log')});"
              " the plain operating point's node voltages are tried as its first guess")
    log = corner.deck(f"{name}_op_free", body + OP_FREE, minutes=minutes)
    held = set(re.findall(r"v\(([\w.]+)\)=", body))
    pairs = [f"v({node})={value}" for node, value in re.findall(r"^([\w.]+) = (\S+)$", log, re.M)
             if node not in held]
    if len(pairs) < 100:
        raise BenchError(f"{name}_op_free: {len(pairs)} node voltages read; see {corner.dir / (name + '_op_free.log')}")
    guess = card(".nodeset", pairs)
    corner.deck(f"{name}_op_guess", body + guess + OP_TRY, minutes=minutes)
    print(f"{name}_op_nodeset_nodes = {len(pairs)}")
    return body + guess


LOOP_SAVES = ["v(xcore.vctrl)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.win)", "v(xcore.a1)", "v(xcore.refi)",
              "v(xcore.refd)", "v(clkr)", "i(vdd)", "v(lk)", "v(rlg_en)", "v(gear)", "v(xcore.xrlg.na1)", "v(xcore.xrlg.vr)"]
# the loop bench's own saves beside them: the filter's C1 node, the state that the behavioural model
# starts from (model/step.py)
LOOP_STATE = ["v(xcore.xlpf.vc1)"]

# The bench's schedule, in one transient of at most T_BUDGET (the design review, F8 and F19: the whole
# core costs about 12-31 CPU-minutes a simulated microsecond; the architecture's Simulation gives the
# loop deck 2.7 us). After the acquisition the loop needs STEP_PERIODS + 2 periods for the step with
# realignment off and RLG_EN, then SETTLE_ON + JUDGED + 1: 76 periods, 1.52 us, so lock with
# realignment off must come by 1.18 us (1.07 us at tt, the latest of the five corners in the CI run
# of 583e4f4).
T_BUDGET = 2.7e-6       # whole-core transient, in all
T_RST = 5e-9            # RST released (the bias has settled at the operating point)
PROBE_SETTLE = 6e-9     # after a band change, before timing the ring
PROBE_GATE = 16e-9      # the ring timed over this gate (about 6 periods)
LOCK_PERIODS = 32       # realignment off until this many periods within LOCK_BOUND (controller: LK for 32)
LOCK_BOUND = 100e-12
JUDGED = 50             # periods recorded with realignment on, after SETTLE_ON periods
SETTLE_ON = 3
CHECK = 100e-9          # lock looked for every CHECK of simulated time, or sooner (acquisition, below)
T_REF0 = 7.35e-9        # the reference's first rising edge (50 %): a phase the bench does not derive from the ring
T_CLK_Q = 0.3e-9        # the controller's outputs move this long after their clock edge (CLKR rising; RLG_EN: falling)
ALIGN_PERIODS = 2       # the controller's ALIGN (rtl/ctrl_seq.sv, ALIGN_LEN)
# The reference steps (the design review, D12; the specification's use case 3): STEP later from one
# period on, once after lock with realignment off, then +STEP and -STEP inside the record, each
# followed by STEP_PERIODS periods; the record's first BASE_ON periods are the ones no step disturbs.
STEP = 40e-12
STEP_PERIODS = 20
BASE_ON = JUDGED - 2 * STEP_PERIODS     # 10 periods of the record before its first step
BASE = 5                # periods before a step whose mean PFD error is its baseline
PIPE_MINUTES = 105      # the loop's own time-out, inside the bench's 110 and CI's own 120 minutes (the design
                        # review, F19): over twice its longest run here (38.9 wall minutes, ff_cold, CI run
                        # of 7de5642); a hung run then ends with the bench's own verdict, not CI's


def search_band(pipe, f_target, vdd, t0):
    """The controller's band search, on the core itself (PRESET holds VCTRL at VC_MID through vcbuf, pump
    off): a 5-step successive approximation from the bank's middle, code 0 the fastest, as
    rtl/ctrl_bsearch.sv does it: it ends at the highest code c that runs at or above f_target, and the
    final band is the nearer to f_target of c and c + 1 (the lowest code measured below f_target), the two
    measured bands that bracket it. Each step times A1 over PROBE_GATE and gives the count that fcnt
    would give over 32 reference periods (A1 / 2). Returns (band, time, steps)."""
    steps, t, code = [], t0, 16
    for size in (8, 4, 2, 1, 0):
        pipe.alter(**band_levels(code, vdd))
        wave = pipe.run_to(t + PROBE_SETTLE + PROBE_GATE, read=["v(xcore.a1)"])
        a1 = crossings(wave["time"], wave["v(xcore.a1)"], vdd / 2)
        a1 = a1[a1 >= t + PROBE_SETTLE]
        if a1.size < 3:
            raise BenchError(f"band search: {a1.size} A1 edges in band {code}; the ring does not run in the core")
        f = (a1.size - 1) / (a1[-1] - a1[0])
        steps.append((code, f))
        t = pipe.now
        if size:
            code += size if f > f_target else -size
    above = [(c, f) for c, f in steps if f >= f_target]
    below = [(c, f) for c, f in steps if f < f_target]
    if not above or not below:
        raise BenchError(f"band search: no measured band {'at or above' if not above else 'below'} {f_target / 1e6:.1f} MHz "
                         f"(the controller flags a bank end)")
    c_hi, f_hi = max(above)      # the slowest band at or above the target
    c_lo, f_lo = min(below)      # the fastest band below it
    band = c_hi if abs(f_hi - f_target) <= abs(f_lo - f_target) else c_lo
    if band != steps[-1][0]:
        pipe.alter(**band_levels(band, vdd))
    return band, t, steps


# The reference of the loop bench's deck: three copies of LOOP_DECK's pulse train, 0, STEP and 2 STEP
# late, of which a B source passes the one that the selectors vs0..vs2 (0 or 1) choose. The bench
# moves the selectors only a quarter of a period before a rising edge, where all three copies are low,
# so REF never glitches: its edges are STEP later from the next one on.
def stepped_reference(body):
    """The deck body with LOOP_DECK's reference line replaced by the three copies and the selector."""
    line = re.search(r"^vref ref 0 pulse\(0 (\S+) (\S+) (.*)\)$", body, re.M)
    if not line:
        raise BenchError("the loop deck has no reference line of LOOP_DECK's form")
    high, delay, rest = line.group(1), float(line.group(2)), line.group(3)
    lines = [f"vref{k} ref{k} 0 pulse(0 {high} {delay + k * STEP:.6e} {rest})" for k in range(3)]
    lines += [f"vs{k} s{k} 0 {int(k == 0)}" for k in range(3)]
    lines += ["bref ref 0 v = v(ref0)*v(s0) + v(ref1)*v(s1) + v(ref2)*v(s2)"]
    return body[:line.start()] + "\n".join(lines) + body[line.end():]


def ref_edge(j, copy=0, tref=1 / FREF):
    """REF's j-th rising edge (50 %) in the copy that is copy x STEP late."""
    return T_REF0 + j * tref + copy * STEP


def next_edge(t, copy=0, tref=1 / FREF):
    """The index of REF's first rising edge after t whose selector moment (a quarter period before it)
    is not before t."""
    return int(np.ceil((t - T_REF0 - copy * STEP + tref / 4) / tref))


def loop(corner, n=N_DEFAULT):
    vdd, tref, f_target = corner.vdd, 1 / FREF, n * FREF
    nsel = n - 7
    nsel1, nsel0 = ((nsel >> 1) & 1) * vdd, (nsel & 1) * vdd
    body = LOOP_DECK.format(root=ROOT, vdd=vdd, t_ref0=f"{T_REF0 - 50e-12:.4e}", t_half=f"{tref / 2 - 100e-12:.4e}", tref=f"{tref:.4e}",
                            nsel1=nsel1, nsel0=nsel0, **band_levels(16, vdd, prefix="b"))
    body = stepped_reference(body)
    body += divider_rest(corner, vdd, nsel1, nsel0)
    # the design review's F11 run: more load on clk_ref ($PUKAR_CLKR_EXTRA_FF, in fF) must not move a1's
    # pre-window error (CLKR's own inverter hangs on the reference buffer's first node, off REFD's path)
    extra = float(os.environ.get("PUKAR_CLKR_EXTRA_FF") or 0)
    if extra:
        body += f"cclkrx clkr 0 {extra:g}f\n"
        print(f"clkr_extra_ff = {extra:g}")
    body = op_start(corner, "loop", body)
    pipe = Pipe(corner, "loop", body, LOOP_SAVES + LOOP_STATE, T_BUDGET, "10p", "50p", minutes=PIPE_MINUTES)
    sched = {"n": n, "vdd": vdd}
    try:
        # 1. start-up: RST released once the bias has settled
        pipe.run_to(T_RST, read=["v(rlg_en)"])
        pipe.alter(vrst=0)
        # 2. band search on the core, PRESET holding VCTRL at VC_MID, pump off
        band, t, steps = search_band(pipe, f_target, vdd, T_RST + 10e-9)
        for k, (code, f) in enumerate(steps, 1):
            print(f"search{k}_band = {code}")
            print(f"search{k}_f_mhz = {f / 1e6:.3f}")
            print(f"search{k}_count = {f / 2 * 32 * tref:.1f}")
        print(f"band = {band}")
        sched["band"] = band
        # 3. acquisition: the controller raises ALIGN for two reference periods (phalign stops the ring
        #    at its first end of count and restarts it from the next reference edge), then releases
        #    PRESET at VC_MID and turns the pump on with GEAR high; realignment stays off. Its clock is
        #    CLKR (clk_ref) and its outputs move T_CLK_Q after that clock's rising edge, but RLG_EN, which
        #    moves T_CLK_Q after the falling edge (rtl/pukar_ctrl.sv: 10 ns from every window, review F16).
        wave = pipe.run_to(t + PROBE_SETTLE, read=["v(clkr)"])
        clkr = crossings(wave["time"], wave["v(clkr)"], vdd / 2)
        if clkr.size < 2:
            raise BenchError(f"acquisition: {clkr.size} CLKR edges by {pipe.now * 1e9:.0f} ns; the reference buffer does not run")
        k = clkr[-1] + tref
        pipe.run_to(k + T_CLK_Q, read=["v(rlg_en)"])
        t_align = pipe.now
        pipe.alter(valign=vdd)
        pipe.run_to(k + ALIGN_PERIODS * tref + T_CLK_Q, read=["v(rlg_en)"])
        t_rel = pipe.now
        pipe.alter(valign=0, vpre=0, vcpen=vdd, vgear=vdd)
        #    Lock with realignment off: LOCK_PERIODS periods within LOCK_BOUND. The bench looks every
        #    CHECK, or, while a run of periods within the bound goes on, just after the edge that would
        #    complete it (a quarter of a period on).
        t_lock, t_on = None, None
        t_last = T_BUDGET - (STEP_PERIODS + SETTLE_ON + JUDGED + 3) * tref
        t_next = pipe.now + CHECK
        while t_lock is None and pipe.now < t_last:
            wave = pipe.run_to(min(t_next, t_last), read=["v(xcore.up)", "v(xcore.dn)"])
            times, errors = pfd_errors(wave, vdd)
            runs = lock_runs(times, errors, t_rel)
            t_lock = lock_edge(runs)
            t_next = pipe.now + CHECK
            if t_lock is None and runs and runs[-1][1]:
                t_edge, run = runs[-1]
                t_next = min(t_next, t_edge + (LOCK_PERIODS - run + 0.25) * tref)
        if t_lock is not None:
            # 4. the step with realignment off: REF's edges STEP later from the next edge whose selector
            #    moment is still ahead, then STEP_PERIODS periods
            j = next_edge(pipe.now)
            pipe.run_to(ref_edge(j) - tref / 4, read=["v(rlg_en)"])
            pipe.alter(vs0=0, vs1=1)
            sched["t_step_off"] = ref_edge(j, 1)
            wave = pipe.run_to(ref_edge(j + STEP_PERIODS - 1, 1) + tref / 4, read=["v(clkr)"])
            # 5. realignment on as the controller moves it: RLG_EN T_CLK_Q after CLKR's next falling
            #    edge, GEAR low T_CLK_Q after the rising edge that follows (the first window RLG_EN lets
            #    open is that rising edge's, after GEAR has fallen)
            falls = crossings(wave["time"], wave["v(clkr)"], vdd / 2, rising=False)
            rises = crossings(wave["time"], wave["v(clkr)"], vdd / 2)
            if not falls.size or not rises.size or pipe.now - falls[-1] > tref or pipe.now - rises[-1] > tref:
                raise BenchError(f"step: CLKR has no edges in the period before {pipe.now * 1e9:.1f} ns")
            t_fall = falls[-1] + np.ceil((pipe.now - falls[-1]) / tref) * tref
            pipe.run_to(t_fall + T_CLK_Q, read=["v(rlg_en)"])
            t_on = pipe.now
            pipe.alter(vrlg=vdd)
            t_gear = rises[-1] + np.ceil((t_on - rises[-1]) / tref) * tref + T_CLK_Q
            pipe.run_to(t_gear, read=["v(rlg_en)"])
            pipe.alter(vgear=0)
            # 6. SETTLE_ON periods, then the record of JUDGED periods: BASE_ON periods that no step
            #    disturbs, +STEP and STEP_PERIODS periods, -STEP and STEP_PERIODS periods
            t_stop = t_on + (JUDGED + SETTLE_ON + 1) * tref
            if t_stop > T_BUDGET:
                raise BenchError(f"the record would end at {t_stop * 1e6:.3f} us, past the deck's {T_BUDGET * 1e6:.2f} us")
            j0 = int(np.ceil((t_stop - JUDGED * tref - T_REF0 - STEP) / tref))   # the record's first REF edge
            sched.update(t_gear=t_gear, t_record=t_stop - JUDGED * tref, j0=j0)
            for k, (copy, after) in enumerate(((2, BASE_ON), (1, BASE_ON + STEP_PERIODS))):
                pipe.run_to(ref_edge(j0 + after, 3 - copy) - tref / 4, read=["v(rlg_en)"])
                sched["t_sw_on_up" if k == 0 else "t_sw_on_dn"] = pipe.now
                pipe.alter(**{f"vs{3 - copy}": 0, f"vs{copy}": 1})
                sched["t_step_on_up" if k == 0 else "t_step_on_dn"] = ref_edge(j0 + after, copy)
            wave = pipe.run_to(t_stop)
        else:
            # no lock with realignment off: one more period read whole, so that the figures show it
            wave = pipe.run_to(pipe.now + tref)
    finally:
        pipe.close()
    t_stop = wave["time"][-1]
    sched.update(t_align=t_align, t_rel=t_rel, t_lock=t_lock, t_on=t_on, t_stop=t_stop)
    (corner.dir / "loop_schedule.json").write_text(json.dumps(sched, indent=1) + "\n")
    print(f"n = {n}")
    print(f"ngspice_cpu_min = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
    print(f"t_release_us = {t_rel * 1e6:.4f}")
    times, errors = pfd_errors(wave, vdd)
    first = errors[times > t_rel + tref / 2]   # the first comparison whose feedback edge follows the restart
    print(f"first_err_ps = {first[0] * 1e12 if first.size else float('nan'):.1f}")
    # the ring's stop while ALIGN was high (phalign): the longest gap between A1 rising edges
    a1 = crossings(wave["time"], wave["v(xcore.a1)"], vdd / 2)
    a1 = a1[(a1 >= t_align) & (a1 <= t_rel + tref)]
    print(f"align_stop_ns = {np.max(np.diff(a1)) * 1e9 if a1.size > 1 else float('nan'):.2f}")
    print(f"t_lock_off_us = {(t_lock if t_lock is not None else float('nan')) * 1e6:.4f}")
    for name, key in (("t_step_off_us", "t_step_off"), ("t_rlg_on_us", "t_on"), ("t_step_on_up_us", "t_step_on_up"),
                      ("t_step_on_dn_us", "t_step_on_dn")):
        print(f"{name} = {(sched.get(key) if sched.get(key) is not None else float('nan')) * 1e6:.4f}")
    print(f"sim_us = {t_stop * 1e6:.4f}")
    disturbed = [(sched["t_sw_on_up"], t_stop)] if "t_sw_on_up" in sched else []
    figures, pfd = judge_loop(wave, vdd, n, t_rel, t_on, t_stop, disturbed=disturbed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot_lock(wave, pfd, t_rel, t_on, corner.dir / "lock.png", f"PUKAR transistor loop, {corner.name}, N = {n}, band {band}")
    if t_on is None:
        raise BenchError("no lock with realignment off: no steps, no step agreement")
    from model.step import agreement
    agreement(corner, sys.modules[__name__], wave, sched)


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


def pfd_errors(wave, vdd):
    """PFD error in each reference period: DN rising (feedback) minus UP rising (reference), paired
    within half a reference period; returns (times of the UP edges, errors)."""
    t, half, tref = wave["time"], vdd / 2, 1 / FREF
    up = crossings(t, wave["v(xcore.up)"], half)
    dn = crossings(t, wave["v(xcore.dn)"], half)
    errors, times = [], []
    for tu in up:
        near = dn[np.abs(dn - tu) < tref / 2]
        if near.size:
            errors.append(near[np.argmin(np.abs(near - tu))] - tu)
            times.append(tu)
    return np.array(times), np.array(errors)


def lock_runs(times, errors, t_from, bound=LOCK_BOUND):
    """For each reference period after t_from: (its UP edge, the length of the run of consecutive
    periods within +-bound that ends with it; 0 when it is out). A period with no paired DN edge (a
    missing feedback edge, or an error beyond half a period) breaks the run."""
    tref = 1 / FREF
    run, last, out = 0, None, []
    for tk, ek in zip(times, errors):
        if tk < t_from:
            continue
        if abs(ek) <= bound:
            run = run + 1 if run and abs(tk - last - tref) < tref / 4 else 1
        else:
            run = 0
        last = tk
        out.append((tk, run))
    return out


def lock_edge(runs, periods=LOCK_PERIODS):
    """The edge (of lock_runs' list) that completes the first run of `periods` periods, or None."""
    return next((tk for tk, run in runs if run >= periods), None)


def first_lock(times, errors, t_from, periods=LOCK_PERIODS, bound=LOCK_BOUND):
    """The time of the edge that completes the first run of `periods` consecutive reference periods
    (after t_from) whose PFD error is within +-bound, or None."""
    return lock_edge(lock_runs(times, errors, t_from, bound), periods)


def within(times, intervals):
    """Which of times lie in any of the intervals [a, b)."""
    times = np.asarray(times, dtype=float)
    inside = np.zeros(times.shape, dtype=bool)
    for a, b in intervals:
        inside |= (times >= a) & (times < b)
    return inside


def a1_pulls(wave, vdd, n, start, stop=np.inf):
    """At each window from start (REFI's rising edges): the ring's own a1 edge, extrapolated from the
    four periods before the window, against the injected edge (pre, the design review's D1), and the
    window's move of that edge (shift: own less the edge that came; positive, the edge came earlier).
    Returns (REFI edges, pre, shift), in seconds."""
    t, half = wave["time"], vdd / 2
    a1 = crossings(t, wave["v(xcore.a1)"], half)
    refi = crossings(t, wave["v(xcore.refi)"], half)
    period = 1 / (n * FREF)
    out = []
    for r in refi[(refi >= start) & (refi < stop)]:
        before = a1[(a1 < r - period / 2) & (a1 > r - 6 * period)]
        after = a1[np.abs(a1 - r) < period / 2]
        if before.size >= 4 and after.size:
            slope = np.polyfit(np.arange(before.size), before, 1)
            own = np.polyval(slope, before.size)
            out.append((r, own - r, own - after[0]))
    out = np.array(out).reshape(-1, 3)
    return out[:, 0], out[:, 1], out[:, 2]


def judge_loop(wave, vdd, n, t_rel, t_on, t_stop, periods=JUDGED, off_first=True, disturbed=()):
    """The lock figures (the design review, F5). `locked` is 1 only when the loop first held lock with
    realignment off (LOCK_PERIODS periods within LOCK_BOUND after the pump was released at t_rel, before
    RLG_EN rose at t_on), and then, over the last `periods` reference periods (the record), every period
    has exactly one window, the ring runs at n x fref within 0.1 %, and every period that no reference
    step disturbs has a PFD error within +-100 ps. `disturbed` lists the intervals [a, b) of the record
    whose periods a step disturbs (the loop bench: from the first step inside the record to its end, so
    its first BASE_ON periods are judged; judged_periods says how many were); the windows and the
    frequency are judged over the whole record, the power and the pull at a1 over the judged periods.
    off_first=False drops the first condition (the spur bench, which starts with realignment on from
    the realigned loop's settled point; model/spur.py says why); locked_off is printed either way."""
    t, half, tref = wave["time"], vdd / 2, 1 / FREF
    times, errors = pfd_errors(wave, vdd)
    refd = crossings(t, wave["v(xcore.refd)"], half)
    win = crossings(t, wave["v(xcore.win)"], half)
    win_fall = crossings(t, wave["v(xcore.win)"], half, rising=False)
    a1 = crossings(t, wave["v(xcore.a1)"], half)
    start = t_stop - periods * tref
    t_lock = first_lock(times, errors, t_rel) if t_on is not None else None
    locked_off = t_lock is not None and t_lock <= t_on
    judged = t_on is not None and start >= t_on
    in_record = times >= start
    quiet = in_record & ~within(times, disturbed)
    last = errors[quiet] if judged else np.array([])
    stepped = errors[in_record & ~quiet] if judged else np.array([])
    gone = sum(max(0.0, min(b, t_stop) - max(a, start)) for a, b in disturbed)
    expected = periods - int(round(gone / tref))
    frames = [r for r in refd if start <= r < t_stop - tref] if judged else []
    windows = [np.count_nonzero((win >= r) & (win < r + tref)) for r in frames]
    edges = a1[a1 >= start]
    f_mean = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 2 else 0.0
    f_target = n * FREF
    locked = ((locked_off or not off_first) and judged and last.size >= expected - 1 and np.all(np.abs(last) <= LOCK_BOUND)
              and len(windows) >= periods - 1 and all(w == 1 for w in windows) and abs(f_mean / f_target - 1) <= 1e-3)
    # the locked loop's power (the specification's power row) over the judged periods: not measured
    # where the loop did not lock
    quiet_t = (t >= start) & ~within(t, disturbed)
    power = -np.mean(wave["i(vdd)"][quiet_t]) * vdd if locked else float("nan")
    # the ring's own a1 edge against the injected edge (the design review, D1) over the judged periods;
    # the window's lead on the realigned node a1 itself (vr/2 crossing) and its close after it, as they
    # are in the core (F6), over the record
    lead, close = [], []
    if judged:
        at, pre, shift = a1_pulls(wave, vdd, n, start)
        keep = ~within(at, disturbed)
        pre, shift = pre[keep], shift[keep]
    else:
        pre, shift = np.array([]), np.array([])
    node = crossings(t, wave["v(xcore.xrlg.na1)"] - wave["v(xcore.xrlg.vr)"] / 2, 0.0)
    for w in win[win >= start] if judged else []:
        nxt = node[node > w]
        if nxt.size:
            lead.append(nxt[0] - w)
            fall = win_fall[win_fall > w]
            if fall.size:
                close.append(fall[0] - nxt[0])
    nan = float("nan")
    figures = {
        "locked": int(bool(locked)),
        "locked_off": int(bool(locked_off)),
        "judged_periods": int(last.size),
        "f_mean_mhz": f_mean / 1e6,
        "pfd_err_mean_ps": float(np.mean(last)) * 1e12 if last.size else nan,
        "pfd_err_max_ps": float(np.max(np.abs(last))) * 1e12 if last.size else nan,
        "win_per_period_min": min(windows) if windows else 0,
        "win_per_period_max": max(windows) if windows else 0,
        "a1_pre_err_ps": float(np.mean(pre)) * 1e12 if pre.size else nan,
        "a1_shift_ps": float(np.mean(shift)) * 1e12 if shift.size else nan,
        "win_lead_core_ps": float(np.min(lead)) * 1e12 if lead else nan,
        "win_close_core_ps": float(np.max(close)) * 1e12 if close else nan,
        "power_mw": power * 1e3,
    }
    if disturbed:
        figures["pfd_err_max_steps_ps"] = float(np.max(np.abs(stepped))) * 1e12 if stepped.size else nan
    return figures, (times, errors)


def plot_lock(wave, pfd, t_rel, t_on, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = wave["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(t, wave["v(xcore.vctrl)"], lw=0.8)
    axes[0].set_ylabel("VCTRL (V)")
    axes[1].plot(pfd[0] * 1e6, pfd[1] * 1e9, ".", ms=2)
    axes[1].set_ylabel("PFD error (ns)")
    axes[1].set_yscale("symlog", linthresh=0.1)
    axes[1].axhspan(-0.1, 0.1, color="green", alpha=0.15, lw=0)
    axes[2].plot(t, wave["v(xcore.win)"], lw=0.4, label="WIN")
    axes[2].plot(t, wave["v(rlg_en)"], lw=0.8, label="RLG_EN")
    axes[2].plot(t, wave["v(gear)"], lw=0.8, label="GEAR")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left", fontsize=7)
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(t_rel * 1e6, color="grey", ls=":", lw=0.6)
        if t_on is not None:
            axis.axvline(t_on * 1e6, color="grey", ls="--", lw=0.6)
        axis.grid(alpha=0.3)
    axes[0].set_title(title)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    try:
        corner = Corner(args.corner)
        if args.command == "fit":
            from model.fit import fit
            fit(corner, BenchError)
        elif args.command == "spur":
            from model.spur import RECORD, spur
            spur(corner, args.n, sys.modules[__name__], int(os.environ.get("PUKAR_SPUR_PERIODS", RECORD)))
        else:
            loop(corner, args.n)
    except BenchError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
