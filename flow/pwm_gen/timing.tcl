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

# Stop on any unclocked register or unconstrained port
set sta_recovery_removal_checks_enabled 1
if {![check_setup -verbose]} {
  error "check_setup found paths without constraints"
}

# Report the worst paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# Print the worst slacks, which must come from constrained paths
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {$setup > 1e6 || $hold > 1e6} {
  error "no constrained path"
}
puts "pwm_timing setup [format %.4f $setup]"
puts "pwm_timing hold [format %.4f $hold]"
