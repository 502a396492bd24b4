"""Make a CDL netlist from OpenROAD's write_cdl safe for a case-blind SPICE reader.

The kit's KLayout LVS deck reads SPICE names case-blind, so the routed netlist's internal net
`align` (a flop's D) and its port `ALIGN` (that flop's buffered Q) would read as one net. Every
net of the top subcircuit whose name equals another's but for case, and is not a port, is renamed
NAME_nc<k>; ports keep their names (the layout's labels carry them). The reader also drops the
backslash of an escaped bracket (`band\[0\]` reads as BAND[0]), so names compare without it.

usage: python3 flow/cdl_nocase.py IN.cdl OUT.cdl TOP
"""
import sys
from collections import defaultdict


def logical_lines(text):
    """Join SPICE continuation lines ('+') to the line they continue."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def main(src, dst, top):
    lines = logical_lines(open(src).read())
    start = next((i for i, l in enumerate(lines)
                  if l.split()[:2] and l.split()[0].upper() == ".SUBCKT" and l.split()[1] == top), None)
    if start is None:
        sys.exit(f"cdl_nocase: no .SUBCKT {top} in {src}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] and
                lines[i].split()[0].upper() == ".ENDS"), None)
    if end is None:
        sys.exit(f"cdl_nocase: {top} has no .ENDS")
    ports = lines[start].split()[2:]
    nets = set(ports)
    for l in lines[start + 1:end]:
        f = l.split()
        if f and f[0][0] in "Xx":
            nets.update(f[1:-1])          # instance name, nets..., cell name
        elif f and not f[0].startswith("*"):
            sys.exit(f"cdl_nocase: unexpected line in {top}: {l}")
    def fold(name):
        return name.replace("\\", "").upper()

    by_fold = defaultdict(list)
    for n in nets:
        by_fold[fold(n)].append(n)
    rename = {}
    taken = {fold(n) for n in nets}
    for names in by_fold.values():
        if len(names) < 2:
            continue
        if sum(n in ports for n in names) > 1:
            sys.exit(f"cdl_nocase: ports differ only by case: {names}")
        for n in sorted(names):
            if n in ports:
                continue
            k = 0
            while fold(f"{n}_nc{k}") in taken:
                k += 1
            rename[n] = f"{n}_nc{k}"
            taken.add(fold(rename[n]))
    body = []
    for l in lines[start + 1:end]:
        f = l.split()
        if f and f[0][0] in "Xx":
            f = [f[0]] + [rename.get(t, t) for t in f[1:-1]] + [f[-1]]
            l = " ".join(f)
        body.append(l)
    with open(dst, "w") as fh:
        fh.write("\n".join(lines[:start + 1] + body + lines[end:]) + "\n")
    print(f"cdl_nocase: {len(rename)} nets renamed")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
