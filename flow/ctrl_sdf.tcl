set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog build/ctrl/ring_controller.v
link_design ring_controller
read_sdc flow/ctrl.sdc
write_sdf -divider . -digits 4 -include_typ -no_timestamp -no_version build/ctrl/ring_controller_all.sdf
