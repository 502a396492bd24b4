#!/usr/bin/env python3
"""PUKAR datasheet: the generated parts of docs/datasheet.md (and the README's results table).

Reads what signoff wrote for one run of each configuration, and nothing else of the run:
  build/signoff/pukar/report.json     verdicts (checks.spec items), the stretch rows' notes
  build/signoff/pukar/spec/values.csv every value each row judged, with its corner and point
  build/signoff/rlg_core/report.json  and its spec/values.csv: the drawn block's rows, its area
and, for the power and area blocks, the figures that the benches printed in that run's folders
(the ring bench's run.log at tt, the dcc bench's run.log and the fit bench's command.log at each
corner, the flow bench's command.log). Such a figure is read from its 'name = number' line as the
bench printed it; each must be there once (or once a tag), or the script stops. The rows, limits,
corners and benches come from signoff/pukar.toml (with the locked signoff/pukar.limits.toml it
includes) and signoff/rlg_core.toml; a pending row's reason from signoff/pending (its first
sentence). The other cells' device area is summed from their netlists under ip/.

Writes the blocks between the marker lines
    <!-- BEGIN generated: NAME (docs/datasheet.py) -->
    <!-- END generated: NAME -->
NAME = rows, startup, edges, jitter, power, area, margins. docs/datasheet.md must hold every block
written (--blocks; all by default); README.md (when given) the rows block. A missing or unreadable
report, values file, run folder, log line, configuration or marker, a row that cannot be matched
with the report, or a report that names no run and no --run, exits non-zero.

    python3 docs/datasheet.py --run "clean-clone CI run of b1cd72d, 2026-12-23" \
        [--report P] [--rlg-report P] [--datasheet docs/datasheet.md] [--readme README.md]
"""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLOW = "ss_hot"  # the extracted slow corner (the specification's slow corner)
TYP = "tt"
BLOCKS = ("rows", "startup", "edges", "jitter", "power", "area", "margins")


class DatasheetError(Exception):
    """Anything that stops the table from being true: the script exits non-zero."""


# ---- reading ------------------------------------------------------------------------------------

