# Routed timing at one corner

# Read the routed netlist and its extraction
read_liberty $::env(PWM_LIBERTY)
read_verilog $::env(PWM_NETLIST)
link_design pwm_gen
read_spef $::env(PWM_SPEF)
read_sdc $::env(PWM_SDC)
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check that every path is constrained
set sta_recovery_removal_checks_enabled 1
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

puts "pwm_timing setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "pwm_timing hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
