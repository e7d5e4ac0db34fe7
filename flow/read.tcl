# Routed sequencer at one library corner

# design, one library only
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

if { ![design_is_routed] } {
  error "the design has unrouted nets"
}
puts "figure corner $::env(FLOW_CORNER)"
puts "figure libraries [llength [get_libs *]]"
# check_setup returns 1 when it finds no unclocked or unconstrained path
puts "figure constraints_clean [check_setup -verbose]"

# layout
set block [ord::get_db_block]
set markers [$block findMarkerCategory DRC]
if { $markers == "NULL" } {
  error "6_final.odb holds no DRC markers from the detailed router"
}
puts "figure routing_drc [$markers getMarkerCount]"
puts "figure antenna_nets [check_antennas]"

# electrical limits
# report_check_types comes first: the fanout count crashes without it.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure max_slew [sta::max_slew_violation_count]"
puts "figure max_capacitance [sta::max_capacitance_violation_count]"
puts "figure max_fanout [sta::max_fanout_violation_count]"

# timing
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "figure setup_endpoints [sta::endpoint_violation_count max]"
puts "figure hold_endpoints [sta::endpoint_violation_count min]"
puts "figure setup_slack [format %.4f [worst_slack -max]]"
puts "figure hold_slack [format %.4f [worst_slack -min]]"
