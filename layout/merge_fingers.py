#!/usr/bin/env python3
"""Merge the parallel fingers of signoff's extracted rlg_core into devices with a multiplier m.

    python3 layout/merge_fingers.py build/extracted/rlg_core.spice build/extracted/rlg_core_sim.spice

Magic extracts each finger of a multi-finger MOSFET as a device of its own: the drawn rlg_core comes out
with 567 sg13_lv devices where the schematic has about 250 (XMPO alone is 64 devices of 5 um). ngspice
spends its time evaluating PSP devices, not solving the matrix (the PUKAR architecture, Simulation), so
the ring bench took about 2.7 times its schematic time on the finger-by-finger netlist.

Fingers are parallel when they share model, L, W, gate, bulk and the pair of source/drain nets. They
become one device of the finger's W with the multiplier m = the count, and AS, AD, PS, PD the mean
of the fingers' own on each terminal (a finger drawn the other way round adds its AS to the drain's
and its AD to the source's). The kit's model card passes m to PSP as its multiplier, so the device
is evaluated once and its currents and charges scaled: equal to the fingers apart wherever their
junction charge is linear in area and perimeter, as PSP's is. (One device of W = the sum with
ng = the count is not: PSP then takes less drain capacitance from the same AS, AD, PS, PD, 8.5
against 10.8 fF for four 3.75 um fingers at 1 GHz, an ngspice AC check of both, 2026-12-21; m = 4
gave 10.81 against 10.81 fF and the same drain current.) Every other line (capacitors, resistors,
MIM and rppd devices) is copied as it is. This file only reduces the netlist that the benches
simulate; signoff still compares it with the schematic (the cell's `extracted` key) and with
Magic's own capacitance.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with its scale letter (Magic writes 0.34p, 2.68u, 1u)."""
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"unreadable value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def params(text):
    out = OrderedDict()
    for item in text.split():
        key, _, val = item.partition("=")
        out[key.lower()] = val
    return out


def merge(lines):
    """Return the netlist's lines with parallel fingers merged, and the counts before and after."""
    groups, out = {}, []
    for line in lines:
        m = MOS.match(line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        if "m" in p and p["m"] not in ("1", "1.0"):
            raise ValueError(f"{name}: a multiplier m={p['m']} (not written by Magic): not merged")
        key = (model.lower(), p["l"], p["w"], g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "p": p,
                           "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        grp = groups[key]
        same = d == grp["d"]
        if int(p.get("ng", "1")) != 1:
            raise ValueError(f"{name}: ng={p['ng']} (Magic writes one device a finger): not merged")
        grp["ng"] += 1
        grp["ad"] += value(p["ad"] if same else p["as"])
        grp["as"] += value(p["as"] if same else p["ad"])
        grp["pd"] += value(p["pd"] if same else p["ps"])
        grp["ps"] += value(p["ps"] if same else p["pd"])
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        grp = groups[item]
        n = grp["ng"]
        extra = " ".join(f"{k}={v}" for k, v in grp["p"].items() if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps"))
        text.append(f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} {grp['model']} "
                    f"w={grp['p']['w']} l={grp['p']['l']}{f' m={n}' if n > 1 else ''} "
                    f"ad={grp['ad'] / n * 1e12:.6g}p as={grp['as'] / n * 1e12:.6g}p "
                    f"pd={grp['pd'] / n * 1e6:.6g}u ps={grp['ps'] / n * 1e6:.6g}u {extra}".rstrip())
    fingers = sum(g["ng"] for g in groups.values())
    return text, fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    lines = src.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"merge_fingers: {src} has continuation lines, which this script does not read", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(lines)
    except (KeyError, ValueError) as error:
        print(f"merge_fingers: {src}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: {src} holds no sg13 MOSFET", file=sys.stderr)
        return 1
    text.insert(1, f"* {before} MOSFET fingers merged into {after} devices (multiplier m) by layout/merge_fingers.py")
    dst.write_text("\n".join(text) + "\n")
    print(f"merge_fingers: {before} fingers -> {after} devices ({dst})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
