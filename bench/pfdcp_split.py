"""pfdcp_split: the static phase error's mismatch spread split by its sources (design review F20).

    signoff sim signoff/pukar.toml pfdcp --corner ss_hot --at temp=27 --samples 25 --out OUT
    python3 bench/pfdcp_split.py OUT [-j 4] [--point ss_hot_temp_27] [--groups src,sw,...]

Reads signoff's own run folders of the pfdcp bench (OUT/spec/pfdcp/*), the same decks, seeds and
corner, and reruns each sample with the kit's mismatch on one group of devices alone. It prints, for
each group, the mean and sigma of the signed spe_ps over the samples, and the same for all devices
(which must equal signoff's own run) and for none (the corner without mismatch).

Method. The kit draws each device's mismatch with agauss/gauss(..., (mm_ok != 1 ? 0 : 1)); a device
with mm_ok = 0 draws nothing, which would shift every later device's draw. A copy of the kit's model
folder (under OUT/split/models, not committed) draws every device's number always and multiplies
its deviation by (mm_ok == 1): so a device keeps the number it had in signoff's run, and a group's
run holds exactly that group's part of the full sample. Inside pfd and cp (and the deck's top level)
each device gets mm_ok by its group; every other subckt is a leaf cell (the kit's cells, their x4
copies) that gets a parameter mmk, which its devices pass on as mm_ok, set by its instance's group.
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

GROUPS = {
    # the pump's output sources and their dummy-branch replicas
    "src": ["cp.XMPS", "cp.XMNS", "cp.XMPD", "cp.XMND"],
    # the pump's steering switches and their dummy-branch replicas
    "sw": ["cp.XMPU", "cp.XMPUB", "cp.XMNU", "cp.XMNUB", "cp.XMPDS", "cp.XMNDS"],
    # op-amp A1 (matches the up sources to the dummy)
    "a1": ["cp.XMT1", "cp.XM11", "cp.XM12", "cp.XM13", "cp.XM14", "cp.XMT2", "cp.XM15", "cp.XM16",
           "cp.XM17", "cp.XM18"],
    # buffer A2 (holds VB at VCTRL)
    "a2": ["cp.XMT3", "cp.XM21", "cp.XM22", "cp.XM23", "cp.XM24", "cp.XMT4", "cp.XM25", "cp.XM26",
           "cp.XM27", "cp.XM28"],
    # Icp's reference: bias mirrors, A0 and MPV/MPV2/MNR
    "a0": ["cp.XMNB", "cp.XMNB2", "cp.XMPB", "cp.XMPV", "cp.XMPV2", "cp.XMNR", "cp.XMT0", "cp.XM01",
           "cp.XM02", "cp.XM03", "cp.XM04"],
    # the pump's resistors and capacitors
    "passive": ["cp.XRT", "cp.XRB", "cp.XRS", "cp.XCPG", "cp.XCC", "cp.XCVB"],
    # the PFD's up and down flops and the reset NAND
    "pfdff": ["pfd.XFU", "pfd.XFD", "pfd.XNR"],
    # the PFD's switch drivers
    "drv": ["pfd.XIU1", "pfd.XIU2", "pfd.XIU3", "pfd.XID1", "pfd.XID2"],
    # REF's path: input buffer, ref flop, its self-reset, REF's dummy load
    "refpath": ["pfd.XBR", "pfd.XFR", "pfd.XDL", "pfd.XI1", "pfd.XMDN", "pfd.XMDP"],
    # A3B's path: the retime flop's buffer and flop (bench), FB's dummy load
    "fbpath": ["top.xbt", "top.xft", "pfd.XIF"],
}
# what no group names: the pump's enable and gear devices, the bench's R1 copy
OTHER = "other"


def kit_copy(run_sp, dest):
    """Copy the kit's ngspice model folder named by run.sp's .lib lines and make every mismatch
    draw unconditional, its deviation multiplied by (mm_ok == 1)."""
    libdir = None
    for line in open(run_sp):
        m = re.match(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", line)
        if m:
            libdir = m.group(1)
    if libdir is None:
        sys.exit("pfdcp_split: no cornerMOSlv.lib line in " + run_sp)
    if os.path.isdir(dest):
        shutil.rmtree(dest)
    shutil.copytree(libdir, dest)
    cond = r"\(mm_ok != 1 \? 0 : 1\)"
    pat_a = re.compile(r"agauss\(([^,()]+),\s*([^,]+?),\s*" + cond + r"\)")
    pat_g = re.compile(r"(?<!a)gauss\(([^,()]+),\s*([^,]+?),\s*" + cond + r"\)")
    changed = 0
    for f in glob.glob(os.path.join(dest, "*mismatch*.lib")):
        s = open(f, encoding="latin-1").read()
        s2, na = pat_a.subn(lambda m: "(%s + (mm_ok == 1 ? 1 : 0)*(agauss(%s, %s, 1) - (%s)))"
                            % (m.group(1), m.group(1), m.group(2), m.group(1)), s)
        s2, ng = pat_g.subn(lambda m: "(%s + (mm_ok == 1 ? 1 : 0)*(gauss(%s, %s, 1) - (%s)))"
                            % (m.group(1), m.group(1), m.group(2), m.group(1)), s2)
        left = len(re.findall(cond, s2))
        if left:
            sys.exit("pfdcp_split: %d mismatch draws in %s not rewritten" % (left, f))
        changed += na + ng
        open(f, "w", encoding="latin-1").write(s2)
    if changed == 0:
        sys.exit("pfdcp_split: no mismatch draw found in the kit's models")
    return libdir, changed


def member(cell, inst, group):
    """1 if the device or cell instance belongs to the group with mismatch ('all', 'none' or a name)."""
    if group == "all":
        return 1
    if group == "none":
        return 0
    key = cell + "." + inst
    if group == OTHER:
        return 0 if any(key in v for v in GROUPS.values()) else 1
    return 1 if key in GROUPS[group] else 0


KIT_DEV = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b")
# the blocks whose devices the groups name; every other subckt (the kit's cells and their x4 copies)
# is a leaf cell, whose devices all follow its instance
BLOCKS = ("pfd", "cp")


def tag_line(line, cell, group, leaves):
    """A device line with its mismatch switch appended (cell: the enclosing subckt or 'top')."""
    parts = line.split()
    if not parts or not parts[0][0] in "xX":
        return line
    inst = parts[0]
    if cell in leaves:
        return line + " mm_ok={mmk}" if KIT_DEV.search(line) else line
    k = member(cell, inst, group)
    if KIT_DEV.search(line):
        return line + " mm_ok=%d" % k
    model = [w for w in parts[1:] if "=" not in w][-1]
    if model in leaves:
        return line + " mmk=%d" % k
    return line


def tag_text(text, group, leaves, top):
    """Every device line of a netlist tagged; .subckt lines of leaf cells get the parameter mmk."""
    out = []
    cell = top
    in_control = False
    for line in text.split("\n"):
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
        if low.startswith(".endc"):
            in_control = False
        m = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if m:
            cell = m.group(1)
            out.append(line + (" mmk=1" if cell in leaves else ""))
            continue
        if re.match(r"^\.ends", line, re.I):
            cell = top
            out.append(line)
            continue
        out.append(line if (in_control or cell is None) else tag_line(line, cell, group, leaves))
    return "\n".join(out)


def variant(rundir, out, libdir, kitdir, group):
    os.makedirs(out, exist_ok=True)
    log = os.path.join(out, "run.log")
    if os.path.exists(log) and os.path.getmtime(log) > os.path.getmtime(os.path.join(rundir, "run.log")):
        # a finished run of this variant, newer than signoff's own run: read again, not rerun
        figs = dict((m.group(1), float(m.group(2))) for m in
                    re.finditer(r"^(\w+) = (\S+)$", open(log).read(), re.M))
        if "spe_lin_ps" in figs:
            return figs
    cells = open(os.path.join(rundir, "cells.spice")).read()
    deck = open(os.path.join(rundir, "run.sp")).read()
    leaves = set(re.findall(r"^\.subckt\s+(\S+)", cells + "\n" + deck, re.I | re.M)) - set(BLOCKS)
    open(os.path.join(out, "cells.spice"), "w").write(tag_text(cells, group, leaves, None) + "\n")
    lines = []
    for line in deck.split("\n"):
        if line.startswith(".lib ") or line.startswith(".include " + libdir):
            line = line.replace(libdir, kitdir)
        lines.append(line)
    open(os.path.join(out, "run.sp"), "w").write(tag_text("\n".join(lines), group, leaves, "top") + "\n")
    shutil.copy(os.path.join(rundir, "..", "..", "..", "spice", ".spiceinit"), out)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    open(log, "w").write(r.stdout + r.stderr)
    figs = dict((m.group(1), float(m.group(2))) for m in
                re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M))
    if r.returncode != 0 or "spe_lin_ps" not in figs:
        raise RuntimeError("pfdcp_split: run failed in " + out)
    return figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out", help="signoff sim's --out folder of a pfdcp run with samples")
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--groups", default=",".join(["all", "none"] + list(GROUPS) + [OTHER]))
    ap.add_argument("--point", default="", help="only the runs of this point, e.g. ss_hot_temp_27")
    a = ap.parse_args()
    runs = sorted(glob.glob(os.path.join(a.out, "spec", "pfdcp", "*_sample_*")),
                  key=lambda p: int(p.rsplit("_", 1)[1]))
    if a.point:
        runs = [p for p in runs if os.path.basename(p).rsplit("_sample_", 1)[0] == a.point]
    if not runs:
        sys.exit("pfdcp_split: no sample runs under " + a.out)
    points = sorted(set(os.path.basename(p).rsplit("_sample_", 1)[0] for p in runs))
    split = os.path.abspath(os.path.join(a.out, "split" + ("_" + a.point if a.point else "")))
    libdir, n = kit_copy(os.path.join(runs[0], "run.sp"), os.path.join(split, "models"))
    kitdir = os.path.join(split, "models")
    groups = a.groups.split(",")
    # no mismatch is the same run for every sample: one
    jobs = [(p, g) for g in groups for p in (runs[:1] if g == "none" else runs)]
    with ThreadPoolExecutor(a.j) as ex:
        res = list(ex.map(lambda pg: variant(pg[0], os.path.join(split, pg[1], os.path.basename(pg[0])),
                                             libdir, kitdir, pg[1]), jobs))
    table = {}
    for (p, g), f in zip(jobs, res):
        table.setdefault((os.path.basename(p).rsplit("_sample_", 1)[0], g), []).append(
            (os.path.basename(p), f))
    print("pfdcp_split: %d mismatch draws made unconditional in the kit copy; points %s"
          % (n, ", ".join(points)))
    print("%-22s %-8s %4s %9s %9s %9s %9s" % ("point", "group", "n", "mean_ps", "sigma_ps",
                                              "m+3s_ps", "m-3s_ps"))
    for pt in points:
        for g in groups:
            rows = table[(pt, g)]
            v = np.array([f["spe_lin_ps"] for _, f in rows])
            bad = sum(1 for _, f in rows if f.get("consistent", 0) < 1)
            mu, sd = v.mean(), v.std(ddof=1) if len(v) > 1 else 0.0
            print("%-22s %-8s %4d %9.2f %9.2f %9.2f %9.2f%s" % (pt, g, len(v), mu, sd, mu + 3 * sd,
                  mu - 3 * sd, "  (%d inconsistent)" % bad if bad else ""))
    with open(os.path.join(split, "values.csv"), "w") as fh:
        fh.write("point,group,run,spe_lin_ps,consistent,icp_ua,mismatch_pct,treset_ps\n")
        for (pt, g), rows in sorted(table.items()):
            for name, f in rows:
                fh.write("%s,%s,%s,%g,%g,%g,%g,%g\n" % (pt, g, name, f["spe_lin_ps"],
                         f.get("consistent", -1), f.get("icp_ua", float("nan")),
                         f.get("mismatch_pct", float("nan")), f.get("treset_ps", float("nan"))))


if __name__ == "__main__":
    main()
