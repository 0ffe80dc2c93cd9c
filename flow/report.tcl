set corner $::env(SEQUENCER_CORNER)
set out $::env(SEQUENCER_REPORTS)

read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)

# extraction
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(SEQUENCER_RULES)
write_spef $out/$corner.spef

# the SDC is read ahead of the SPEF, because a load set after the SPEF is timed wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $out/$corner.spef

report_parasitic_annotation -report_unannotated > $out/$corner.annotation.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
check_setup -verbose > $out/$corner.check_setup.rpt

# figures
# openroad gives a huge slack when nothing is constrained, which must not pass as a figure.
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {abs($setup) > 1000 || abs($hold) > 1000} {
  puts "no constrained path at the $corner corner"
  exit 1
}
puts "corner = $corner"
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "timing_endpoints = [sta::endpoint_count]"
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match sg13g2_fill_* [[$inst getMaster] getName]]} { incr cells }
}
puts "cells = $cells"
