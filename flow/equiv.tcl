# PUKAR controller: the routed netlist against the RTL, as one sequential miter for yosys-abc.
# Run by flow/run.sh: yosys -c flow/equiv.tcl, with the environment
#   EQ_RTL      the RTL files, in read order (as tb/run_logic.sh reads them)
#   EQ_NETLIST  the routed netlist (the flow's 6_final.v, physical-only cells already left out)
#   EQ_LIB      a Liberty file of the kit's cells (their functions; any corner)
#   EQ_AIG      the miter to write (AIGER)
# gold: the RTL as read_slang reads it (proc, flatten; no optimisation). gate: the netlist with each
# cell's Liberty function. Both have their registers legalised the same way (reset-to-0 flops,
# inverters where the reset value is 1), so that all-zero is the reset state of both; clk2fflogic
# then models each clock edge and the asynchronous reset exactly, and the miter's one output is
# high in any step where an output differs. yosys-abc's dprove decides it (run.sh).
foreach v {EQ_RTL EQ_NETLIST EQ_LIB EQ_AIG} {
  if {![info exists ::env($v)]} { error "equiv.tcl: $v not set" }
}

proc legalise {} {
  yosys techmap
  yosys opt -fast
  # reset-to-0 flops on either edge; a reset value of 1 becomes inverters around the flop
  yosys dfflegalize -cell {$_DFF_PN0_} x -cell {$_DFF_NN0_} x
  yosys opt_clean
}

# gold: the RTL
yosys read_slang {*}$::env(EQ_RTL) --top pukar_ctrl
yosys hierarchy -top pukar_ctrl
yosys proc
yosys flatten
legalise
yosys rename pukar_ctrl gold
yosys design -stash gold

# gate: the routed netlist, on the cells' Liberty functions (cells without one, such as antenna
# diodes, have no output and drop out)
yosys read_liberty -ignore_miss_func $::env(EQ_LIB)
yosys read_verilog $::env(EQ_NETLIST)
yosys hierarchy -check -top pukar_ctrl
yosys flatten
legalise
yosys rename pukar_ctrl gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -ignore_gold_x gold gate miter
yosys hierarchy -top miter
yosys clk2fflogic
# every register starts at 0: the reset state of both designs (legalise)
yosys setundef -init -zero
yosys techmap
yosys opt -fast
yosys aigmap
yosys opt_clean
yosys stat
yosys write_aiger -zinit $::env(EQ_AIG)
