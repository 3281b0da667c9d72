# STATE CLOCK BUFFER
# A buf_8 in place of the RTL's buf_1 shortens the state clock by about
# 0.2 ns at slow, which the main code needs more than the select path.
replace_cell state_buffer sg13g2_buf_8

# ONE-LEVEL FAN-OUT
# The kit's fanout limit of 8 makes the repair chain two or three buffers
# behind the dither buffer and the select buffer. One level of leaf buffers
# is built here instead, and the decision register drives the dither leaves
# itself.
proc split_loads {net pins per_leaf cell prefix} {
  for {set first 0} {$first < [llength $pins]} {incr first $per_leaf} {
    insert_buffer -buffer_cell $cell -net $net -buffer_name $prefix -net_name $prefix \
      -load_pins [lrange $pins $first [expr {$first + $per_leaf - 1}]]
  }
}

remove_buffers dither_buffer
split_loads decision [get_pins dither_gate*/B1] 6 sg13g2_buf_8 dither_leaf
split_loads decision [get_pins ring_gate*/SCE] 6 sg13g2_buf_2 enable_leaf
split_loads decision_state_n [get_pins -of_objects [get_nets decision_state_n] -filter "direction == input"] \
  8 sg13g2_buf_8 select_leaf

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
set_dont_touch [get_cells {state_delay state_buffer arc_buffer* state_select last_gate* dither_leaf* \
  enable_leaf* select_leaf*}]
