# Sign-off timing of the routed trim register at one corner

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack and every endpoint
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format end -group_path_count 10000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 10000 -endpoint_path_count 1 -digits 4

# Derate as applied
# We time one register's clock-to-output arc with the derate and again after removing it, so the
# ratio is the derate that the timer used, whatever the SDC text said.
set clock_pin [lindex [all_registers -edge_triggered -clock_pins] 0]
set register [get_cells -of_objects $clock_pin]
set output_pin [lindex [get_pins -of_objects $register -filter "direction == output"] 0]

proc clock_to_output { min_max } {
  global clock_pin output_pin
  return [expr {[get_property $output_pin arrival_${min_max}_rise]
    - [get_property $clock_pin arrival_${min_max}_rise]}]
}

set derated_max [clock_to_output max]
set derated_min [clock_to_output min]
unset_timing_derate
puts [format "clock_to_output max derated %.6f plain %.6f" $derated_max [clock_to_output max]]
puts [format "clock_to_output min derated %.6f plain %.6f" $derated_min [clock_to_output min]]
