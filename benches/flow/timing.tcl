# Routed timing of the test register at one corner
set corner $::env(REGISTER_CORNER)
set scale $::env(REGISTER_RC_SCALE)

# Routed design and the corner's Liberty
read_db $::env(REGISTER_RESULTS)/6_final.odb
read_liberty $::env(REGISTER_LIBERTY)

# Constraints as after the tree, loads before the parasitics
set ::clock_tree_built 1
source $::env(REGISTER_SDC)

# Extract the routed wires and scale them to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(REGISTER_WORK)/6_final_$corner.spef
read_spef $::env(REGISTER_WORK)/6_final_$corner.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation

# Stop on an unconstrained endpoint or an unclocked register
puts "timing of the routed register at the $corner corner"
if {![check_setup -verbose]} {
    puts "check_setup found paths that the slack would not cover"
    exit 1
}

# Report the paths that set the slack
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slack of each side and the antenna count
set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold [sta::format_time [sta::worst_slack_cmd min] 4]
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "antenna_violations = [check_antennas]"