def read_json(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise DatasheetError(f"{path}: cannot read the report: {e}") from e


def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError(f"{path}: cannot read the configuration: {e}") from e


def read_values(report_path):
    """spec/values.csv beside the report: {row: [(where, value, unit, netlist)]}."""
    path = Path(report_path).parent / "spec" / "values.csv"
    out = {}
    try:
        with open(path, newline="") as f:
            rd = csv.DictReader(f)
            if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
                raise DatasheetError(f"{path}: no header row, where, value")
            for r in rd:
                try:
                    v = float(r["value"])
                except ValueError as e:
                    raise DatasheetError(f"{path}: unparsed value {r['value']!r} of row {r['row']}") from e
                if not math.isfinite(v):
                    raise DatasheetError(f"{path}: value {r['value']!r} of row {r['row']} is not a number")
                out.setdefault(r["row"], []).append((r["where"], v, r.get("unit", ""), r.get("netlist", "")))
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read the values beside the report: {e}") from e
    return out


def read_pending(path):
    """signoff/pending: [(key, reason)] for rows whose key has a colon (signoff's own rows)."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read the pending list: {e}") from e
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if ":" in parts[0]:
            rows.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return rows


def first_sentence(text):
    """Up to the first full stop that ends a sentence outside brackets (". " and a capital)."""
    depth = 0
    for i, ch in enumerate(text):
        if ch in "([":
            depth += 1
        elif ch in ")]":
            depth = max(0, depth - 1)
        elif ch == "." and depth == 0:
            rest = text[i + 1:]
            if rest == "" or (rest[:1] == " " and rest[1:2].isupper()):
                return text[: i + 1]
    return text


def parse_figures(path):
    """'name = number' lines of a bench's log (a number may be followed by words): {name: [values]}."""
    out = {}
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read the run's log: {e}") from e
    for m in re.finditer(r"^[ \t]*([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*([-+0-9.eE]+)(?:[ \t].*)?$", text, re.M):
        try:
            v = float(m.group(2))
        except ValueError:
            v = float("nan")  # an unparsed number: one_figure refuses it
        out.setdefault(m.group(1), []).append(v)
    return out


def one_figure(path, name):
    figs = parse_figures(path)
    if name not in figs:
        raise DatasheetError(f"{path}: no '{name} = ' line")
    vals = figs[name]
    if len(set(vals)) != 1:
        raise DatasheetError(f"{path}: '{name}' printed with different values {vals}")
    if not math.isfinite(vals[0]):
        raise DatasheetError(f"{path}: '{name}' is not a number")
    return vals[0]


# ---- the configuration's rows -------------------------------------------------------------------

class Config:
    def __init__(self, path):
        self.path = Path(path)
        top = read_toml(self.path)
        self.name = top.get("name", self.path.stem)
        self.corners = []
        self.benches = {}
        self.cells = {}
        self.rows = []  # (row dict, origin)
        inc = top.get("include")
        self.includes = ([inc] if isinstance(inc, str) else list(inc)) if inc else []
        parts = []
        for p in self.includes:
            parts.append((read_toml(self._path(p)), "specification"))
        parts.append((top, "project"))
        for data, origin in parts:
            self.corners += [c["name"] for c in data.get("corner", [])]
            for b in data.get("bench", []):
                self.benches[b["name"]] = b
            for c in data.get("cell", []):
                self.cells[c["name"]] = c
            for row in data.get("spec", []):
                self.rows.append((row, origin))
        self.library = top.get("library", {})

    def _path(self, p):
        """An include: relative to the project's root, as signoff reads it."""
        q = Path(p)
        return q if q.is_absolute() else ROOT / q


def lim(v):
    return f"{v:,}" if isinstance(v, int) else f"{v:g}"


def limit_text(row):
    lo, hi, u = row.get("min"), row.get("max"), row.get("unit", "")
    u = f" {u}" if u else ""
    if lo is not None and hi is not None:
        return f"{lim(lo)} to {lim(hi)}{u}"
    if lo is not None:
        return f">= {lim(lo)}{u}"
    if hi is not None:
        return f"<= {lim(hi)}{u}"
    raise DatasheetError(f"row {row['name']}: neither min nor max")


def margin(row, v):
    """Distance inside the limit (negative: outside), in the row's unit."""
    ms = []
    if row.get("min") is not None:
        ms.append(v - row["min"])
    if row.get("max") is not None:
        ms.append(row["max"] - v)
    return min(ms)


def num(v, signed=False):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "nan"
    s = "+" if signed and v > 0 else ""
    if float(v).is_integer() and abs(v) < 1e7:
        return f"{s}{int(v):,}"
    a = abs(v)
    if a >= 1000:
        t = f"{v:,.0f}"
    elif a >= 100:
        t = f"{v:.1f}"
    elif a >= 10:
        t = f"{v:.2f}"
    elif a >= 1:
        t = f"{v:.3f}"
    else:
        t = f"{v:.3g}"
    return s + t


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def drawn_cells_in(cfg, bench):
    """The configuration's drawn cells (a layout or an extracted netlist) that the bench holds:
    a command bench's cell list, or a deck's instance lines."""
    drawn = [n for n, c in cfg.cells.items() if "layout" in c or "extracted" in c]
    if "command" in bench:
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        return [n for n in drawn if n in cells]
    deck = ROOT / bench["deck"]
    try:
        text = deck.read_text()
    except OSError as e:
        raise DatasheetError(f"{deck}: cannot read the bench's deck: {e}") from e
    return [n for n in drawn
            if any(re.match(rf"^\s*x\S*\s.*\b{re.escape(n)}\s*$", ln, re.I) for ln in text.splitlines())]


def source_text(cfg, row, values):
    bench_name = row["figure"].split(".")[0]
    parts = []
    bench = cfg.benches.get(bench_name)
    if bench is None:
        if bench_name in set(cfg.cells) | set(cfg.library.get("cells", [])):
            # CELL.area_um2 and the like: signoff's own measure of a drawn cell
            where = values[0][0] if values else "its layout"
            return f"signoff's own measure of the drawn {bench_name} ({where}), `{cfg.path}`"
        raise DatasheetError(f"row {row['name']}: figure {row['figure']}: no bench {bench_name} in {cfg.path}")
    parts.append(f"{bench_name} bench")
    if "no_corners" in bench:
        parts.append("no corner (" + bench["no_corners"].split(";")[0] + ")")
    else:
        corners = row.get("corners", cfg.corners)
        parts.append(", ".join(corners) if len(corners) < len(cfg.corners) else f"{len(corners)} corners")
        for k, v in row.get("at", {}).items():
            vv = v if isinstance(v, list) else [v]
            parts.append(f"{k} " + "/".join(num(x) for x in vv))
        if row.get("samples"):
            st = row.get("statistic")
            parts.append(f"{row['samples']} samples" + (f" ({st})" if st else ""))
        if any(nl == "layout" for _, _, _, nl in values):
            parts.append("extracted from the drawn " + (", ".join(cfg.library.get("cells", [])) or "layout"))
        else:
            held = drawn_cells_in(cfg, bench)
            if held:
                parts.append(", ".join(("extracted " if "extracted" in cfg.cells[n] else "schematic ") + n
                                       for n in held) + ", other cells schematic")
            else:
                parts.append("schematic")
    return ", ".join(parts)


# ---- the report's items -------------------------------------------------------------------------

def spec_items(report, path):
    try:
        spec = report["checks"]["spec"]
        items = {it["name"]: it for it in spec["items"]}
        notes = list(spec.get("notes", []))
    except (KeyError, TypeError) as e:
        raise DatasheetError(f"{path}: no checks.spec items: {e}") from e
    return items, notes


def stretch_note(notes, name):
    for n in notes:
        m = re.match(r"stretch row (\S+), ([^:]+):", n)
        if m and m.group(1) == name:
            return m.group(2)
    return None


def pending_reason(pending, key):
    for k, reason in pending:
        if fnmatch.fnmatchcase(key, k):
            return reason
    return None


class Row:
    pass


def build_rows(cfg, report, report_path, values, pending):
    items, notes = spec_items(report, report_path)
    rows = []
    names = set()
    for spec, origin in cfg.rows:
        r = Row()
        r.name, r.spec, r.cfg = spec["name"], spec, cfg
        names.add(r.name)
        r.stretch = bool(spec.get("stretch"))
        r.origin = ("specification, stretch" if r.stretch else "specification") if origin == "specification" \
            else "project"
        r.values = values.get(r.name, [])
        r.corners = spec.get("corners", cfg.corners)
        r.source = source_text(cfg, spec, r.values)
        key = f"{cfg.name}:spec:{r.name}"
        item = items.get(r.name)
        if r.stretch and item is None:
            verdict = stretch_note(notes, r.name)
            if verdict is None:
                if not r.values:
                    raise DatasheetError(f"{report_path}: stretch row {r.name}: no note and no value")
                raise DatasheetError(f"{report_path}: stretch row {r.name}: no note with its verdict")
            r.status = "stretch"
            r.state = ("met" if verdict.startswith("met") else "missed") + " (stretch row: gates nothing)"
        elif item is None:
            raise DatasheetError(f"{report_path}: row {r.name} of {cfg.path} has no item in checks.spec")
        else:
            r.status = item.get("status")
            reason = pending_reason(pending, key)
            was_pending = "pending" in item
            if r.status == "pass":
                r.state = "met" + (" (still on signoff/pending)" if reason is not None else "")
            elif r.status in ("fail", "error"):
                nov = ""
                if r.status == "error":
                    nov = " (some runs gave no value)" if r.values else " (no value)"
                if reason is not None:
                    r.state = f"pending{nov}: " + first_sentence(reason)
                elif was_pending:
                    r.state = (f"pending in that run{nov}, on signoff/pending no longer: "
                               + first_sentence(item["pending"]))
                else:
                    r.state = "failed" + (": " + first_sentence(item.get("text", "")) if r.status == "error" else "")
            else:
                raise DatasheetError(f"{report_path}: row {r.name}: unknown status {r.status!r}")
            if r.status == "pass":
                outside = [(w, v) for w, v, _, _ in r.values if margin(spec, v) < -1e-12]
                if outside:
                    raise DatasheetError(f"{report_path}: row {r.name} passed, but spec/values.csv holds "
                                         f"{outside[0][1]} at {outside[0][0]} outside {limit_text(spec)}")
                if not r.values:
                    raise DatasheetError(f"{report_path}: row {r.name} passed with no value in spec/values.csv")
        rows.append(r)
    # values of rows that this configuration does not hold: the report is of another configuration
    stray = sorted(set(values) - names)
    if stray:
        raise DatasheetError(f"{report_path}: values of rows not in {cfg.path}: {', '.join(stray)}")
    return rows


def at_corner(r, corner):
    if r.values and not any(corner_of(w) in r.cfg.corners for w, _, _, _ in r.values):
        return "not a corner's figure"
    if corner not in r.corners:
        return "row not run here"
    vals = [(w, v) for w, v, _, _ in r.values if corner_of(w) == corner]
    if not vals:
        return "no value"
    w, v = min(vals, key=lambda x: margin(r.spec, x[1]))
    n = f", worst of {len(vals)}" if len(vals) > 1 else ""
    return f"{num(v)} ({num(margin(r.spec, v), True)}{n})"


def worst(r):
    if not r.values:
        return "no value"
    w, v, _, _ = min(r.values, key=lambda x: margin(r.spec, x[1]))
    n = len(r.values)
    if n == 1:
        return f"{num(v)} at {w} ({num(margin(r.spec, v), True)})"
    lo = min(x[1] for x in r.values)
    hi = max(x[1] for x in r.values)
    return f"{num(v)} at {w} ({num(margin(r.spec, v), True)}); {n} values, {num(lo)} to {num(hi)}"


def shown(path):
    """A report's path as its own tree names it (build/signoff/...), wherever the tree lies."""
    p = Path(path).as_posix()
    i = p.find("build/signoff/")
    return p[i:] if i >= 0 else p


def esc(s):
    return str(s).replace("|", "\\|")


def cfg_text(cfg):
    inc = "".join(f" (with `{shown_cfg(i)}`, which it includes)" for i in cfg.includes)
    return f"`{shown_cfg(cfg.path)}`{inc}"


def shown_cfg(path):
    """A configuration's path as the project names it (signoff/...), wherever the tree lies."""
    p = Path(path).as_posix()
    i = p.rfind("signoff/")
    return p[i:] if i >= 0 else p


def rows_block(rows, run, report_paths, verdicts, cfgs, pending_path):
    head = (f"Generated by `docs/datasheet.py` (`make datasheet`) from {run} (signoff's verdicts: "
            + ", ".join(f"{n} {v}" for n, v in verdicts) + "): "
            + " and ".join(f"`{shown(p)}`" for p in report_paths)
            + " (each with the `spec/values.csv` beside it), the rows of "
            + " and ".join(cfg_text(c) for c in cfgs)
            + f", and the reasons in `{shown_cfg(pending_path)}`. Do not edit it by hand. A figure in brackets is its margin to the "
              "limit in the limit's unit (negative: outside); at a corner with more than one value (temperatures, "
              "samples, other points) the value nearest the limit is shown; the worst is the value "
              "nearest the limit over all of the row's corners and points; \"no value\" means that "
              "the run gave the row none there, \"row not run here\" that the row does not name that "
              "corner. ss_hot is the extracted slow corner: every bench that holds rlg_core simulates "
              "its extracted netlist at every corner.")
    lines = [head, "",
             f"| row | limit | {TYP} (margin) | {SLOW} (margin) | worst over its corners | source | state |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        owner = f"{r.cfg.name}, " if r.cfg.name != "pukar" else ""
        about = r.spec.get("about", "")
        label = f"**{r.name}** ({owner}{r.origin})" + (f": {about}" if about else "")
        lines.append("| " + " | ".join(esc(x) for x in (
            label, limit_text(r.spec), at_corner(r, TYP), at_corner(r, SLOW), worst(r), r.source, r.state)) + " |")
    return "\n".join(lines)


def margins_block(rows, run):
    both = []
    for r in rows:
        if TYP in r.corners and SLOW in r.corners:
            t = [v for w, v, _, _ in r.values if corner_of(w) == TYP]
            s = [v for w, v, _, _ in r.values if corner_of(w) == SLOW]
            if t and s:
                mt = min(margin(r.spec, v) for v in t)
                ms = min(margin(r.spec, v) for v in s)
                both.append((r, mt, ms))
    lines = [f"Generated by `docs/datasheet.py` from {run} (the rows table above). Do not edit it by hand.", ""]
    if not both:
        lines.append("No row has a value at both tt and ss_hot in this run.")
        return "\n".join(lines)
    shrink = [b for b in both if b[2] < b[1]]
    grow = [b for b in both if b[2] > b[1]]
    same = len(both) - len(shrink) - len(grow)
    lines.append(f"Of the {len(both)} rows with a value at both {TYP} and {SLOW}, the margin is smaller at "
                 f"{SLOW} in {len(shrink)}, larger in {len(grow)} and the same in {same}.")
    rel = [(r, mt, ms, (ms - mt) / abs(mt)) for r, mt, ms in both if mt != 0]
    rel.sort(key=lambda x: x[3])
    lines += ["", f"| row | margin at {TYP} | margin at {SLOW} | change, share of the {TYP} margin |",
              "|---|---|---|---|"]
    for r, mt, ms, c in rel:
        u = " " + r.spec["unit"] if r.spec.get("unit") else ""
        lines.append(f"| {r.name} | {num(mt, True)}{u} | {num(ms, True)}{u} | {c * 100:+.0f} % |")
    zero = [r.name for r, mt, ms in both if mt == 0 and ms == 0]
    if zero:
        lines += ["", "At zero margin at both: " + ", ".join(zero) + "."]
    from_zero = [f"{r.name} ({num(ms, True)} at {SLOW})" for r, mt, ms in both if mt == 0 and ms != 0]
    if from_zero:
        lines += ["", f"At zero margin at {TYP} alone: " + ", ".join(from_zero) + "."]
    return "\n".join(lines)


# ---- power and area -----------------------------------------------------------------------------

def run_dir(report_path, bench, point):
    d = Path(report_path).parent / "spec" / bench / point
    if not d.is_dir():
        raise DatasheetError(f"{d}: no run folder (the {bench} bench at {point})")
    return d


def power_block(pukar_path, pukar_cfg, rows, run):
    prow = next((r for r in rows if r.spec["figure"] == "loop.power_mw" and TYP in r.corners), None)
    if prow is None:
        raise DatasheetError("no row judges loop.power_mw at tt")
    tt = [v for w, v, _, _ in prow.values if corner_of(w) == TYP]
    if len(tt) != 1:
        raise DatasheetError(f"row {prow.name}: {len(tt)} values at tt, one expected")
    ring = one_figure(run_dir(pukar_path, "ring", "tt_temp_27") / "run.log", "power_mw")
    dccs = sorted(Path(pukar_path).parent.glob("spec/dcc/tt_sample_*/run.log"))
    if not dccs:
        raise DatasheetError(f"{Path(pukar_path).parent}/spec/dcc: no run at tt")
    dv = [one_figure(p, "power_mw") for p in dccs]
    dmean = sum(dv) / len(dv)
    others = [c for c in pukar_cfg.cells if c not in ("rlg_core", "dcc", "outbuf")]
    lines = [f"Generated by `docs/datasheet.py` from {run}: the loop bench's judged figure at tt "
             f"(row {prow.name}) and the figures that the ring and dcc benches printed in that run's "
             "folders at tt. Do not edit it by hand.", "",
             "| block | power at tt | where it comes from |", "|---|---|---|",
             f"| whole core (pukar_core) | {num(tt[0])} mW | loop bench, tt: the locked loop at 400 MHz over "
             f"its judged periods, CLK_ADC into 0.5 pF (row {prow.name}) |",
             f"| rlg_core | {num(ring)} mW | ring bench, tt 27 C: rlg_core's VDD alone, band nearest 400 MHz, "
             "VCTRL 0.5 VDD, the bias cell's IB (`power_mw`, spec/ring/tt_temp_27/run.log) |",
             f"| dcc and outbuf | {num(dmean)} mW (mean of {len(dv)} mismatch samples, {num(min(dv))} to "
             f"{num(max(dv))}) | dcc bench, tt: dcc and outbuf from VDD into 0.5 pF, with the 10 uA on IB, "
             "355-405 ns (`power_mw`, spec/dcc/tt_sample_*/run.log) |",
             f"| {', '.join(others)} | no figure of its own | no bench prints it; the whole core less the two "
             f"rows above is {num(tt[0] - ring - dmean)} mW, a difference of three benches' figures "
             "(the ring and dcc benches do not run at the loop's operating point), not a measurement |"]
    return "\n".join(lines)


def startup_block(pukar_path, pukar_cfg, run):
    """The model's loop with the controller from power-on, as the fit bench printed it at each corner."""
    base = Path(pukar_path).parent / "spec" / "fit"
    lines = [f"Generated by `docs/datasheet.py` from {run}: the fit bench's behavioural loop with the "
             "controller (rtl/ through d_cosim) from power-on at 27 C, N = 8, CALCFG = 0x30 "
             "(calibration off, as it must be until ofscal is wired), at each corner's fitted blocks "
             "(row model_powerup judges it; these times are printed, not judged). Do not edit it by hand.",
             "", "| corner | RLG_EN on after power-on | STATUS at 10 us | largest PFD error, last 50 periods |",
             "|---|---|---|---|"]
    for corner in pukar_cfg.corners:
        log = base / corner / "command.log"
        t = one_figure(log, "powerup_lock_us")
        st = one_figure(log, "powerup_status")
        e = one_figure(log, "powerup_err_max_ps")
        lines.append(f"| {corner} | {num(t)} us | 0x{int(st):02X} | {num(e)} ps |")
    return "\n".join(lines)


JITTER_PARTS = [("jitter_ps", "total, on"), ("jitter_ring_ps", "ring"), ("jitter_ref_ps", "reference buffer"),
                ("jitter_pump_ps", "pump and R1"), ("jitter_div_ps", "divider, retime, pfd"),
                ("jitter_out_ps", "dcc and outbuf"), ("jitter_periodic_ps", "periodic"),
                ("jitter_off_ps", "total, off")]


def tagged_figures(path, name, rest=False):
    """{tag: value} of the lines 'name = number (TAG) ...' of a command bench's log ({tag: (value,
    the line's remaining text)} with rest)."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read the run's log: {e}") from e
    out = {}
    for m in re.finditer(rf"^{name}[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]+\(([^)]*)\)(.*)$", text, re.M):
        val = (float(m.group(1)), m.group(3)) if rest else float(m.group(1))
        if m.group(2) in out and out[m.group(2)] != val:
            raise DatasheetError(f"{path}: '{name}' printed twice for ({m.group(2)})")
        out[m.group(2)] = val
    return out


def jitter_block(pukar_path, pukar_cfg, run):
    """The fit bench's noise budget by source, at each corner and temperature it printed."""
    base = Path(pukar_path).parent / "spec" / "fit"
    lines = [f"Generated by `docs/datasheet.py` from {run}: the fit bench's noise budget (model and "
             "`.noise` of the blocks at the corner; 10 kHz-100 MHz, ps rms at 400 MHz, N = 8), realignment "
             "on at the beta that the bench found the worst of 0.6-0.9 (column beta) with each source's share and the periodic term from the "
             "pump's untrimmed offset, and the total with realignment off (beta 0, no periodic term), at "
             "each temperature the bench printed. Rows jitter and realign_gain judge the totals. Do not "
             "edit it by hand.", "",
             "| corner | point | beta | " + " | ".join(label for _, label in JITTER_PARTS) + " |",
             "|---|---|---|" + "---|" * len(JITTER_PARTS)]
    for corner in pukar_cfg.corners:
        log = base / corner / "command.log"
        parts = {name: tagged_figures(log, name) for name, _ in JITTER_PARTS}
        ring = tagged_figures(log, "jitter_ring_ps", rest=True)
        tags = list(parts["jitter_ps"])
        if not tags:
            raise DatasheetError(f"{log}: no jitter_ps line")
        for tag in tags:
            missing = [n for n, _ in JITTER_PARTS if tag not in parts[n]]
            if missing:
                raise DatasheetError(f"{log}: ({tag}): no {', '.join(missing)}")
            b = re.search(r"beta ([0-9.]+)\)", ring[tag][1])
            if b is None:
                raise DatasheetError(f"{log}: ({tag}): jitter_ring_ps names no beta")
            lines.append(f"| {corner} | {tag} | {b.group(1)} | "
                         + " | ".join(num(parts[n][tag]) for n, _ in JITTER_PARTS) + " |")
    return "\n".join(lines)


def edges_block(pukar_path, pukar_cfg, run):
    """CLK_ADC's 10-90 % edges into 0.5 pF, as the dcc bench printed them at each corner."""
    base = Path(pukar_path).parent / "spec" / "dcc"
    lines = [f"Generated by `docs/datasheet.py` from {run}: `tr_ps` and `tf_ps` as the dcc bench printed "
             "them in each mismatch sample's run (10-90 % at CLK_ADC into 0.5 pF; no row judges them). "
             "Do not edit it by hand.", "",
             "| corner | runs | rise, ps | fall, ps |", "|---|---|---|---|"]
    for corner in pukar_cfg.corners:
        logs = sorted(base.glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise DatasheetError(f"{base}: no dcc run at {corner}")
        tr = [one_figure(p, "tr_ps") for p in logs]
        tf = [one_figure(p, "tf_ps") for p in logs]
        lines.append(f"| {corner} | {len(logs)} | {num(min(tr))} to {num(max(tr))} | "
                     f"{num(min(tf))} to {num(max(tf))} |")
    return "\n".join(lines)


def liberty_areas():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    try:
        text = lib.read_text()
    except OSError as e:
        raise DatasheetError(f"{lib}: cannot read the kit's Liberty (kit cells' areas): {e}") from e
    areas = {}
    for m in re.finditer(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text):
        areas[m.group(1)] = float(m.group(2))
    if not areas:
        raise DatasheetError(f"{lib}: no cell areas read")
    return areas, lib


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si_um(s):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", s.strip())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * SI.get(m.group(2), 1.0) * 1e6


def netlist_subckts(path):
    """{name: [(model, params)]} of a hand-written netlist (continuations joined, comments dropped)."""
    text = Path(path).read_text()
    lines = []
    for ln in text.splitlines():
        ln = ln.split("$")[0].rstrip()
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.lstrip().startswith("*"):
            lines.append(ln)
    subs, cur = {}, None
    for ln in lines:
        tok = ln.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1]
            subs[cur] = []
        elif low == ".ends":
            cur = None
        elif cur is not None and low[0] == "x":
            plain = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            subs[cur].append((plain[-1], params))
        elif cur is not None and low[0] in "mrcldqvie" and not low.startswith("."):
            raise DatasheetError(f"{path}: a primitive device line in {cur}: {ln!r}")
    return subs


def device_area(cell, libareas):
    """Device area of ip/CELL.spice in um2 by kind: MOS W L m, rppd and cap_cmim w l, kit cells' Liberty area."""
    path = ROOT / "ip" / f"{cell}.spice"
    try:
        subs = netlist_subckts(path)
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read the netlist: {e}") from e
    if cell not in subs:
        raise DatasheetError(f"{path}: no .subckt {cell}")

    def walk(name, seen):
        if name in seen:
            raise DatasheetError(f"{path}: {name} instantiates itself")
        acc = {"mos": 0.0, "res": 0.0, "cap": 0.0, "kit": 0.0, "n": 0}
        for model, p in subs[name]:
            mult = float(p.get("m", "1"))
            try:
                if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    acc["mos"] += si_um(p["w"]) * si_um(p["l"]) * mult
                elif model == "rppd":
                    acc["res"] += si_um(p["w"]) * si_um(p["l"]) * mult
                elif model == "cap_cmim":
                    acc["cap"] += si_um(p["w"]) * si_um(p["l"]) * mult
                elif model in libareas:
                    acc["kit"] += libareas[model] * mult
                elif model in subs:
                    sub = walk(model, seen | {name})
                    for k in acc:
                        acc[k] += sub[k] * (mult if k != "n" else 1)
                    continue
                else:
                    raise DatasheetError(f"{path}: {name}: device {model} has no area rule")
            except (KeyError, ValueError) as e:
                raise DatasheetError(f"{path}: {name}: {model} without a readable w or l: {e}") from e
            acc["n"] += 1
        return acc

    return walk(cell, frozenset())


def area_block(rlg_path, rlg_report, pukar_path, pukar_cfg, run):
    try:
        drawn = rlg_report["figures"]["rlg_core.area_um2"]
    except (KeyError, TypeError) as e:
        raise DatasheetError(f"{rlg_path}: no figure rlg_core.area_um2") from e
    flow = Path(pukar_path).parent / "spec" / "flow" / "tt" / "command.log"
    core = one_figure(flow, "core_area_um2")
    ncell = one_figure(flow, "cell_count")
    libareas, lib = liberty_areas()
    lines = [f"Generated by `docs/datasheet.py` from {run} (rlg_core's and the controller's areas) and "
             "from the netlists under `ip/` (the other cells). Do not edit it by hand.", "",
             "| block | area | what it is |", "|---|---|---|",
             f"| rlg_core | {num(drawn)} um2 | drawn: the bounding box of `build/rlg_core.gds`, as signoff "
             "reports it (`signoff/rlg_core.toml`, figure rlg_core.area_um2) |",
             f"| controller (pukar_ctrl) | {num(core)} um2, {num(ncell)} cells | the routed core's area "
             "(its rows inside the power ring) and its standard cells, fill aside, as the flow bench "
             "printed them (`core_area_um2`, `cell_count`, spec/flow/tt/command.log) |"]
    total = 0.0
    for cell in pukar_cfg.cells:
        if cell == "rlg_core":
            continue
        a = device_area(cell, libareas)
        s = a["mos"] + a["res"] + a["cap"] + a["kit"]
        total += s
        kinds = [f"MOS {num(a['mos'])}" if a["mos"] else "", f"rppd {num(a['res'])}" if a["res"] else "",
                 f"MIM {num(a['cap'])}" if a["cap"] else "", f"kit cells {num(a['kit'])}" if a["kit"] else ""]
        lines.append(f"| {cell} | {num(s)} um2 | not drawn: device area summed from `ip/{cell}.spice` "
                     f"({', '.join(k for k in kinds if k)}) |")
    lines.append(f"| the {len(pukar_cfg.cells) - 1} undrawn cells | {num(total)} um2 | their sum; a "
                 "lower bound on their layout, which adds spacing, wells and wiring |")
    lines += ["", "Device area: a MOSFET's W x L x m (its gate), an rppd's and a cap_cmim's drawn w x l x m, "
              f"a kit cell's area from the kit's Liberty (`{lib.name}`)."]
    return "\n".join(lines)


# ---- writing ------------------------------------------------------------------------------------

def fill(path, blocks):
    """Put each block between its marker lines in the file at path; every named block must be there."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read: {e}") from e
    for name, body in blocks.items():
        begin = f"<!-- BEGIN generated: {name} (docs/datasheet.py) -->"
        end = f"<!-- END generated: {name} -->"
        i, j = text.find(begin), text.find(end)
        if i < 0 or j < 0 or j < i or text.count(begin) != 1 or text.count(end) != 1:
            raise DatasheetError(f"{path}: no single pair of marker lines for the block '{name}' "
                                 f"({begin} ... {end})")
        text = text[: i + len(begin)] + "\n" + body + "\n" + text[j:]
    Path(path).write_text(text)


def run_name(args, reports):
    if args.run:
        return args.run
    commits = {r.get("commit") for r in reports}
    if len(commits) == 1 and None not in commits:
        return f"the signoff run of commit {commits.pop()}"
    raise DatasheetError("the reports name no commit: say which run made them with --run")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default="build/signoff/pukar/report.json")
    ap.add_argument("--rlg-report", default="build/signoff/rlg_core/report.json")
    ap.add_argument("--config", default="signoff/pukar.toml")
    ap.add_argument("--rlg-config", default="signoff/rlg_core.toml")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--run", help="the run that made the reports, e.g. 'clean-clone CI run of <hash>, <date>'")
    ap.add_argument("--datasheet", default="docs/datasheet.md")
    ap.add_argument("--readme", help="also fill the rows block of this file (README.md)")
    ap.add_argument("--blocks", default=",".join(BLOCKS),
                    help="blocks to write, of " + ",".join(BLOCKS) + " (default: all)")
    ap.add_argument("--root", help="the project's root (decks, ip/ netlists, includes); default: this script's")
    ap.add_argument("--print", action="store_true", help="print the blocks, write no file")
    args = ap.parse_args(argv)
    global ROOT
    if args.root:
        ROOT = Path(args.root).resolve()
    want = [b for b in args.blocks.split(",") if b]
    bad = [b for b in want if b not in BLOCKS]
    if bad or not want:
        print(f"datasheet.py: unknown blocks {bad} (of {', '.join(BLOCKS)})", file=sys.stderr)
        return 2
    try:
        rep = read_json(args.report)
        rrep = read_json(args.rlg_report)
        run = run_name(args, [rep, rrep])
        pending = read_pending(args.pending)
        pcfg, rcfg = Config(args.config), Config(args.rlg_config)
        if rep.get("name") != pcfg.name or rrep.get("name") != rcfg.name:
            raise DatasheetError(f"the reports are of {rep.get('name')!r} and {rrep.get('name')!r}, "
                                 f"the configurations {pcfg.name!r} and {rcfg.name!r}")
        rows = build_rows(pcfg, rep, args.report, read_values(args.report), pending)
        rows += build_rows(rcfg, rrep, args.rlg_report, read_values(args.rlg_report), pending)
        make = {
            "rows": lambda: rows_block(rows, run, [args.report, args.rlg_report],
                                      [(pcfg.name, rep.get("verdict")), (rcfg.name, rrep.get("verdict"))],
                                      [pcfg, rcfg], args.pending),
            "startup": lambda: startup_block(args.report, pcfg, run),
            "edges": lambda: edges_block(args.report, pcfg, run),
            "jitter": lambda: jitter_block(args.report, pcfg, run),
            "power": lambda: power_block(args.report, pcfg, rows, run),
            "area": lambda: area_block(args.rlg_report, rrep, args.report, pcfg, run),
            "margins": lambda: margins_block(rows, run),
        }
        blocks = {b: make[b]() for b in BLOCKS if b in want}
        if args.print:
            for k, v in blocks.items():
                print(f"== {k}\n{v}\n")
            return 0
        fill(args.datasheet, blocks)
        if args.readme:
            if "rows" not in blocks:
                raise DatasheetError("--readme needs the rows block")
            fill(args.readme, {"rows": blocks["rows"]})
    except DatasheetError as e:
        print(f"datasheet.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
