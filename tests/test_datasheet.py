"""docs/datasheet.py on a tiny report.json, values.csv and toml pair in a temporary folder.

The project here is made up: two configurations, `tiny` (a locked limits file and project rows on
one deck bench) and `blk` (a drawn block's area row), each with a report as signoff writes it
(checks.spec items, notes, spec/values.csv). It holds a met row, a pending row, a failed row, a row
with no figure and a stretch row; a missing report, a missing values file, an unmatched row, a
row that passed with a value outside its limit, a report with no run named and a file without
markers each make the script exit non-zero."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import datasheet  # noqa: E402

LIMITS = """
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "open-loop gain"
at = {temp = [-40, 125]}

[[spec]]
name = "spur"
figure = "amp.spur_dbc"
max = -35
unit = "dBc"
corners = ["ss_hot"]
reason = "slow corner only"

[[spec]]
name = "noise"
figure = "amp.noise_ps"
max = 7
unit = "ps"
stretch = true
"""

PROJECT = """
include = "signoff/tiny.limits.toml"

[[bench]]
name = "amp"
deck = "bench/amp.sp"

[[cell]]
name = "core"
extracted = "build/core_sim.spice"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -5
max = 5
unit = "mV"

[[spec]]
name = "lock"
figure = "amp.locked"
min = 1
corners = ["tt"]
reason = "typical corner only"
"""

BLOCK = """
kind = "analog"
kit = "nokit"

