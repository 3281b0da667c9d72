.subckt dldo_core VIN VSS VREF VOUT CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST

* CLOCK
xclock VIN VSS CLK CKC CKD clock_buffer

* COMPARATOR AND TRIM
xcomp VIN VSS CKC VREF VOUT DEC DECB XP XN comparator
xtrim VIN VSS XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 offset_trim

* CONTROLLER
xctrl VIN VSS CKD EN DEC
+ ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9
+ ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0 TEST dldo_ctrl

* POWER ARRAY
xarray VIN VSS VOUT
+ ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9
+ ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0 power_array

* WIRE LOADS
* Estimated at 0.15 fF/um of Metal2 over the floorplan: clock buffer beside the comparator,
* controller between the comparator and the array, ON lines up to 150 um along the row of slices.
xw_ckc CKC VSS cparasitic C=8f
xw_ckd CKD VSS cparasitic C=25f
xw_dec DEC VSS cparasitic C=10f
xw_decb DECB VSS cparasitic C=3f
xw_xp XP VSS cparasitic C=2f
xw_xn XN VSS cparasitic C=2f
xw_sense VOUT VSS cparasitic C=15f
xw_test TEST VSS cparasitic C=20f
xw_on17 ON17 VSS cparasitic C=22f
xw_on16 ON16 VSS cparasitic C=21f
xw_on15 ON15 VSS cparasitic C=20f
xw_on14 ON14 VSS cparasitic C=19f
xw_on13 ON13 VSS cparasitic C=18f
xw_on12 ON12 VSS cparasitic C=17f
xw_on11 ON11 VSS cparasitic C=16f
xw_on10 ON10 VSS cparasitic C=15f
xw_on9 ON9 VSS cparasitic C=14f
xw_on8 ON8 VSS cparasitic C=13f
xw_on7 ON7 VSS cparasitic C=12f
xw_on6 ON6 VSS cparasitic C=11f
xw_on5 ON5 VSS cparasitic C=10f
xw_on4 ON4 VSS cparasitic C=9f
xw_on3 ON3 VSS cparasitic C=8f
xw_on2 ON2 VSS cparasitic C=7f
xw_on1 ON1 VSS cparasitic C=6f
xw_on0 ON0 VSS cparasitic C=5f
.ends dldo_core
