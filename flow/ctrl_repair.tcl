set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out build/ctrl

# LIBRARIES
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
define_corners slow fast
read_liberty -corner slow $kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# DESIGN
read_verilog $out/ring_controller_mapped.v
link_design ring_controller
read_sdc flow/ctrl.sdc
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
set_dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_antennanp sg13g2_decap_* sg13g2_fill_*}

# The state clock delay and the arc copies are placed in the RTL for timing,
# so the repair keeps them as they are.
set_dont_touch [get_cells {state_delay state_stretch state_buffer arc_buffer* last_gate* *_register dither_buffer state_select*}]

# REPAIR
# The design is not placed, so wires are estimated from the layer RC alone.
set_max_fanout 10 [current_design]
# Setup is repaired to a 0.1 ns margin, because the repair stops at the first
# clean pass and leaves the output paths with no slack at all.
repair_design
repair_timing -setup -hold -setup_margin 0.1 -hold_margin 0.05 -repair_tns 100
write_verilog $out/ring_controller.v
