set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set corner $::env(CTRL_CORNER)

read_liberty $kit/lib/sg13g2_stdcell_$corner.lib
read_verilog build/ctrl/ring_controller.v
link_design ring_controller
read_sdc flow/ctrl.sdc

# PATHS
report_checks -path_delay max -to [get_ports {ON[*]}] -format full_clock_expanded -digits 3
report_checks -path_delay max -from [get_pins -of_objects [get_cells -of_objects [get_nets decision]] -filter "direction == output"] -to [get_ports {ON[*]}] -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay max -group_path_count 3 -digits 3

# FIGURES
# ON is required 0.8 ns after CKD, so its arrival is 0.8 ns less the slack.
# Each search frees the paths of the one before, so read them at once.
proc worst_arrival {args} {
  set paths [find_timing_paths -path_delay max -to [get_ports {ON[*]}] -group_path_count 100 {*}$args]
  if {[llength $paths] == 0} {
    puts "no timing path to ON"
    exit 1
  }
  set worst -1.0
  foreach path $paths {
    set arrival [expr {0.8 - [get_property $path slack]}]
    if {$arrival > $worst} { set worst $arrival }
  }
  return $worst
}

set decision_pin [get_pins -of_objects [get_nets decision] -filter "direction == output"]
puts "ckd_to_on_ns = [format %.3f [worst_arrival]]"
puts "decision_to_on_ns = [format %.3f [worst_arrival -from $decision_pin]]"
puts "setup_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
