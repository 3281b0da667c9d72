set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set corner $::env(CTRL_CORNER)

read_liberty $kit/lib/sg13g2_stdcell_$corner.lib
read_verilog build/ctrl/ring_controller.v
link_design ring_controller
read_sdc flow/ctrl.sdc

set decision_net [get_nets decision]
set decision_nets [get_nets {decision decision_n}]
set decision_clock_pin [get_pins -of_objects [get_cells -of_objects [get_pins -of_objects $decision_net -filter "direction == output"]] -filter "name == CLK"]
set state_clock_pins [get_pins -of_objects [get_nets ring_clock*] -filter "direction == input"]
set gate_enables [get_pins ring_gate*/SCE]
set outputs [get_ports {ON[*]}]

# PATHS
report_checks -path_delay max -through $decision_net -to $outputs -format full_clock_expanded -digits 3
report_checks -path_delay max -from $state_clock_pins -to $outputs -format full_clock_expanded -digits 3
report_checks -path_delay max -through $decision_nets -to [concat [all_registers -data_pins] $gate_enables] \
  -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay max -group_path_count 3 -digits 3

# FIGURES
# Each search frees the paths of the one before, so read them at once.
proc worst {what args} {
  set paths [find_timing_paths -path_delay max -group_path_count 200 {*}$args]
  if {[llength $paths] == 0} {
    puts "no timing path for $what"
    exit 1
  }
  set arrival -1e9
  set slack 1e9
  foreach path $paths {
    set end [lindex [get_property $path points] end]
    set arrival [expr {max($arrival, [get_property $end arrival])}]
    set slack [expr {min($slack, [get_property $path slack])}]
  }
  return [list $arrival $slack]
}

lassign [worst "the dither pair" -through $decision_net -to $outputs] dither_arrival dither_slack
lassign [worst "the main code" -from $state_clock_pins -to $outputs] main_arrival main_slack
lassign [worst "the state select" -through $decision_nets -to [concat [all_registers -data_pins] $gate_enables]] \
  select_arrival select_slack

set state_clock_lag 1e9
foreach pin [get_pins ring_gate*/GCLK] {
  set state_clock_lag [expr {min($state_clock_lag, [get_property $pin arrival_min_rise])}]
}
set state_clock_lag [expr {$state_clock_lag - [get_property $decision_clock_pin arrival_max_rise]}]

puts "dither_ckd_to_on_ns = [format %.3f $dither_arrival]"
puts "main_ckd_to_on_ns = [format %.3f $main_arrival]"
puts "state_clock_lag_ns = [format %.3f $state_clock_lag]"
puts "state_select_slack_ns = [format %.3f $select_slack]"
puts "setup_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
