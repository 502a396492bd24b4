# PUKAR controller: the routed design's figures, for flow/run.sh. Reads the flow's final database,
# its SDC and the OpenRCX parasitics that the flow extracted from the routed wires, times the slow
# and the fast Liberty corner in one session, and prints "name = value" lines:
#   setup_slack_ns  worst setup (and recovery) slack at the slow corner
#   hold_slack_ns   worst hold (and removal) slack at the fast corner
#   core_area_um2   the core's area (the rows' box inside the power ring)
#   cell_count      standard cells in the routed netlist, fill cells aside
#   rlg_en_setup_ns, rlg_en_hold_ns  setup (slow) and hold (fast) slack of RLG_EN's own flop, which
#                   clk_ref's falling edge clocks (review F16): the half-period path from the
#                   rising edge's logic; rlg_en_negedge_flops counts the flops on RLG_EN's net that
#                   the falling edge clocks (1: the RTL's negedge flop survived synthesis)
# plus the same slacks at the other corner, for the log; and writes the routed netlist as CDL for the
# kit's LVS deck (run.sh).
# Environment: RESULTS (the flow's results folder), SLOW_LIB, FAST_LIB, SETRC (the platform's
# setRC.tcl), CDL_MASTERS (the cells' CDL), CDL_OUT (the netlist to write).
foreach v {RESULTS SLOW_LIB FAST_LIB SETRC CDL_MASTERS CDL_OUT} {
  if {![info exists ::env($v)]} { puts stderr "report.tcl: $v not set"; exit 2 }
}
set res $::env(RESULTS)
foreach f [list $res/6_final.odb $res/6_final.sdc $res/6_final.spef] {
  if {![file exists $f]} { puts stderr "report.tcl: missing $f"; exit 2 }
}

read_db $res/6_final.odb
write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $res/6_final.sdc
source $::env(SETRC)
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]

# every register and port path must be constrained, or the slacks below say nothing of it
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== worst setup paths, slow corner"
report_checks -path_delay max -corner slow -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== worst hold paths, fast corner"
report_checks -path_delay min -corner fast -group_path_count 3 -fields {slew cap fanout} -digits 3

# worst slack of one corner, in the SDC's unit (ns); recovery and removal checks included
proc worst {minmax corner} {
  return [sta::worst_slack -$minmax -corner $corner]
}
set setup_slow [worst max slow]
set hold_fast  [worst min fast]
set setup_fast [worst max fast]
set hold_slow  [worst min slow]

# RLG_EN's flop: the register that drives the port (through the output buffer), found by its name;
# Yosys names a flop of negative-edge clock and reset $_DFF_NN0_
set rlg_ff [get_cells -quiet {RLG_EN*_DFF_NN*}]
set n_rlg [llength $rlg_ff]
if {$n_rlg != 1} { puts stderr "report.tcl: $n_rlg negative-edge flops named RLG_EN (one expected)"; exit 2 }
set rlg_d [get_pins [get_full_name $rlg_ff]/D]
# each path's slack is read before the next search (a later find_timing_paths frees the earlier ends)
set p_max [find_timing_paths -to $rlg_d -path_delay max -corner slow]
if {[llength $p_max] != 1} { puts stderr "report.tcl: no timed setup path to RLG_EN's flop"; exit 2 }
set rlg_setup [get_property [lindex $p_max 0] slack]
set p_min [find_timing_paths -to $rlg_d -path_delay min -corner fast]
if {[llength $p_min] != 1} { puts stderr "report.tcl: no timed hold path to RLG_EN's flop"; exit 2 }
set rlg_hold  [get_property [lindex $p_min 0] slack]
puts "== the half-period path into RLG_EN's flop (falling edge), slow corner"
report_checks -to $rlg_d -path_delay max -corner slow -digits 3

set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]
set cells 0
set fills 0
foreach inst [$block getInsts] {
  if {[string match sg13g2_fill_* [[$inst getMaster] getName]]} { incr fills } else { incr cells }
}

puts "== figures"
puts [format "setup_slack_ns = %.3f" $setup_slow]
puts [format "hold_slack_ns = %.3f" $hold_fast]
puts [format "setup_slack_fast_ns = %.3f" $setup_fast]
puts [format "hold_slack_slow_ns = %.3f" $hold_slow]
puts [format "core_area_um2 = %.1f" $core_area]
puts "cell_count = $cells"
puts [format "rlg_en_setup_ns = %.3f" $rlg_setup]
puts [format "rlg_en_hold_ns = %.3f" $rlg_hold]
puts "rlg_en_negedge_flops = $n_rlg"
puts "fill_cells = $fills"
