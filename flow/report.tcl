read_liberty $::env(LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# the detailed router keeps its violations as markers in the database
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  error "the final database holds no DRC marker category from the detailed router"
}

puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
puts "routing_drc_violations = [$category getMarkerCount]"
puts "antenna_violations = [check_antennas]"
