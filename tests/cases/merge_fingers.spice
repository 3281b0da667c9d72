* two subcircuits with parallel fingers
.subckt slice VIN VSS G OUT
X0 VIN G OUT VIN sg13_lv_pmos ad=1.1p pd=7.2u as=0.6p ps=3.6u w=3.25u l=0.13u pre_layout=0
X1 OUT G VIN VIN sg13_lv_pmos ad=0.6p pd=3.6u as=0.6p ps=3.6u w=3.25u l=0.13u pre_layout=0
X2 VIN G OUT VIN sg13_lv_pmos ad=0.6p pd=3.6u as=1.1p ps=7.2u w=2.2u l=0.13u pre_layout=0
X3 OUT VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
C0 OUT VSS 1f
.ends slice
.subckt other VIN G OUT
X0 VIN G OUT VIN sg13_lv_pmos ad=1.1p pd=7.2u as=0.6p ps=3.6u w=3.25u l=0.13u pre_layout=0
X1 VIN G OUT VIN sg13_lv_pmos ad=1p pd=7u as=1p ps=7u w=1u l=0.13u m=4
.ends other
