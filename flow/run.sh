#!/usr/bin/env bash
# PUKAR controller flow (signoff command bench `flow`; make flow): rtl/ (top pukar_ctrl) through
# OpenROAD flow scripts on ihp-sg13g2 (flow/config.mk, flow/constraint.sdc), then on its results:
#   1. timing of the routed design, with the parasitics that the flow extracted (flow/report.tcl):
#      setup_slack_ns (slow Liberty corner), hold_slack_ns (fast), core_area_um2, cell_count, and
#      rlg_en_setup_ns / rlg_en_hold_ns, RLG_EN's flop on clk_ref's falling edge (review F16): its
#      half-period path (report.tcl fails unless exactly one negative-edge flop drives RLG_EN)
#   2. the kit's KLayout DRC deck (run_drc.py) on the final GDS: drc_errors, the kit's default rule
#      set (main tables and the extra rules) without its density rules; density_errors, the density
#      rules alone (global minimum densities, which the chip's fill is to meet; printed, judged by
#      no row: docs/notes/flow.md)
#   3. the routed netlist (6_final.v) against the RTL as read_slang reads it (flow/equiv.tcl, then
#      yosys-abc's dprove): equiv_fail = 0 when proved equal, 1 when a difference is found
#   4. the kit's KLayout LVS deck (run_lvs.py, deep mode) on the final GDS against the routed netlist
#      as CDL (OpenROAD's write_cdl, its case-twin nets renamed: flow/cdl_nocase.py):
#      lvs_mismatch = 0 when the netlists match, 1 when they do not
# It prints "name = value" lines at the end, once every step has run. A missing tool or file, a
# crash, an unparsed report or an undecided proof exits non-zero, and prints no figure.
# Work folder: $SIGNOFF_DIR when signoff runs it (each run starts empty there, so that no figure
# can come from an earlier run's results, and the logs sit beside signoff's own), else build/flow,
# emptied first for the same reason. Threads: nproc (the cores this process may use).
set -euo pipefail
shopt -s inherit_errexit
cd "$(dirname "$0")/.."
ROOT=$PWD
WORK="${SIGNOFF_DIR:-build/flow}"
case "$WORK" in /*) ;; *) WORK="$ROOT/$WORK" ;; esac

die() { echo "flow/run.sh: $*" >&2; exit 2; }

: "${FLOW_HOME:?FLOW_HOME not set (OpenROAD flow scripts)}"
: "${PDK_ROOT:?PDK_ROOT not set}"
KPY="${PYTHON_EXE:-python3}"
for t in make openroad yosys yosys-abc klayout nproc; do
  command -v "$t" >/dev/null 2>&1 || die "$t not on PATH"
done
"$KPY" -c 'import klayout.db' 2>/dev/null || die "$KPY has no klayout module (the kit's DRC deck needs it)"
PLAT="$FLOW_HOME/platforms/ihp-sg13g2"
DRC_PY="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
LVS_PY="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
CDL_CELLS="$PLAT/cdl/sg13g2_stdcell.cdl"
SLOW_LIB="$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB="$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
RTL=(rtl/ctrl_sync.sv rtl/ctrl_fcount.sv rtl/ctrl_lockdet.sv rtl/ctrl_bsearch.sv
     rtl/ctrl_ofscal.sv rtl/ctrl_regs.sv rtl/ctrl_seq.sv rtl/pukar_ctrl.sv)
for f in "$FLOW_HOME/Makefile" "$PLAT/config.mk" "$PLAT/setRC.tcl" "$DRC_PY" "$LVS_PY" "$CDL_CELLS" \
         "$SLOW_LIB" "$FAST_LIB" flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
         flow/fastroute.tcl flow/report.tcl flow/equiv.tcl flow/cdl_nocase.py "${RTL[@]}"; do
  [ -f "$f" ] || die "missing $f"
done
NCORES=$(nproc)

mkdir -p "$WORK"
rm -rf "$WORK"/{results,logs,reports,objects,drc,density,equiv,lvs}
RES="$WORK/results/ihp-sg13g2/pukar_ctrl/base"

# ---- the flow: synthesis to the final GDS, with the flow's own extraction and report ----------
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" PUKAR_ROOT="$ROOT" \
     WORK_HOME="$WORK" NUM_CORES="$NCORES" finish >"$WORK/flow.log" 2>&1 \
  || { tail -30 "$WORK/flow.log" >&2; die "the flow failed (see $WORK/flow.log)"; }
for f in 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef; do
  [ -s "$RES/$f" ] || die "the flow wrote no $f"
done

# ---- 1. timing, area and cells of the routed design ---------------------------------------------
mkdir -p "$WORK/lvs"
RESULTS="$RES" SLOW_LIB="$SLOW_LIB" FAST_LIB="$FAST_LIB" SETRC="$PLAT/setRC.tcl" \
  CDL_MASTERS="$CDL_CELLS" CDL_OUT="$WORK/lvs/6_final.cdl" \
  openroad -no_init -no_splash -threads "$NCORES" -exit flow/report.tcl >"$WORK/report.log" 2>&1 \
  || { tail -20 "$WORK/report.log" >&2; die "the timing report failed (see $WORK/report.log)"; }
if grep -q '^Error' "$WORK/report.log"; then die "the timing report has errors (see $WORK/report.log)"; fi
# check_setup prints nothing when every endpoint is constrained and no clock is missing; anything
# it prints leaves paths untimed, so the slacks would say nothing of them
findings=$(sed -n '/^== check_setup$/,/^== worst setup paths/p' "$WORK/report.log" | sed '1d;$d')
grep -q '^== check_setup$' "$WORK/report.log" || die "no check_setup section in $WORK/report.log"
[ -z "$findings" ] || { printf '%s\n' "$findings" | head -20 >&2; die "the SDC leaves paths untimed (check_setup)"; }
num='-?[0-9]+(\.[0-9]+)?'
fig() {  # fig NAME FILE: the value printed as "NAME = number", exactly once
  local v
  v=$(grep -E "^$1 = $num\$" "$2" | sed -E "s/^$1 = //" || true)
  [ -n "$v" ] && [ "$(printf '%s\n' "$v" | wc -l)" -eq 1 ] || die "no single '$1' in $2"
  printf '%s' "$v"
}
setup=$(fig setup_slack_ns "$WORK/report.log")
hold=$(fig hold_slack_ns "$WORK/report.log")
setup_fast=$(fig setup_slack_fast_ns "$WORK/report.log")
hold_slow=$(fig hold_slack_slow_ns "$WORK/report.log")
area=$(fig core_area_um2 "$WORK/report.log")
cells=$(fig cell_count "$WORK/report.log")
rlg_setup=$(fig rlg_en_setup_ns "$WORK/report.log")
rlg_hold=$(fig rlg_en_hold_ns "$WORK/report.log")

# ---- 2. the kit's DRC deck on the final GDS ----------------------------------------------------
# count the items of a KLayout report database; it must exist and parse
lyrdb_items() {
  "$KPY" - "$1" <<'EOF'
import sys, xml.etree.ElementTree as ET
root = ET.parse(sys.argv[1]).getroot()
items = root.find("items")
if items is None:
    sys.exit("no <items> in " + sys.argv[1])
print(len(items.findall("item")))
EOF
}
# run_drc.py exits 1 both for violations and for some failures, and in its parallel mode logs a
# failed part and merges the others: judge by its log and its report, not by its exit status
drc() {  # drc FOLDER OPTIONS...: run the deck, print the count of its violations
  local dir="$1"; shift
  "$KPY" "$DRC_PY" --path="$RES/6_final.gds" --topcell=pukar_ctrl --run_dir="$dir" \
     --mp="$NCORES" --density_thr="$NCORES" "$@" >"$dir.log" 2>&1 || true
  grep -q 'Total DRC Run time' "$dir.log" || { tail -20 "$dir.log" >&2; die "the DRC deck did not finish (see $dir.log)"; }
  ! grep -qiE 'exception|Traceback|did not generate' "$dir.log" || { tail -20 "$dir.log" >&2; die "a DRC part failed (see $dir.log)"; }
  local db
  db=$(ls "$dir"/*.lyrdb 2>/dev/null | head -2 || true)
  [ "$(printf '%s\n' "$db" | grep -c .)" -eq 1 ] || die "expected one merged report in $dir, found: $db"
  lyrdb_items "$db" || die "unreadable DRC report $db"
}
drc_errors=$(drc "$WORK/drc" --no_density)
density_errors=$(drc "$WORK/density" --density_only)

# ---- 3. the routed netlist against the RTL -----------------------------------------------------
mkdir -p "$WORK/equiv"
EQ_RTL="${RTL[*]}" EQ_NETLIST="$RES/6_final.v" EQ_LIB="$SLOW_LIB" EQ_AIG="$WORK/equiv/miter.aig" \
  yosys -q -l "$WORK/equiv/yosys.log" -c flow/equiv.tcl >/dev/null 2>&1 \
  || { tail -20 "$WORK/equiv/yosys.log" >&2; die "the miter was not built (see $WORK/equiv/yosys.log)"; }
[ -s "$WORK/equiv/miter.aig" ] || die "no miter written"
# dprove: bounded search for a difference, register correspondence, induction, interpolation and
# PDR; its verdict is one of three lines. The time-out bounds a hung proof (undecided: fails).
timeout 600 yosys-abc -c "read_aiger $WORK/equiv/miter.aig; print_stats; dprove -v" \
  >"$WORK/equiv/abc.log" 2>&1 || { tail -20 "$WORK/equiv/abc.log" >&2; die "yosys-abc failed or timed out"; }
if grep -q '^Networks are equivalent' "$WORK/equiv/abc.log"; then
  equiv_fail=0
elif grep -q '^Networks are not equivalent' "$WORK/equiv/abc.log"; then
  equiv_fail=1
  grep -iE 'asserted|counter' "$WORK/equiv/abc.log" >&2 || true
else
  tail -20 "$WORK/equiv/abc.log" >&2
  die "the equivalence proof is undecided (see $WORK/equiv/abc.log)"
fi

# ---- 4. the kit's LVS deck ---------------------------------------------------------------------
[ -s "$WORK/lvs/6_final.cdl" ] || die "no CDL netlist written"
"$KPY" flow/cdl_nocase.py "$WORK/lvs/6_final.cdl" "$WORK/lvs/6_final_nocase.cdl" pukar_ctrl \
  >"$WORK/lvs/cdl_nocase.log" 2>&1 || { cat "$WORK/lvs/cdl_nocase.log" >&2; die "CDL conversion failed"; }
cat "$WORK/lvs/6_final_nocase.cdl" "$CDL_CELLS" >"$WORK/lvs/pukar_ctrl.cdl"
# the verdict is read from run_lvs.py's summary line; a run that prints neither verdict fails
"$KPY" "$LVS_PY" --layout="$RES/6_final.gds" --netlist="$WORK/lvs/pukar_ctrl.cdl" --topcell=pukar_ctrl \
  --run_mode=deep --run_dir="$WORK/lvs/run" >"$WORK/lvs/lvs.log" 2>&1 || true
if grep -q 'Comparison mode: PASS (netlists match)' "$WORK/lvs/lvs.log"; then
  lvs_mismatch=0
elif grep -q 'Comparison mode: FAIL (netlists do not match)' "$WORK/lvs/lvs.log"; then
  lvs_mismatch=1
else
  tail -20 "$WORK/lvs/lvs.log" >&2
  die "the LVS deck gave no verdict (see $WORK/lvs/lvs.log)"
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "drc_errors = $drc_errors"
echo "density_errors = $density_errors"
echo "equiv_fail = $equiv_fail"
echo "lvs_mismatch = $lvs_mismatch"
echo "core_area_um2 = $area"
echo "cell_count = $cells"
echo "rlg_en_setup_ns = $rlg_setup"
echo "rlg_en_hold_ns = $rlg_hold"
