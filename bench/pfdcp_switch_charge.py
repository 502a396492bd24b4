"""pfdcp_switch_charge: where the pump's charge of a zero-offset period goes, by switch (design review F13).

    signoff sim signoff/pukar.toml pfdcp --corner tt --at vcf=0.5,0.7 --samples 2 --out OUT
    python3 bench/pfdcp_switch_charge.py OUT [--cp ip/cp.spice] [--vcf 0.3,0.5,0.7] [-j 2]

Takes one of signoff's run folders of the pfdcp bench at tt (OUT/spec/pfdcp/tt_vcf_0.7_sample_1:
its deck and cells) and reruns it with the kit's typical models without mismatch, the pump's
netlist from --cp (any revision: `git show REV:ip/cp.spice > FILE`), at each VCTRL fraction, twice:
as it is, and with the sources' gates tied off (MPS's to VDD, MNS's to VSS), so that only the
switches' own edge charge moves. 0 V sources in series with the output switches MPU, MNU and the
off-path switches MPUB, MNUB give the charge each passes in the measured zero-offset period
(60-80 ns), in fC, positive into VCTRL or VB. It prints those, spe_lin_ps, icp_ua, and P's, N's and
VB's range during the period's pulse (63-66 ns; VB to 70 ns). Its run folders (OUT/switch_charge)
are not committed.
"""
import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
MEAS = """meas tran xqpu integ i(v.xcp.vpu) from=60n to=80n
meas tran xqnu integ i(v.xcp.vnu) from=60n to=80n
meas tran xqpb integ i(v.xcp.vpb) from=60n to=80n
meas tran xqnb integ i(v.xcp.vnb) from=60n to=80n
meas tran xvpmax max v(xcp.p) from=63n to=66n
meas tran xvpmin min v(xcp.p) from=63n to=66n
meas tran xvnmax max v(xcp.n) from=63n to=66n
meas tran xvnmin min v(xcp.n) from=63n to=66n
meas tran xvbmax max v(xcp.vb) from=63n to=70n
meas tran xvbmin min v(xcp.vb) from=63n to=70n
"""
PROBES = {  # each switch's channel end at the output or off path, moved behind a 0 V source
    "XMPU ": ("VCTRL", "VPU"), "XMNU ": ("VCTRL", "VNU"), "XMPUB": ("VB", "VPB"), "XMNUB": ("VB", "VNB"),
}


def pump(text, sources_on):
    s = text[text.index(".subckt cp "):]
    s = s[:s.index(".ends") + 5]
    out = []
    for line in s.split("\n"):
        for dev, (node, probe) in PROBES.items():
            if line.startswith(dev):
                f = line.split()
                assert f[1] == node, line
                f[1] = probe
                line = " ".join(f)
        if not sources_on and line.startswith("XMPS "):
            line = line.replace(" PT ", " VDD ", 1)
        if not sources_on and line.startswith("XMNS "):
            line = line.replace(" NG ", " VSS ", 1)
        out.append(line)
    s = "\n".join(out)
    return s.replace(".ends", "VPU VPU VCTRL 0\nVNU VNU VCTRL 0\nVPB VPB VB 0\nVNB VNB VB 0\n.ends")


def run(a):
    src, cptext, vcf, on, folder = a
    deck = open(os.path.join(src, "run.sp")).read()
    cells = open(os.path.join(src, "cells.spice")).read()
    i = cells.index(".subckt cp ")
    j = cells.index(".ends", i) + 5
    cells = cells[:i] + pump(cptext, on) + cells[j:]
    for kind in ("mos_tt", "res_typ", "cap_typ", "hbt_typ"):
        deck = deck.replace(kind + "_mismatch", kind)
    assert "_mismatch" not in deck
    assert deck.count(".param vcf=0.7") >= 1 and deck.count("tran 1n 141.000n\n") == 1  # signoff sets vcf twice
    deck = deck.replace(".param vcf=0.7", f".param vcf={vcf}")
    deck = deck.replace("tran 1n 141.000n\n", "tran 1n 141.000n\n" + MEAS)
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "run.sp"), "w").write(deck)
    open(os.path.join(folder, "cells.spice"), "w").write(cells)
    open(os.path.join(folder, ".spiceinit"), "w").write(
        "".join(f"osdi {OSDI}/{m}.osdi\n" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True).stdout
    open(os.path.join(folder, "run.log"), "w").write(log)
    f = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M))
    need = ["spe_lin_ps", "icp_ua", "xqpu", "xqnu", "xqpb", "xqnb", "xvpmax", "xvpmin", "xvnmax",
            "xvnmin", "xvbmax", "xvbmin"]
    missing = [k for k in need if k not in f]
    if missing:
        raise SystemExit(f"{folder}: no {', '.join(missing)} in ngspice's output")
    return vcf, on, {k: float(f[k]) for k in need}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("--cp", default="ip/cp.spice")
    ap.add_argument("--vcf", default="0.3,0.5,0.7")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    src = os.path.join(a.out, "spec/pfdcp/tt_vcf_0.7_sample_1")
    if not os.path.isfile(os.path.join(src, "run.sp")):
        raise SystemExit(f"no signoff run folder {src}")
    cptext = open(a.cp).read()
    tag = os.path.basename(a.cp).replace(".", "_")
    jobs = [(src, cptext, float(v), on, os.path.join(a.out, "switch_charge", f"{tag}_{v}_{'on' if on else 'off'}"))
            for v in a.vcf.split(",") for on in (True, False)]
    print("vcf sources spe_lin_ps icp_ua | fC: MPU MNU MPUB MNUB | output net | V: P min-max N min-max VB min-max")
    with ThreadPoolExecutor(a.j) as ex:
        for vcf, on, f in ex.map(run, jobs):
            q = [1e15 * f[k] for k in ("xqpu", "xqnu", "xqpb", "xqnb")]
            spe = f"{f['spe_lin_ps']:9.2f}" if on else "        -"
            print(f"{vcf:.1f} {'on ' if on else 'off'} {spe} {f['icp_ua']:7.3f} | "
                  f"{q[0]:7.3f} {q[1]:7.3f} {q[2]:7.3f} {q[3]:7.3f} | {q[0] + q[1]:7.3f} | "
                  f"{f['xvpmin']:.3f}-{f['xvpmax']:.3f} {f['xvnmin']:.3f}-{f['xvnmax']:.3f} "
                  f"{f['xvbmin']:.4f}-{f['xvbmax']:.4f}")


if __name__ == "__main__":
    main()
