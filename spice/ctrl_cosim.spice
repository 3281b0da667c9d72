.subckt dldo_ctrl VIN VSS CKD EN DEC ON[17] ON[16] ON[15] ON[14] ON[13] ON[12] ON[11] ON[10] ON[9] ON[8] ON[7] ON[6] ON[5] ON[4] ON[3] ON[2] ON[1] ON[0] TEST

* INPUT STAGES
* One threshold at half the supply, so an edge never passes through an unknown
* state that the gate-level view would take for a second edge.
Xckd ckd_n CKD VIN VSS sg13g2_inv_1
Xen en_n EN VIN VSS sg13g2_inv_1
Xdec dec_n DEC VIN VSS sg13g2_inv_1
Ainputs [ckd_n en_n dec_n] [ckd_d en_d dec_d] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=50p)

* CONTROLLER
* The synthesised netlist with the delays of the Liberty corner nearest the
* supply: slow at 1.10 V, fast at 1.32 V, typical between. Each unit's last
* gate is drawn below on transistors, so the view gives its two inputs. d_cosim
* adds its own 200 ps to every output. The delay must exceed the 100 ps
* maximum step of the loop benches: with a shorter one, d_cosim cuts the
* analog step at an output after Icarus has run ahead, and some of those
* outputs never reach the XSPICE node.
Acore [ckd_d en_d dec_d] [kept17_d kept16_d kept15_d kept14_d kept13_d kept12_d kept11_d kept10_d kept9_d kept8_d kept7_d kept6_d
+ kept5_d kept4_d kept3_d kept2_d kept1_d kept0_d dither17_d dither16_d dither15_d dither14_d dither13_d dither12_d
+ dither11_d dither10_d dither9_d dither8_d dither7_d dither6_d dither5_d dither4_d dither3_d dither2_d dither1_d dither0_d
+ test_d] controller
.if (vdd < 1.15)
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/dldo_ctrl_cosim_slow.vvp"] delay=200p)
.elseif (vdd > 1.26)
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/dldo_ctrl_cosim_fast.vvp"] delay=200p)
.else
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/dldo_ctrl_cosim_typ.vvp"] delay=200p)
.endif

* OUTPUT STAGES
* The view gives each gate input inverted, and these inverters take it back,
* so an output that Icarus has not driven yet leaves the unit off.
Akept17 kept17_d kept17_b digital_inverter
Akept16 kept16_d kept16_b digital_inverter
Akept15 kept15_d kept15_b digital_inverter
Akept14 kept14_d kept14_b digital_inverter
Akept13 kept13_d kept13_b digital_inverter
Akept12 kept12_d kept12_b digital_inverter
Akept11 kept11_d kept11_b digital_inverter
Akept10 kept10_d kept10_b digital_inverter
Akept9 kept9_d kept9_b digital_inverter
Akept8 kept8_d kept8_b digital_inverter
Akept7 kept7_d kept7_b digital_inverter
Akept6 kept6_d kept6_b digital_inverter
Akept5 kept5_d kept5_b digital_inverter
Akept4 kept4_d kept4_b digital_inverter
Akept3 kept3_d kept3_b digital_inverter
Akept2 kept2_d kept2_b digital_inverter
Akept1 kept1_d kept1_b digital_inverter
Akept0 kept0_d kept0_b digital_inverter
Adither17 dither17_d dither17_b digital_inverter
Adither16 dither16_d dither16_b digital_inverter
Adither15 dither15_d dither15_b digital_inverter
Adither14 dither14_d dither14_b digital_inverter
Adither13 dither13_d dither13_b digital_inverter
Adither12 dither12_d dither12_b digital_inverter
Adither11 dither11_d dither11_b digital_inverter
Adither10 dither10_d dither10_b digital_inverter
Adither9 dither9_d dither9_b digital_inverter
Adither8 dither8_d dither8_b digital_inverter
Adither7 dither7_d dither7_b digital_inverter
Adither6 dither6_d dither6_b digital_inverter
Adither5 dither5_d dither5_b digital_inverter
Adither4 dither4_d dither4_b digital_inverter
Adither3 dither3_d dither3_b digital_inverter
Adither2 dither2_d dither2_b digital_inverter
Adither1 dither1_d dither1_b digital_inverter
Adither0 dither0_d dither0_b digital_inverter
.model digital_inverter d_inverter (rise_delay=1p fall_delay=50p)
Agates [kept17_b kept16_b kept15_b kept14_b kept13_b kept12_b kept11_b kept10_b kept9_b kept8_b kept7_b kept6_b
+ kept5_b kept4_b kept3_b kept2_b kept1_b kept0_b dither17_b dither16_b dither15_b dither14_b dither13_b dither12_b
+ dither11_b dither10_b dither9_b dither8_b dither7_b dither6_b dither5_b dither4_b dither3_b dither2_b dither1_b dither0_b]
+ [kept17_n kept16_n kept15_n kept14_n kept13_n kept12_n kept11_n kept10_n kept9_n kept8_n kept7_n kept6_n
+ kept5_n kept4_n kept3_n kept2_n kept1_n kept0_n dither17_n dither16_n dither15_n dither14_n dither13_n dither12_n
+ dither11_n dither10_n dither9_n dither8_n dither7_n dither6_n dither5_n dither4_n dither3_n dither2_n dither1_n dither0_n] gate_bridge
.model gate_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Atest [test_d] [test_n] test_bridge
.model test_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* LAST GATES
Xlast17 ON[17] kept17_n dither17_n VIN VSS sg13g2_nand2_2
Xlast16 ON[16] kept16_n dither16_n VIN VSS sg13g2_nand2_2
Xlast15 ON[15] kept15_n dither15_n VIN VSS sg13g2_nand2_2
Xlast14 ON[14] kept14_n dither14_n VIN VSS sg13g2_nand2_2
Xlast13 ON[13] kept13_n dither13_n VIN VSS sg13g2_nand2_2
Xlast12 ON[12] kept12_n dither12_n VIN VSS sg13g2_nand2_2
Xlast11 ON[11] kept11_n dither11_n VIN VSS sg13g2_nand2_2
Xlast10 ON[10] kept10_n dither10_n VIN VSS sg13g2_nand2_2
Xlast9 ON[9] kept9_n dither9_n VIN VSS sg13g2_nand2_2
Xlast8 ON[8] kept8_n dither8_n VIN VSS sg13g2_nand2_2
Xlast7 ON[7] kept7_n dither7_n VIN VSS sg13g2_nand2_2
Xlast6 ON[6] kept6_n dither6_n VIN VSS sg13g2_nand2_2
Xlast5 ON[5] kept5_n dither5_n VIN VSS sg13g2_nand2_2
Xlast4 ON[4] kept4_n dither4_n VIN VSS sg13g2_nand2_2
Xlast3 ON[3] kept3_n dither3_n VIN VSS sg13g2_nand2_2
Xlast2 ON[2] kept2_n dither2_n VIN VSS sg13g2_nand2_2
Xlast1 ON[1] kept1_n dither1_n VIN VSS sg13g2_nand2_2
Xlast0 ON[0] kept0_n dither0_n VIN VSS sg13g2_nand2_2
Xtest TEST test_n VIN VSS sg13g2_inv_2

.ends dldo_ctrl
