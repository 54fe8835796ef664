set results $::env(FLOW_RESULTS)

# DESIGN
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_verilog $results/6_final.v
link_design channel_logic

# The flow extracts one set of parasitics, so both corners read it. OpenROAD's own reader drops the nets
# named after a bit of comp, so the netlist is timed in OpenSTA.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# TIMING
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"

report_checks -path_delay max -group_path_count 5 -format end > $::env(FLOW_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format end > $::env(FLOW_REPORTS)/hold.rpt
report_checks -path_delay min_max -fields {slew cap fanout} > $::env(FLOW_REPORTS)/paths.rpt
