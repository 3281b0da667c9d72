SutureRail enable low with the clock held
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=1n t_clock_stop=302n t_disable=322n

* Regulating at 3 mA, then CLK stops low and EN falls 20 ns later.
vsup vsupply 0 {vdd}
vload load_set 0 3m
.ic v(vout)=0.9

.control
set num_threads=1
save v(units)
tran 50p 352n
meas tran units_before find v(units) at=300n
meas tran units_held find v(units) at=320n
meas tran units_off find v(units) at=342n
print units_before units_held units_off
.endc
.end
