# CLOCK
create_clock -name ckd -period 10 [get_ports CKD]
set_propagated_clock [all_clocks]

# INPUTS
# DEC settles about 1 ns before CKD and holds until the next decision, 8 ns
# after CKD at the earliest. EN is asynchronous and resynchronised inside.
set_input_transition 0.1 [all_inputs]
set_input_delay -max 9.0 -clock ckd [get_ports DEC]
set_input_delay -min 8.0 -clock ckd [get_ports DEC]
set_false_path -from [get_ports EN]

# OUTPUTS
# Each ON drives one unit's gate driver. The output delay leaves ON 0.8 ns
# after CKD.
set_load 0.010 [get_ports {ON[*]}]
set_load 0.005 [get_ports TEST]
set_output_delay 9.2 -clock ckd [get_ports {ON[*]}]
