# Worst slack of the routed design at one corner, and at the slow corner the thr-to-trim delay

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

# thr to trim
# thr's input delay is zero, so the arrival at trim is the path's own delay, derate included.
if {$::env(CHECK) eq "max"} {
  report_checks -from [get_ports {thr[*]}] -to [get_ports {trim[*]}] -path_delay max \
    -fields {slew cap} -digits 3

  # The path ends are read at once, since a later report leaves them invalid.
  set ends [find_timing_paths -from [get_ports {thr[*]}] -to [get_ports {trim[*]}] -path_delay max]
  if {[llength $ends] != 1} {
    error "found [llength $ends] worst thr-to-trim paths, not one"
  }
  set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
  puts "thr_to_trim_ns = [format %.3f $arrival]"
}
