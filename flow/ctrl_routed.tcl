source [file join [file dirname [info script]] ctrl_figures.tcl]

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set results $::env(CTRL_RESULTS)
set corner $::env(CTRL_CORNER)
set liberty [dict get {slow slow_1p08V_125C fast fast_1p32V_m40C} $corner]

# ROUTED DESIGN
# One corner a session, because a second corner in the same session times
# its cells with the first corner's pin capacitances.
read_liberty $kit/sg13g2_stdcell_$liberty.lib
read_db $results/6_final.odb
set block [ord::get_db_block]

# The SDC names these nets and pins, and an exception on a name that is gone
# would drop without an error.
set decision_nets [get_nets -quiet {decision decision_n}]
set gate_enables [get_pins -quiet ring_gate*/SCE]
if {[llength $decision_nets] != 2 || [llength $gate_enables] == 0} {
  error "the routed netlist has lost the decision nets or the gate enables"
}
read_sdc [file join [file dirname [info script]] ctrl.sdc]
read_spef $results/6_final.spef

# PARASITICS
# A net that the SPEF reader cannot place keeps no wires and times fast, so
# every driver with loads must be annotated in full.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
lassign [annotation_gaps $annotation] unannotated partial
foreach name $unannotated {
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net != "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    lappend partial $name
  }
}
if {[llength $partial] > 0} {
  error "routed wires missing on the nets of [lrange $partial 0 4]"
}

# TIMING
set outputs [get_ports {ON[*]}]
set decision_clock [get_pins decision_register/CLK]
set state_clocks {}
foreach pin [all_registers -clock_pins] {
  if {$pin != $decision_clock} {
    lappend state_clocks $pin
  }
}
set select_ends [concat [all_registers -data_pins] $gate_enables]

set measured [dict create \
  setup [worst_slack max] \
  hold [worst_slack min] \
  select [worst_slack max -through $decision_nets -to $select_ends] \
  slew [sta::max_slew_violation_count] \
  capacitance [sta::max_capacitance_violation_count]]

# SLOW CORNER ONLY
# The CKD to ON budgets hold at the slow corner, and the netlist and the
# route do not depend on the corner.
if {$corner == "slow"} {
  dict set measured dither [latest_arrival -through [get_nets decision] -to $outputs]
  dict set measured main [latest_arrival -from $state_clocks -to $outputs]

  dict set measured gates [check_state_clock $block state_delay sg13g2_dlygate4sd3_1 sg13g2_slgcp_1]
  set unpowered [unpowered_cells $block]
  if {[llength $unpowered] > 0} {
    error "supply pins left open on [lrange $unpowered 0 4]"
  }
  set floating [floating_inputs $block]
  if {[llength $floating] > 0} {
    error "inputs left open on [lrange $floating 0 4]"
  }
  lassign [logic_cells $block] cells area
  dict set measured cells $cells
  dict set measured area $area
  dict set measured fanout [largest_fanout $block]

  drt::check_drc -output_file [file join $results 6_final_drc.rpt]
  set markers [$block findMarkerCategory DRC]
  if {$markers == "NULL"} {
    error "the DRC check left no result"
  }
  dict set measured violations [$markers getMarkerCount]
}

set out [open $::env(CTRL_MEASURED) w]
dict for {key value} $measured {
  puts $out "set measured($corner,$key) [numbers $value]"
}
close $out
