# PUKAR controller (rtl/, top pukar_ctrl) through OpenROAD flow scripts on ihp-sg13g2.
# Run by flow/run.sh (make flow, signoff command bench `flow`):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=$(nproc)
# PUKAR_ROOT is the project's root (run.sh passes it; the default is this file's parent folder).
PUKAR_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = pukar_ctrl
export DESIGN_NICKNAME = pukar_ctrl
export PLATFORM        = ihp-sg13g2

# the RTL as tb/run_logic.sh reads it: SystemVerilog through Yosys's read_slang
export VERILOG_FILES = $(addprefix $(PUKAR_ROOT)/rtl/, ctrl_sync.sv ctrl_fcount.sv ctrl_lockdet.sv \
                       ctrl_bsearch.sv ctrl_ofscal.sv ctrl_regs.sv ctrl_seq.sv pukar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
# the RTL's own state encoding kept (no FSM recoding), so that the routed netlist's registers
# are the RTL's, one for one: the equivalence proof (run.sh) then closes by register correspondence
export SYNTH_ARGS = -nofsm
export SDC_FILE = $(PUKAR_ROOT)/flow/constraint.sdc

# Two Liberty corners timed and repaired in one session: slow (1.08 V, 125 C) for setup, fast
# (1.32 V, -40 C) for hold. They lie outside the specification's 1.2 V +-5 %, -40 to 125 C on the
# supply side (the kit's stock libraries are at +-10 %), so they bound it.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold is repaired to 0.1 ns, not to 0: the flow's last slack lay within 25 ps of a one-corner
# sign-off on a small block (signoff help closing), and the locked row flow_hold asks >= 0
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: a small block; 40 % leaves room for the hold buffers and the clock tree
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
# one free site kept on each side of every cell in placement: fewer cells abut, so pin access
# (twice, in global and in detailed routing) and the detailed router's repair of Metal2 spacing and
# shorts take less time (docs/notes/flow.md); 0.65 leaves the placer room for the padded cells
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the tree too: at most 8 sinks a leaf buffer, and root
# buffers every 100 um (50 to 200 served on this kit)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (site 0.48 um wide, rows 3.78 = 9 x 0.42 um high), Metal1 to Metal5;
# global routing with a layer adjustment of 0.3 (signoff help closing: a third of the time)
export MAKE_TRACKS   = $(PUKAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PUKAR_ROOT)/flow/fastroute.tcl

# the kit's fill cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the detailed router's seed, the flow's only one: fixed, so that every run routes alike
export OR_SEED = 7
