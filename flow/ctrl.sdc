# CLOCK
# The ring state runs on CKD after the delay cell and its gate cells, which
# stay in the propagated clock network, so every corner times them itself.
create_clock -name ckd -period 10 [get_ports CKD]
set_propagated_clock [all_clocks]

# SAME-PERIOD STATE UPDATE
# The state registers and their gate cells take the decision registered at
# the same CKD edge, so p is captured on the delayed edge of that period.
set_multicycle_path -setup 0 -through [get_nets {decision decision_n}] -to [all_registers -data_pins]
set_multicycle_path -setup 0 -through [get_nets {decision decision_n}] -to [get_pins ring_gate*/SCE]

# INPUTS
# DEC settles about 1 ns before CKD and holds until the next decision, 8 ns
# after CKD at the earliest. EN is asynchronous and resynchronised inside.
set_input_transition 0.1 [all_inputs]
set_input_delay -max 9.0 -clock ckd [get_ports DEC]
set_input_delay -min 8.0 -clock ckd [get_ports DEC]
set_false_path -from [get_ports EN]

# OUTPUTS
# Each ON drives one unit's gate driver, about 10 fF of gate and up to 22 fF
# of wire along the row of slices. The dither pair must settle 0.8 ns
# after CKD. The main code may take 2.0 ns, because the loop tolerates the new
# unit current until about 4 ns after the CLK rise, CLK to CKD takes up to
# 1.9 ns and the driver 0.1 ns. Both limits count from the CKD pin.
set_load 0.032 [get_ports {ON[*]}]
set_load 0.005 [get_ports TEST]
set_output_delay 0 -clock ckd [get_ports {ON[*]}]
set_max_delay 2.0 -to [get_ports {ON[*]}]
set_max_delay 0.8 -through [get_nets {decision decision_n}] -to [get_ports {ON[*]}]

# DERATE
# The flow's 5% on every cell and wire delay, late paths slower and early ones
# faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
