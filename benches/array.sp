* power array: unit and array current, sink, leakage, gate edges

* SUPPLY AND OUTPUT
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5
Vout vout 0 0.9

* LOGIC LEVELS
Vgroup group_level 0 {vdd}
Rgroup group_level on_group 1k
Vsingle single_level 0 {vdd}
Rsingle single_level on_single 1k
Rspare 0 off_spare 1k

* SWITCHED UNIT, DRIVEN BY A KIT BUFFER
Vstep step 0 pulse(0 {vdd} 1n 100p 100p 3.9n 10n)
Rstep step step_r 1k
Xbuffer on_switched step_r vin 0 sg13g2_buf_1

* SINK, DRIVEN BY A KIT BUFFER
* Its pulse lies between the edges of unit 17, so neither moves the other's.
Vsink sink_level 0 dc 0 pulse(0 {vdd} 2.5n 100p 100p 3.9n 10n)
Rsink sink_level sink_r 1k
Xsink_buffer sink_in sink_r vin 0 sg13g2_buf_1

* BLEEDER ALONE, FOR THE OFF SINK
Vreference reference 0 0.9
Xreference reference 0 0 rhigh w=0.5e-6 l=30e-6 m=1 b=0

* UNIT 17 SWITCHED, 16 SPARE, 15 TO 1 GROUPED, 0 SINGLE
Xarray vin 0 vout on_switched off_spare
+ on_group on_group on_group on_group on_group on_group on_group on_group
+ on_group on_group on_group on_group on_group on_group on_group on_single sink_in power_array

.control
set num_threads=1

* sixteen units on
op
let current_ma = i(vout)*1e3
print current_ma

* one unit on
alter vgroup dc = 0
op
let unit_ma = i(vout)*1e3
let ballast_share = ("xarray.drain[0]"-v(vout))/(v(vin)-v(vout))
print unit_ma ballast_share

* unit slope at 0.9 V
dc vout 0.88 0.92 0.02
let unit_slope_ms = (i(vout)[0]-i(vout)[2])/0.04*1e3
print unit_slope_ms

* all eighteen off, bleeder against leakage
alter vsingle dc = 0
op
let bleed_margin_ua = -i(vout)*1e6
print bleed_margin_ua
set margin = $&bleed_margin_ua

* logic levels
let level = v(supply)
let high_level = 0.9*level
let low_level = 0.1*level
let half_level = 0.5*level
set level = $&level
set high = $&high_level
set low = $&low_level
set half = $&half_level

* sink on, VOUT at 0.9 V and 1.0 V
alter vsink dc = $level
op
let sink_ma = -i(vout)*1e3 - $margin*1e-3
print sink_ma
alter vout dc = 1.0
op
let on_ma = -i(vout)*1e3
set on = $&on_ma
alter vsink dc = 0
op
let sink_1v_ma = $on + i(vout)*1e3
print sink_1v_ma
alter vout dc = 0.9

* gate edges of unit 17 and the sink beside sixteen on
alter vgroup dc = $level
alter vsingle dc = $level
tran 5p 8n
let time_ps = time*1e12
setscale time_ps
meas tran gate_fall_ps trig v(xarray.gate[17]) val=$high fall=1 targ v(xarray.gate[17]) val=$low fall=1
meas tran gate_rise_ps trig v(xarray.gate[17]) val=$low rise=1 targ v(xarray.gate[17]) val=$high rise=1
meas tran driver_on_ps trig v(on_switched) val=$half rise=1 targ v(xarray.gate[17]) val=$half fall=1
meas tran driver_off_ps trig v(on_switched) val=$half fall=1 targ v(xarray.gate[17]) val=$half rise=1
meas tran sink_rise_ps trig v(xarray.sink_gate) val=$low rise=1 targ v(xarray.sink_gate) val=$high rise=1
meas tran sink_fall_ps trig v(xarray.sink_gate) val=$high fall=1 targ v(xarray.sink_gate) val=$low fall=1
meas tran sink_on_ps trig v(sink_in) val=$half rise=1 targ v(xarray.sink_gate) val=$half rise=1
meas tran sink_off_ps trig v(sink_in) val=$half fall=1 targ v(xarray.sink_gate) val=$half fall=1

* bleeder alone at VIN equal to VOUT
* With no drop across the off switches they carry no current, so VOUT sees
* the bleeder alone and the leakage is the difference from the first point.
alter vgroup dc = 0
alter vsingle dc = 0
alter vsupply dc = 0.9
op
let bleed_ua = -i(vout)*1e6
let off_leak_ua = bleed_ua - $margin
let sink_leak_ua = bleed_ua + i(vreference)*1e6
print bleed_ua off_leak_ua sink_leak_ua
.endc

.end
