# PUKAR: two commands do all on a fresh machine.
#   make loop   the main job: the transistor loop at tt, with docs/plots/lock_tt.png (N=7 or N=9:
#               the loop at 350 or 450 MHz, with docs/plots/lock_tt_n7.png or _n9.png)
#   make test   the tests: the model's pytest suite, then the whole sign-off
# signoff (on PATH) is the project's sign-off; only SIGNOFF PASS is signed off.

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
LOOP   := build/signoff/pukar.sim.loop/spec/loop/tt
N      ?= 8
LOCKPNG := docs/plots/lock_tt$(if $(filter-out 8,$(N)),_n$(N)).png

.PHONY: all venv loop test pytest signoff plots clean lint synth logic layout layout-plot flow flow-plot datasheet

all: test

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/.done

# The transistor loop at the typical corner, run as sign-off runs it. signoff sim exits non-zero
# while any row of the loop bench is unmet or not measured (step_agreement stands in
# signoff/pending), so the job is judged by the bench's own figures: it fails unless the run
# printed locked = 1 and wrote its plot.
loop: venv layout
	-PUKAR_N=$(N) PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/pukar.toml loop --corner tt
	grep -q '^locked = 1$$' $(LOOP)/command.log || { echo "make loop: the loop did not lock (see $(LOOP)/command.log)" >&2; exit 1; }
	cp $(LOOP)/lock.png $(LOCKPNG)

# The tuning-curve plot, from the newest ring-bench run at tt, 27 C under build/signoff.
plots: venv
	$(PY) model/plot_tuning.py

pytest: venv
	$(PY) -m pytest -q tests

# both configurations run, side by side (rlg_core's few short runs beside pukar's long ones: its
# own folders under build/signoff, and it reads the GDS and the extraction that make layout wrote);
# rlg_core's report follows pukar's; the target fails if either is not signed off
signoff: venv layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/rlg_core.toml >build/rlg_core.signoff.log 2>&1 & r=$$!; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/pukar.toml; b=$$?; \
	wait $$r; a=$$?; \
	echo; echo "== signoff run signoff/rlg_core.toml (beside pukar's)"; cat build/rlg_core.signoff.log; \
	test $$a -eq 0 -a $$b -eq 0

test: pytest signoff

clean:
	rm -rf build $(VENV)

# ---- rlg_core's layout: Magic with the kit's generators (layout/rlg_core.tcl), then EXTBlock
# over the rppd resistors (Magic leaves it out; KLayout's Python). Writes build/rlg_core.gds.
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: build/rlg_core.gds build/extracted/rlg_core_sim.spice

build/rlg_core.gds: layout/rlg_core.tcl layout/extblock.py
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rlg_core.tcl </dev/null >build/layout.log 2>&1 || true
	test -s $@ || { tail -20 build/layout.log; echo "make layout: Magic wrote no $@ (build/layout.log)" >&2; exit 1; }
	$(KLAYOUT_PY) layout/extblock.py $@

# The netlist that the PUKAR benches simulate (the rlg_core cell's `extracted` key in
# signoff/pukar.toml): signoff's own extraction (Magic, capacitance only), its parallel fingers
# merged into devices with the multiplier m by layout/merge_fingers.py (567 fingers into 249 devices: the
# simulation time follows the device count). signoff compares it with the schematic and with
# Magic's capacitance.
build/extracted/rlg_core_sim.spice: build/rlg_core.gds layout/merge_fingers.py
	signoff extract signoff/rlg_core.toml rlg_core
	python3 layout/merge_fingers.py build/extracted/rlg_core.spice $@

# docs/plots/layout_rlg_core.png from the GDS
layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py

# ---- the controller (rtl/, tb/) ----
RTL := rtl/ctrl_sync.sv rtl/ctrl_fcount.sv rtl/ctrl_lockdet.sv rtl/ctrl_bsearch.sv \
       rtl/ctrl_ofscal.sv rtl/ctrl_regs.sv rtl/ctrl_seq.sv rtl/pukar_ctrl.sv

# Verilator lint, every warning on
lint:
	verilator --lint-only -Wall --top-module pukar_ctrl $(RTL)

# Yosys synthesis of the controller (generic cells), netlist and statistics under build/logic
synth:
	mkdir -p build/logic
	yosys -q -p "read_slang $(RTL) --top pukar_ctrl; synth -top pukar_ctrl -flatten; \
	  write_verilog -noattr build/logic/pukar_ctrl_syn.v; tee -o build/logic/stat.txt stat"

# lint, synthesis with its latch count, and the self-checking bench, as signoff runs bench logic
logic:
	bash tb/run_logic.sh

# the controller's OpenROAD flow on ihp-sg13g2 and its checks (timing, the kit's DRC deck, the
# routed netlist against the RTL), as signoff runs bench flow; results under build/flow
flow:
	bash flow/run.sh

# docs/plots/flow_pukar_ctrl.png from the flow's final GDS (make flow first)
flow-plot:
	GDS=build/flow/results/ihp-sg13g2/pukar_ctrl/base/6_final.gds PNG=docs/plots/flow_pukar_ctrl.png \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py

# ---- the datasheet ----
# docs/datasheet.md's generated blocks (the rows table, power by block, area, margins from tt to
# ss_hot) and the README's results table, from signoff's reports of a whole run of both
# configurations (make signoff, or CI's). The reports name no commit: RUN names the run, e.g.
#   make datasheet RUN="clean-clone CI run of <hash>, <date>"
REPORT     ?= build/signoff/pukar/report.json
RLG_REPORT ?= build/signoff/rlg_core/report.json
RUN        ?=
datasheet:
	$(PYTHON) docs/datasheet.py --report $(REPORT) --rlg-report $(RLG_REPORT) $(if $(RUN),--run "$(RUN)") \
	  --datasheet docs/datasheet.md --readme README.md
