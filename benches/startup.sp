SutureRail startup from enable at 3 mA
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=20n t_disable=1 t_clock_stop=1 t_end=2820n
* The load; the crossings sweep it at ff_cold.
.param iload=3m
.csparam t_enable={t_enable}
.csparam t_end={t_end}
.csparam vdd={vdd}

vsup vsupply 0 {vdd}
vload load_set 0 {iload}
.ic v(vout)=0

* FIRST UNIT GATE
bgate first_gate 0 v = min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(v(xdut.xstage.xarray.gate[0]), v(xdut.xstage.xarray.gate[1])), v(xdut.xstage.xarray.gate[2])), v(xdut.xstage.xarray.gate[3])), v(xdut.xstage.xarray.gate[4])), v(xdut.xstage.xarray.gate[5])), v(xdut.xstage.xarray.gate[6])), v(xdut.xstage.xarray.gate[7])), v(xdut.xstage.xarray.gate[8])), v(xdut.xstage.xarray.gate[9])), v(xdut.xstage.xarray.gate[10])), v(xdut.xstage.xarray.gate[11])), v(xdut.xstage.xarray.gate[12])), v(xdut.xstage.xarray.gate[13])), v(xdut.xstage.xarray.gate[14])), v(xdut.xstage.xarray.gate[15])), v(xdut.xstage.xarray.gate[16])), v(xdut.xstage.xarray.gate[17]))

.control
set num_threads=1
save v(vout) v(units) v(decision) v(clk) v(first_gate)
* UNIT GATES
save v(xdut.xstage.xarray.gate[0]) v(xdut.xstage.xarray.gate[1]) v(xdut.xstage.xarray.gate[2]) v(xdut.xstage.xarray.gate[3]) v(xdut.xstage.xarray.gate[4]) v(xdut.xstage.xarray.gate[5]) v(xdut.xstage.xarray.gate[6]) v(xdut.xstage.xarray.gate[7]) v(xdut.xstage.xarray.gate[8]) v(xdut.xstage.xarray.gate[9]) v(xdut.xstage.xarray.gate[10]) v(xdut.xstage.xarray.gate[11]) v(xdut.xstage.xarray.gate[12]) v(xdut.xstage.xarray.gate[13]) v(xdut.xstage.xarray.gate[14]) v(xdut.xstage.xarray.gate[15]) v(xdut.xstage.xarray.gate[16]) v(xdut.xstage.xarray.gate[17])
tran 100p $&t_end
let half_level = vdd / 2
set half = $&half_level
meas tran gate_on when v(first_gate)=$half fall=1
let clock_rise = 4.5e-9 + 10e-9 * floor((gate_on - 5e-9) / 10e-9)
meas tran clock_pin when v(clk)=$half rise=1 from=$&clock_rise
let clk_to_gate_ns = (gate_on - clock_pin) * 1e9
print clk_to_gate_ns
let vref = 0.9
let period_ns = 10
let sample_ns = 14
let steady_periods = 200
let en_ns = t_enable * 1e9
let end_ns = t_end * 1e9
let half_supply_v = half_level
print vref period_ns sample_ns steady_periods en_ns end_ns half_supply_v > marks.txt
let vout = v(vout)
let units = v(units)
let decision = v(decision)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout units decision
* FIRST CLIMB
* The first 500 ns with every unit gate, for the CLK to main-code gate time.
let climb_rows = 5000
let climb_time = time[0,$&climb_rows]
let clk = v(clk)[0,$&climb_rows]
let decision = v(decision)[0,$&climb_rows]
let gate0 = v("xdut.xstage.xarray.gate[0]")[0,$&climb_rows]
let gate1 = v("xdut.xstage.xarray.gate[1]")[0,$&climb_rows]
let gate2 = v("xdut.xstage.xarray.gate[2]")[0,$&climb_rows]
let gate3 = v("xdut.xstage.xarray.gate[3]")[0,$&climb_rows]
let gate4 = v("xdut.xstage.xarray.gate[4]")[0,$&climb_rows]
let gate5 = v("xdut.xstage.xarray.gate[5]")[0,$&climb_rows]
let gate6 = v("xdut.xstage.xarray.gate[6]")[0,$&climb_rows]
let gate7 = v("xdut.xstage.xarray.gate[7]")[0,$&climb_rows]
let gate8 = v("xdut.xstage.xarray.gate[8]")[0,$&climb_rows]
let gate9 = v("xdut.xstage.xarray.gate[9]")[0,$&climb_rows]
let gate10 = v("xdut.xstage.xarray.gate[10]")[0,$&climb_rows]
let gate11 = v("xdut.xstage.xarray.gate[11]")[0,$&climb_rows]
let gate12 = v("xdut.xstage.xarray.gate[12]")[0,$&climb_rows]
let gate13 = v("xdut.xstage.xarray.gate[13]")[0,$&climb_rows]
let gate14 = v("xdut.xstage.xarray.gate[14]")[0,$&climb_rows]
let gate15 = v("xdut.xstage.xarray.gate[15]")[0,$&climb_rows]
let gate16 = v("xdut.xstage.xarray.gate[16]")[0,$&climb_rows]
let gate17 = v("xdut.xstage.xarray.gate[17]")[0,$&climb_rows]
setscale climb_time
wrdata gates.txt clk decision gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 gate16 gate17
.endc
.option interp
* Co-simulation time-step tolerance at 3 instead of 1, for CPU time; the
* figures held to 0.05 mV at the four corners.
.option xtrtol=3
.end
