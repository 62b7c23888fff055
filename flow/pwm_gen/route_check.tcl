# Routing checks on the final database
read_db $::env(PWM_ODB)

# Count nets that join pins but carry no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "pwm_route nets [llength [[ord::get_db_block] getNets]]"
puts "pwm_route unrouted $unrouted"

# Count antenna violations
set antenna [check_antennas -verbose]
puts "pwm_route antenna $antenna"
