# ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS AND PARASITICS
report_units
report_parasitic_annotation -report_unannotated
puts "== check_setup"
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks

# SLACK
puts "== setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {slew cap} -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -fields {slew cap} -digits 4
puts "== end"
