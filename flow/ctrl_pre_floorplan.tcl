# ONE-LEVEL FAN-OUT
# The kit's fanout limit of 8 makes the repair chain two or three buffers
# behind the dither buffer. One level of leaf buffers is built here instead,
# and the decision register drives the dither leaves itself. The RTL's state
# select buffers are already one level of at most eight loads each.
# A leaf's net must not share its instance's name, because SPEF reads a node
# of such a net as a pin of the cell and drops the net's wires.
proc split_loads {net pins per_leaf cell prefix} {
  for {set first 0} {$first < [llength $pins]} {incr first $per_leaf} {
    insert_buffer -buffer_cell $cell -net $net -buffer_name $prefix -net_name ${prefix}_out \
      -load_pins [lrange $pins $first [expr {$first + $per_leaf - 1}]]
  }
}

remove_buffers dither_buffer
split_loads decision [get_pins dither_gate*/B1] 6 sg13g2_buf_8 dither_leaf

# GATE ENABLES
# The gate cells latch the decision one gate delay before the state clock
# reaches the flip-flops, so the enables come from Q_N through one inverter,
# which leaves Q to the dither leaves alone.
# make_net leaves a net that connect_pin cannot find, so the database is
# edited directly.
set block [ord::get_db_block]
set enable [odb::dbNet_create $block gate_enable]
set leaf [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_inv_2] enable_leaf]
[$leaf findITerm A] connect [$block findNet decision_n]
[$leaf findITerm Y] connect $enable
foreach term [[$block findNet decision] getITerms] {
  if {[[$term getMTerm] getName] == "SCE"} {
    $term disconnect
    $term connect $enable
  }
}

# SUPPLY PINS
# global_connect skips a dont_touch instance, so the supplies are joined
# before any cell is kept.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# KEPT CELLS
# The delay cell and the buffers are plain buffers to the flow, which
# removes them at floorplan and placement unless they are kept. The last
# gates stay as the co-simulation view draws them.
set_dont_touch [get_cells {state_delay state_stretch state_buffer arc_buffer* state_select* last_gate* dither_leaf* \
  enable_leaf*}]
