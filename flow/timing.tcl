# openroad -exit flow/timing.tcl, with FLOW_RESULTS, FLOW_CORNER and FLOW_LIBERTY set

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc [file join [file dirname [info script]] sar_logic.sdc]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

puts "corner: $corner"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
