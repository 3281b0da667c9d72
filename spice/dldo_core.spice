.subckt dldo_core VIN VSS VREF VOUT CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST

* STRAPS
* The comparator and trim, and the clock buffer and controller, each get their
* own VIN and VSS branch, estimated at 50 um of 2 um Metal3 (2.6 ohm). VOUT is
* sensed at the pin.
rvin_sense VIN vin_sense 2.6
rvss_sense VSS vss_sense 2.6
rvin_logic VIN vin_logic 2.6
rvss_logic VSS vss_logic 2.6

* CLOCK
xclock vin_logic vss_logic CLK CKC CKD clock_buffer

* COMPARATOR AND TRIM
xcomp vin_sense vss_sense CKC VREF VOUT DEC DECB XP XN comparator
xtrim vin_sense vss_sense XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 offset_trim

* CONTROLLER
xctrl vin_logic vss_logic CKD EN DEC
+ ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9
+ ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0 TEST dldo_ctrl

* POWER ARRAY
xstage VIN VSS VOUT
+ ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9
+ ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0 sink power_stage
* Held low from the logic's VSS until the controller has a sink output
rsink_off sink vss_logic 1

* WIRE LOADS
* Estimated at 0.15 fF/um of Metal2 over the floorplan: clock buffer beside the comparator,
* controller between the comparator and the array, ON lines up to 150 um along the row of slices.
xw_ckc CKC VSS cparasitic C=8f
xw_ckd CKD VSS cparasitic C=25f
xw_dec DEC VSS cparasitic C=10f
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
xw_sink sink VSS cparasitic C=5f
.ends dldo_core

* POWER ARRAY ON ITS STRAPS
* Its own level, so that the model's unit-current run sees the drops that the
* loop's units see.
.subckt power_stage VIN VSS VOUT
+ ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9
+ ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0 SINK

* STRAPS
* VIN and VOUT are Metal3 and Metal4 in parallel, 5.05 um and 4.5 um wide,
* 97.5 um from the pins to the farthest slice (0.85 and 0.95 ohm); VSS is
* 0.8 um of Metal1 (17 ohm). The load is spread along the row, so each is
* taken at half.
rvin_array VIN vin_array 0.43
rvout_array vout_array VOUT 0.48
rvss_array VSS vss_array 8.4

xarray vin_array vss_array vout_array
+ ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9
+ ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0 SINK power_array
.ends power_stage
