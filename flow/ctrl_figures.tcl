# FIGURES
proc numbers {values} {
  if {[llength $values] == 0} {
    error "no value"
  }
  foreach value $values {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
      error "not a number: '$value'"
    }
  }
  return $values
}

proc least {values} {
  return [tcl::mathfunc::min {*}[numbers $values]]
}

proc greatest {values} {
  return [tcl::mathfunc::max {*}[numbers $values]]
}

proc figure {name value} {
  return "$name = [format %.3f [numbers $value]]"
}

# PATHS
# Both searches give slack and arrival in ns, the SDC's unit. A search that
# finds no path is an error, so a renamed net cannot pass as met.
proc worst_slack {min_max args} {
  set paths [find_timing_paths -path_delay $min_max -group_path_count 1 {*}$args]
  if {[llength $paths] == 0} {
    error "no $min_max path for $args"
  }
  set slacks {}
  foreach path $paths {
    lappend slacks [get_property $path slack]
  }
  return [least $slacks]
}

proc latest_arrival {args} {
  set paths [find_timing_paths -path_delay max -group_path_count 200 {*}$args]
  if {[llength $paths] == 0} {
    error "no path for $args"
  }
  set arrivals {}
  foreach path $paths {
    lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
  }
  return [greatest $arrivals]
}

# STATE CLOCK
# The kit delay cell must sit between CKD and every clock-gate cell, with
# nothing but buffers on either side of it.
proc is_buffer {inst} {
  return [regexp {^sg13g2_buf_[0-9]+$} [[$inst getMaster] getName]]
}

proc output_net {inst} {
  foreach term [$inst getITerms] {
    if {[$term isOutputSignal]} {
      return [$term getNet]
    }
  }
  return NULL
}

proc clock_sinks {net} {
  set sinks {}
  foreach term [$net getITerms] {
    if {![$term isInputSignal]} {
      continue
    }
    set inst [$term getInst]
    set next [output_net $inst]
    if {[is_buffer $inst] && $next != "NULL"} {
      lappend sinks {*}[clock_sinks $next]
    } else {
      lappend sinks "[$inst getName]/[[$term getMTerm] getName]"
    }
  }
  return $sinks
}

proc check_state_clock {block delay_name delay_master gate_master} {
  set delay [$block findInst $delay_name]
  if {$delay == "NULL"} {
    error "no $delay_name in the netlist"
  }
  if {[[$delay getMaster] getName] != $delay_master} {
    error "$delay_name is a [[$delay getMaster] getName], not a $delay_master"
  }

  set input [[$delay findITerm A] getNet]
  while {$input != "NULL" && [llength [$input getBTerms]] == 0} {
    set driver NULL
    foreach term [$input getITerms] {
      if {[$term isOutputSignal]} {
        set driver [$term getInst]
      }
    }
    if {$driver == "NULL" || ![is_buffer $driver]} {
      error "$delay_name/A is not driven from a port through buffers"
    }
    set input [[$driver findITerm A] getNet]
  }
  if {$input == "NULL" || [[lindex [$input getBTerms] 0] getName] != "CKD"} {
    error "$delay_name/A is not on CKD"
  }

  set sinks [clock_sinks [output_net $delay]]
  set gates 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] != $gate_master} {
      continue
    }
    if {[lsearch -exact $sinks "[$inst getName]/CLK"] < 0} {
      error "[$inst getName] is not clocked through $delay_name"
    }
    incr gates
  }
  if {$gates == 0} {
    error "no $gate_master in the netlist"
  }
  return $gates
}

# CELLS
proc floating_inputs {block} {
  set names {}
  foreach inst [$block getInsts] {
    foreach term [$inst getITerms] {
      if {[$term isInputSignal] && [$term getNet] == "NULL"} {
        lappend names "[$inst getName]/[[$term getMTerm] getName]"
      }
    }
  }
  return $names
}

proc unpowered_cells {block} {
  set names {}
  foreach inst [$block getInsts] {
    foreach term [$inst getITerms] {
      if {[[$term getMTerm] getSigType] in {POWER GROUND} && [$term getNet] == "NULL"} {
        lappend names [$inst getName]
        break
      }
    }
  }
  return $names
}

proc largest_fanout {block} {
  set fanouts {}
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    set loads 0
    foreach port [$net getBTerms] {
      if {[$port getIoType] == "OUTPUT"} {
        incr loads
      }
    }
    foreach term [$net getITerms] {
      if {[$term isInputSignal]} {
        incr loads
      }
    }
    lappend fanouts $loads
  }
  return [greatest $fanouts]
}

proc logic_cells {block} {
  set count 0
  set area 0.0
  set unit [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
      continue
    }
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
  }
  return [list $count $area]
}

# PARASITICS
# The drivers that report_parasitic_annotation -report_unannotated lists, as
# two lists: unannotated and partially annotated.
proc annotation_gaps {text} {
  set gaps [dict create unannotated {} partial {}]
  set section ""
  set found 0
  foreach line [split $text \n] {
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
      set section [expr {$kind == "unannotated" ? "unannotated" : "partial"}]
      set expected($section) $count
      incr found
    } elseif {[regexp {^ (\S+)$} $line -> pin]} {
      if {$section == ""} {
        error "driver before any count: '$line'"
      }
      dict lappend gaps $section $pin
    } elseif {[regexp {^  \S+$} $line] || [string trim $line] == ""} {
      continue
    } else {
      error "unreadable annotation line: '$line'"
    }
  }
  if {$found != 2} {
    error "the annotation report has $found of its 2 counts"
  }
  foreach section {unannotated partial} {
    if {[llength [dict get $gaps $section]] != $expected($section)} {
      error "the annotation report counts $expected($section) $section drivers and lists [llength [dict get $gaps $section]]"
    }
  }
  return [list [dict get $gaps unannotated] [dict get $gaps partial]]
}
