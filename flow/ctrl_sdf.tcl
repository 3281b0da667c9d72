set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set corner $::env(CTRL_CORNER)
set out $::env(CTRL_SDF)

read_liberty $kit/lib/sg13g2_stdcell_$corner.lib
read_verilog build/ctrl/ring_controller.v
link_design ring_controller
read_sdc flow/ctrl.sdc

# The derate is a sign-off margin, not a delay of the corner.
unset_timing_derate
write_sdf -divider . -digits 4 -include_typ -no_timestamp -no_version $out
