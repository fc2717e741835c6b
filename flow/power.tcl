# Power of the routed logic in one mode, with the activity of a gate-level run of that mode

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_spef $::env(SPEF)
source $::env(SDC)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation

report_power -digits 3
report_power -instances [get_cells *] -digits 3
report_power -format json -digits 6 > $::env(JSON)

# Input nets
# report_power leaves out the nets that the ports drive, since their drivers sit outside
# the logic. We add them, since clk_cal and q toggle them in every mode.
set volts $::env(VOLTS)
set total 0.0
foreach port [get_ports -quiet *] {
  if {[get_property $port direction] ne "input"} continue
  set name [get_property $port full_name]
  set pin [sta::find_pin $name]
  set net [sta::find_net $name]
  if {$pin eq "NULL" || $pin eq "" || $net eq "NULL" || $net eq ""} {
    error "no pin or net for input $name"
  }
  set density [lindex [get_property $pin activity] 0]
  set farads [$net capacitance [sta::cmd_scene] max]
  set watts [expr {0.5 * $farads * $volts * $volts * $density}]
  puts [format "input net %-8s %7.2f fF %10.4g transitions/s %8.3f uW" $name \
    [expr {$farads * 1e15}] $density [expr {$watts * 1e6}]]
  set total [expr {$total + $watts}]
}
puts "input_nets_w = [format %.6e $total]"
