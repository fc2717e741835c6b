# Worst slack of the routed design at one corner

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_spef $::env(SPEF)
source $::env(SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay $::env(CHECK) -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -violators

set slack [sta::worst_slack -$::env(CHECK)]
if {$slack > 1e20 || $slack < -1e20} {
  error "no constrained path"
}
puts "worst_slack_ns = [format %.3f $slack]"