[library]
cells = ["core"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "area"
figure = "core.area_um2"
max = 1000
unit = "um2"
"""

DECK = """amp bench
xdut in out vdd 0 amp_cell
.end
"""

PENDING = """# pending rows
tiny:spec:spur   measured, not judged: the record did not settle (attempt 3). More follows here.
blk:spec:area    1,200 um2 against 1,000. Three draws.
not_built_thing  the project's own list
"""


def tiny_report():
    return {
        "version": "test", "name": "tiny", "verdict": "FAIL",
        "checks": {"spec": {"status": "error", "items": [
            {"name": "gain", "status": "pass", "text": "41 dB (at least 40) at ss_hot temp=125"},
            {"name": "spur", "status": "fail", "text": "-30 dBc (at most -35) at ss_hot",
             "pending": "measured, not judged: the record did not settle (attempt 3)."},
            {"name": "offset", "status": "fail", "text": "6.5 mV (at least -5, at most 5) at ff_cold"},
            {"name": "lock", "status": "error",
             "text": "1 of 1 runs gave no value: at tt, the command exited with 1. See the log."},
        ], "notes": ["stretch row noise, met on the schematic: 6.1 ps (at most 7) at ss_hot"]}},
    }


TINY_VALUES = [
    ("gain", "tt temp=-40", 50.0, "dB"), ("gain", "tt temp=125", 46.0, "dB"),
    ("gain", "ss_hot temp=-40", 44.0, "dB"), ("gain", "ss_hot temp=125", 41.0, "dB"),
    ("gain", "ff_cold temp=-40", 52.0, "dB"), ("gain", "ff_cold temp=125", 48.0, "dB"),
    ("spur", "ss_hot", -30.0, "dBc"),
    ("offset", "tt", 1.0, "mV"), ("offset", "ss_hot", -2.0, "mV"), ("offset", "ff_cold", 6.5, "mV"),
    ("noise", "tt", 5.0, "ps"), ("noise", "ss_hot", 6.1, "ps"), ("noise", "ff_cold", 4.0, "ps"),
]

MARKED = "# doc\n\n{}\n\nend\n".format("\n".join(
    f"<!-- BEGIN generated: {b} (docs/datasheet.py) -->\n<!-- END generated: {b} -->" for b in ("rows", "margins")))


def write_report(folder, report, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec").mkdir(exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f'{r},"{w}",{v},{u},schematic' for r, w, v, u in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "signoff" / "tiny.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "tiny.toml").write_text(PROJECT)
    (tmp_path / "signoff" / "blk.toml").write_text(BLOCK)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "bench" / "amp.sp").write_text(DECK)
    write_report(tmp_path / "build/signoff/tiny", tiny_report(), TINY_VALUES)
    blk = {"version": "test", "name": "blk", "verdict": "OPEN", "figures": {"core.area_um2": 1200.0},
           "checks": {"spec": {"status": "open", "items": [
               {"name": "area", "status": "fail", "text": "1200 um2 (at most 1000)", "pending": "old reason"},
               {"name": "corners", "status": "pass", "text": "tt"}], "notes": []}}}
    write_report(tmp_path / "build/signoff/blk", blk, [("area", "the bounding box of core", 1200.0, "um2")])
    (tmp_path / "doc.md").write_text(MARKED)
    (tmp_path / "readme.md").write_text("# readme\n<!-- BEGIN generated: rows (docs/datasheet.py) -->\n"
                                        "old\n<!-- END generated: rows -->\ntail\n")
    return tmp_path


def args(tree, *more, run=True):
    a = ["--root", str(tree), "--report", str(tree / "build/signoff/tiny/report.json"),
         "--rlg-report", str(tree / "build/signoff/blk/report.json"),
         "--config", str(tree / "signoff/tiny.toml"), "--rlg-config", str(tree / "signoff/blk.toml"),
         "--pending", str(tree / "signoff/pending"), "--datasheet", str(tree / "doc.md"),
         "--blocks", "rows,margins"]
    if run:
        a += ["--run", "test run of 0000000, 2026-01-01"]
    return a + list(more)


def row_line(text, name):
    hits = [ln for ln in text.splitlines() if ln.startswith(f"| **{name}**")]
    assert len(hits) == 1, (name, hits)
    return [c.strip() for c in hits[0].strip("|").split(" | ")]


def test_table_states(tree):
    assert datasheet.main(args(tree, "--readme", str(tree / "readme.md"))) == 0
    doc = (tree / "doc.md").read_text()
    assert "test run of 0000000, 2026-01-01" in doc
    assert "build/signoff/tiny/report.json" in doc

    gain = row_line(doc, "gain")  # met: least margin at each corner, worst over all
    assert gain[1] == ">= 40 dB"
    assert gain[2] == "46 (+6, worst of 2)"
    assert gain[3] == "41 (+1, worst of 2)"
    assert gain[4].startswith("41 at ss_hot temp=125 (+1); 6 values, 41 to 52")
    assert "temp -40/125" in gain[5] and "extracted core" not in gain[5]
    assert gain[6] == "met"

    spur = row_line(doc, "spur")  # pending: the first sentence of signoff/pending's reason
    assert spur[2] == "row not run here"
    assert spur[3] == "-30 (-5)"
    assert spur[6] == "pending: measured, not judged: the record did not settle (attempt 3)."

    offset = row_line(doc, "offset")  # failed, not pending
    assert offset[1] == "-5 to 5 mV"
    assert offset[4].startswith("6.500 at ff_cold (-1.500)")
    assert offset[6] == "failed"

    lock = row_line(doc, "lock")  # no figure
    assert lock[2] == "no value" and lock[4] == "no value"
    assert lock[6].startswith("failed: 1 of 1 runs gave no value")

    noise = row_line(doc, "noise")  # stretch: the note's verdict
    assert noise[6] == "met (stretch row: gates nothing)"

    area = row_line(doc, "area")  # the block's own row: its reason from signoff/pending, not the report's
    assert area[2] == "not a corner's figure"
    assert area[6] == "pending: 1,200 um2 against 1,000."

    readme = (tree / "readme.md").read_text()
    assert "\nold\n" not in readme and "| **gain**" in readme and readme.endswith("tail\n")
    assert "Of the 3 rows with a value at both tt and ss_hot" in doc


def test_deck_with_the_drawn_cell(tree):
    deck = DECK.replace("xdut in out vdd 0 amp_cell", "xdut in out vdd 0 core")
    (tree / "bench" / "amp.sp").write_text(deck)
    assert datasheet.main(args(tree)) == 0
    assert "extracted core, other cells schematic" in row_line((tree / "doc.md").read_text(), "gain")[5]


def test_missing_report_exits_non_zero(tree):
    (tree / "build/signoff/tiny/report.json").unlink()
    assert datasheet.main(args(tree)) == 1


def test_unreadable_report_exits_non_zero(tree):
    (tree / "build/signoff/blk/report.json").write_text("{not json")
    assert datasheet.main(args(tree)) == 1


def test_missing_values_exits_non_zero(tree):
    (tree / "build/signoff/tiny/spec/values.csv").unlink()
    assert datasheet.main(args(tree)) == 1


def test_unmatched_row_exits_non_zero(tree):
    (tree / "signoff" / "tiny.toml").write_text(PROJECT + '\n[[spec]]\nname = "extra"\nfigure = "amp.x"\nmax = 1\n')
    assert datasheet.main(args(tree)) == 1


def test_pass_outside_its_limit_exits_non_zero(tree):
    write_report(tree / "build/signoff/tiny", tiny_report(), TINY_VALUES + [("gain", "tt temp=27", 39.0, "dB")])
    assert datasheet.main(args(tree)) == 1


def test_no_run_named_exits_non_zero(tree):
    assert datasheet.main(args(tree, run=False)) == 1


def test_missing_markers_exit_non_zero(tree):
    (tree / "doc.md").write_text("# doc without markers\n")
    assert datasheet.main(args(tree)) == 1
    (tree / "doc.md").write_text(MARKED)
    (tree / "readme.md").write_text("# readme without markers\n")
    assert datasheet.main(args(tree, "--readme", str(tree / "readme.md"))) == 1


def test_first_sentence():
    assert datasheet.first_sentence("measured (see a. b. c). Then more.") == "measured (see a. b. c)."
    assert datasheet.first_sentence("1.5 ps. Next") == "1.5 ps."
    assert datasheet.first_sentence("no stop here") == "no stop here"


def test_device_area(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "cellx.spice").write_text(
        "* test cell\n.subckt cellx_leaf a b VDD VSS\nXM1 a b VSS VSS sg13_lv_nmos w=2u l=0.5u m=2\n.ends\n"
        ".subckt cellx a b VDD VSS\nx1 a b VDD VSS cellx_leaf m=3\nXR a b VSS rppd w=1u\n+ l=10u $ comment\n"
        "XC a VSS cap_cmim w=5u l=4u\nXK a b VDD VSS kit_inv\n.ends\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    a = datasheet.device_area("cellx", {"kit_inv": 5.5})
    assert a["mos"] == pytest.approx(6.0) and a["res"] == pytest.approx(10.0)
    assert a["cap"] == pytest.approx(20.0) and a["kit"] == pytest.approx(5.5)
    (tmp_path / "ip" / "celly.spice").write_text(".subckt celly a VSS\nXQ a VSS unknown_model\n.ends\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_area("celly", {})


def test_pending_list_moved_since_the_run(tree):
    # the spur row left signoff/pending after the run, the gain row is (wrongly) still on it, and the
    # lock row's error came with a value from another run
    (tree / "signoff" / "pending").write_text("tiny:spec:gain   left over. More.\nblk:spec:area  1,200 um2.\n")
    write_report(tree / "build/signoff/tiny", tiny_report(), TINY_VALUES + [("lock", "tt", 1.0, "")])
    assert datasheet.main(args(tree)) == 0
    doc = (tree / "doc.md").read_text()
    assert row_line(doc, "gain")[6] == "met (still on signoff/pending)"
    assert row_line(doc, "spur")[6] == ("pending in that run, on signoff/pending no longer: measured, not judged: "
                                        "the record did not settle (attempt 3).")
    lock = row_line(doc, "lock")
    assert lock[2] == "1 (0)"
    assert lock[6].startswith("failed: 1 of 1 runs gave no value")
