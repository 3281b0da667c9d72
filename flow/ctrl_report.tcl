source [file join [file dirname [info script]] ctrl_figures.tcl]

foreach path $argv {
  source $path
}

proc value {corner key} {
  if {![info exists ::measured($corner,$key)]} {
    error "no $key at the $corner corner"
  }
  return [numbers $::measured($corner,$key)]
}

foreach line [list \
  [figure setup_slack_ns [least [list [value slow setup] [value fast setup]]]] \
  [figure hold_slack_ns [least [list [value slow hold] [value fast hold]]]] \
  "route_violations = [format %d [value slow violations]]" \
  "slew_violations = [format %d [expr {[value slow slew] + [value fast slew]}]]" \
  "capacitance_violations = [format %d [expr {[value slow capacitance] + [value fast capacitance]}]]" \
  "max_fanout = [format %d [value slow fanout]]" \
  [figure setup_slack_slow_ns [value slow setup]] \
  [figure setup_slack_fast_ns [value fast setup]] \
  [figure hold_slack_slow_ns [value slow hold]] \
  [figure hold_slack_fast_ns [value fast hold]] \
  [figure state_select_slack_ns [least [list [value slow select] [value fast select]]]] \
  [figure dither_ckd_to_on_ns [value slow dither]] \
  [figure main_ckd_to_on_ns [value slow main]] \
  "state_clock_gates = [format %d [value slow gates]]" \
  "cell_count = [format %d [value slow cells]]" \
  [figure cell_area_um2 [value slow area]]] {
  puts $line
}
