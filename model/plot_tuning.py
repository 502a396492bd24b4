#!/usr/bin/env python3
"""Plot the ring's tuning curves from a ring-bench run: docs/plots/tuning_tt.png.

    plot_tuning.py [RUN_FOLDER] [-o PNG]

The ring bench (bench/ring.sp) writes tuning.txt in its run folder: for each band code the
frequency at VCTRL = 0.35, 0.50 and 0.65 VDD (fl_mhz, fc_mhz, fh_mhz), the ring's supply power and
its shared-node voltage at the window centre. Without RUN_FOLDER the newest tt, 27 C run under
build/signoff is taken. Bands centred outside 280-560 MHz are swept at the centre only. The plot is generated: its source is that run.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def read_tuning(path):
    """{column: array of 32} from ngspice's printed table (pages of Index and some columns)."""
    columns, names = {}, None
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words and words[0] == "Index":
            names = words[1:]
        elif names and words and re.fullmatch(r"\d+", words[0]) and len(words) == len(names) + 1:
            for name, word in zip(names, words[1:]):
                columns.setdefault(name, {})[int(words[0])] = float(word)
    if not columns or any(sorted(column) != list(range(32)) for column in columns.values()):
        raise SystemExit(f"{path}: not 32 band rows in every column: not a whole ring-bench run")
    return {name: np.array([column[k] for k in range(32)]) for name, column in columns.items()}


def newest_run():
    found = sorted(ROOT.glob("build/signoff/*/spec/ring/tt*27*/tuning.txt"), key=lambda p: p.stat().st_mtime)
    if not found:
        raise SystemExit("no ring-bench run at tt, 27 C under build/signoff: run "
                         "'signoff sim signoff/pukar.toml ring --corner tt' first")
    return found[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("run", nargs="?", help="a ring-bench run folder holding tuning.txt")
    parser.add_argument("-o", "--output", default=str(ROOT / "docs" / "plots" / "tuning_tt.png"))
    args = parser.parse_args(argv)
    path = Path(args.run) / "tuning.txt" if args.run else newest_run()
    table = read_tuning(path)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    band = np.arange(32)
    # the bench sweeps the window ends only for bands centred in 280-560 MHz; 0 marks the others
    table = {name: np.where(values > 0, values, np.nan) for name, values in table.items()}
    fig, axis = plt.subplots(figsize=(7, 4))
    axis.fill_between(band, table["fl_mhz"], table["fh_mhz"], alpha=0.3, label="VCTRL 0.35-0.65 VDD (swept bands)")
    axis.plot(band, table["fc_mhz"], ".-", lw=0.8, label="VCTRL 0.50 VDD")
    for f in (340, 400, 460):
        axis.axhline(f, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("band code (0 = highest frequency)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"rlg_core tuning curves, tt, 27 C (ring bench: {path.parent.name})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.output, dpi=90)
    print(f"wrote {args.output} from {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
