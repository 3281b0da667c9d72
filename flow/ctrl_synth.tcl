yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl

# READ
read_liberty -lib $liberty
read_slang rtl/ring_controller.sv --top ring_controller
hierarchy -check -top ring_controller

# MAP
synth -top ring_controller -flatten
dfflibmap -liberty $liberty
# dfflibmap inverts D and Q of a flip-flop that resets high, and abc would
# map an inverter pair at D to a buffer on the select path.
opt_expr
opt_clean
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# REPORT AND WRITE
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/ring_controller_mapped.v
