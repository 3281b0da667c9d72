.subckt dldo_ctrl VIN VSS CKD EN DEC ON[17] ON[16] ON[15] ON[14] ON[13] ON[12] ON[11] ON[10] ON[9] ON[8] ON[7] ON[6] ON[5] ON[4] ON[3] ON[2] ON[1] ON[0] TEST

* INPUT STAGES
* One threshold at half the supply, so an edge never passes through an unknown
* state that the RTL would take for a second edge.
Xckd ckd_n CKD VIN VSS sg13g2_inv_1
Xen en_n EN VIN VSS sg13g2_inv_1
Xdec dec_n DEC VIN VSS sg13g2_inv_1
Ainputs [ckd_n en_n dec_n] [ckd_d en_d dec_d] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* CONTROLLER
* The output delay is the typical CKD to ON delay of the dither path less the
* output stage. The main code follows one state clock later, through the
* delay cell, buffer and gate cell models inside the Icarus view, as in the
* synthesised ring.
Acore [ckd_d en_d dec_d] [on17_d on16_d on15_d on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d on1_d on0_d test_d] controller
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/dldo_ctrl_cosim.vvp"] delay=450p)

* OUTPUT STAGES
Aoutputs [on17_d on16_d on15_d on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d on1_d on0_d test_d] [on17_n on16_n on15_n on14_n on13_n on12_n on11_n on10_n on9_n on8_n on7_n on6_n on5_n on4_n on3_n on2_n on1_n on0_n test_n] output_bridge
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Xon17 ON[17] on17_n VIN VSS sg13g2_inv_2
Xon16 ON[16] on16_n VIN VSS sg13g2_inv_2
Xon15 ON[15] on15_n VIN VSS sg13g2_inv_2
Xon14 ON[14] on14_n VIN VSS sg13g2_inv_2
Xon13 ON[13] on13_n VIN VSS sg13g2_inv_2
Xon12 ON[12] on12_n VIN VSS sg13g2_inv_2
Xon11 ON[11] on11_n VIN VSS sg13g2_inv_2
Xon10 ON[10] on10_n VIN VSS sg13g2_inv_2
Xon9 ON[9] on9_n VIN VSS sg13g2_inv_2
Xon8 ON[8] on8_n VIN VSS sg13g2_inv_2
Xon7 ON[7] on7_n VIN VSS sg13g2_inv_2
Xon6 ON[6] on6_n VIN VSS sg13g2_inv_2
Xon5 ON[5] on5_n VIN VSS sg13g2_inv_2
Xon4 ON[4] on4_n VIN VSS sg13g2_inv_2
Xon3 ON[3] on3_n VIN VSS sg13g2_inv_2
Xon2 ON[2] on2_n VIN VSS sg13g2_inv_2
Xon1 ON[1] on1_n VIN VSS sg13g2_inv_2
Xon0 ON[0] on0_n VIN VSS sg13g2_inv_2
Xtest TEST test_n VIN VSS sg13g2_inv_2

.ends dldo_ctrl
