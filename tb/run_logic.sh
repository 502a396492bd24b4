#!/usr/bin/env bash
# PUKAR logic bench (signoff command bench `logic`): the controller in rtl/ and its
# self-checking bench in tb/. Three steps, each of which must run:
#   1. Verilator lint with -Wall on rtl/ (every warning counts: lint_warnings)
#   2. Yosys synthesis (read_slang, synth) and the latches left in the netlist (latches)
#   3. the bench under Icarus (failures, checks)
# Prints "name = number" for failures, checks, lint_warnings, latches. Exits non-zero when a
# step cannot run (missing tool, compile error, no figure in its output); a figure that
# misses its limit is left to the limits.
set -u
cd "$(dirname "$0")/.."
OUT="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$OUT"
TOP=pukar_ctrl
RTL=(rtl/ctrl_sync.sv rtl/ctrl_fcount.sv rtl/ctrl_lockdet.sv rtl/ctrl_bsearch.sv
     rtl/ctrl_ofscal.sv rtl/ctrl_regs.sv rtl/ctrl_seq.sv rtl/pukar_ctrl.sv)
TB=(tb/pukar_plant.sv tb/tb_pukar_ctrl.sv)

die() { echo "run_logic: $*" >&2; exit 2; }
for t in verilator yosys iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || die "$t not on PATH"
done
for f in "${RTL[@]}" "${TB[@]}"; do [ -f "$f" ] || die "missing $f"; done

# 1. lint: the exit status says whether it ran; warnings are counted from its output
verilator --lint-only -Wall -Wno-fatal --top-module "$TOP" "${RTL[@]}" >"$OUT/lint.log" 2>&1
rc=$?
lint_warnings=$(grep -c '^%Warning' "$OUT/lint.log")
lint_errors=$(grep -c '^%Error' "$OUT/lint.log")
[ "$rc" -eq 0 ] && [ "$lint_errors" -eq 0 ] || { cat "$OUT/lint.log" >&2; die "verilator lint failed (exit $rc)"; }
grep '^%Warning' "$OUT/lint.log" || true

# 2. synthesis: count latch cells of the synthesised netlist
yosys -q -l "$OUT/synth.log" -p "read_slang ${RTL[*]} --top $TOP; synth -top $TOP -flatten; \
  write_json $OUT/${TOP}_syn.json; tee -o $OUT/stat.txt stat" >/dev/null 2>&1 \
  || { tail -20 "$OUT/synth.log" >&2; die "yosys synthesis failed"; }
[ -s "$OUT/${TOP}_syn.json" ] || die "no synthesised netlist"
grep -q 'cells' "$OUT/stat.txt" || die "no cell statistics from yosys"
latches=$(grep -oE '"type": "\$_?(DLATCH|dlatch|SR|sr|DLATCHSR|dlatchsr|adlatch)[A-Za-z0-9_]*"' \
          "$OUT/${TOP}_syn.json" | wc -l)
cells=$(grep -oE '"type": "[^"]*"' "$OUT/${TOP}_syn.json" | wc -l)
[ "$cells" -gt 0 ] || die "the synthesised netlist has no cells"

# 3. the self-checking bench
iverilog -g2012 -o "$OUT/tb.vvp" -s tb_pukar_ctrl "${TB[@]}" "${RTL[@]}" >"$OUT/iverilog.log" 2>&1 \
  || { cat "$OUT/iverilog.log" >&2; die "iverilog failed"; }
vvp -n "$OUT/tb.vvp" >"$OUT/bench.log" 2>&1 || { tail -20 "$OUT/bench.log" >&2; die "vvp failed"; }
grep -E '^(FAIL|info)' "$OUT/bench.log" || true
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$OUT/bench.log" | tail -1)
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$OUT/bench.log" | tail -1)
[ -n "$failures" ] && [ -n "$checks" ] || die "the bench printed no failures / checks line"

echo "synth_cells = $cells"
echo "failures = $failures"
echo "checks = $checks"
echo "lint_warnings = $lint_warnings"
echo "latches = $latches"
