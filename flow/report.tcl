# PUKAR controller: the routed design's figures, for flow/run.sh. Reads the flow's final database,
# its SDC and the OpenRCX parasitics that the flow extracted from the routed wires, times the slow
# and the fast Liberty corner in one session, and prints "name = value" lines:
#   setup_slack_ns  worst setup (and recovery) slack at the slow corner
#   hold_slack_ns   worst hold (and removal) slack at the fast corner
#   core_area_um2   the core's area (the rows' box inside the power ring)
#   cell_count      standard cells in the routed netlist, fill cells aside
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
puts "fill_cells = $fills"
